.subckt brodem_ota inp inn outp outn vref dump dump_b pd pdb ibp_ota ibn_ota ibp_ramp ibn_ramp vdd vss
xcore inp inn outp outn outp outn vref dump dump_b pd pdb ibp_ota ibn_ota ibp_ramp ibn_ramp vdd vss brodem_ota_core
.ends brodem_ota

* The cascode drains (drvp, drvn) and the output nets (outp, outn) are separate
* ports only so that the stability testbench can put its loop probes between
* them. Every loop of the amplifier, the common-mode loop included, passes there.
.subckt brodem_ota_core inp inn drvp drvn outp outn vref dump dump_b pd pdb ibp_ota ibn_ota ibp_ramp ibn_ramp vdd vss

* BIAS DIODES
* Each feed diode is a composite pair with a common gate. The wide upper device
* holds the drain of the long lower device about 0.15 V off the rail, so one gate
* biases every current source and its cascode with no extra branch.
* Mirrors are built from repeated unit instances rather than nf or wider W,
* because the kit scales its corner threshold shift with total W and a scaled
* device then drifts from its unit by several percent at ss and ff.
* pfet unit, long L for mirror matching
xpref vpref ibp_ota vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 32x the unit's W/L for about 0.15 V across the unit
xprefc ibp_ota ibp_ota vpref vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* nfet unit, long L for mirror matching
xnref vnref ibn_ota vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
* low Vt over the standard Vt unit lifts vnref to about 0.15 V at every corner
xnrefc ibn_ota ibn_ota vnref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The nfet diode is fed from a unit of the pfet diode, so that the sinks and the
* tops share one mirror path and the common-mode loop only corrects local mismatch.
xnfeed ibn_ota ibp_ota vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pfet unit, one unit into the nfet diode

* START-UP AID
* Both lines start from the rails after a supply ramp, and their 20 nA feeds took
* tens of us to slew them. Each line has a replica of half a unit compared with a
* quarter of a ramp unit, whose line the bias block settles within a few us. While a
* line is more than about 25 mV short of its level the ramp side wins and the pull
* device slews the line. At the level the replica carries twice the ramp side's current
* and the pull device is cut off. pd leaves every diode biased, so the aid stays off at
* a release. The comparators hold no state, so any operating point gives the same aid.
* The half and quarter devices need not track their units closely, because each
* comparison has a factor of two to spare.
xnaidfeed naid ibp_ramp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ quarter of the ramp source, 5 nA
xnaidsense naid ibn_ota vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half a sink unit, twice the feed at the level
xnaidpull vdd naid ibn_ota vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low Vt to reach the level from 1.1 V at ss_cold
xpaidfeed paid ibn_ramp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ quarter of the ramp sink, 5 nA
xpaidsense paid ibp_ota vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half a pfet unit, twice the feed at the level
xpaidpull vss paid ibp_ota vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ microamps while on, so the line slews in about 1 us

* TAIL AND INPUT PAIR
* 12 units, 240 nA
xtail1 cs ibp_ota tailsrc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail2 cs ibp_ota tailsrc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail3 cs ibp_ota tailsrc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail4 cs ibp_ota tailsrc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail5 cs ibp_ota tailsrc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail6 cs ibp_ota tailsrc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail7 cs ibp_ota tailsrc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail8 cs ibp_ota tailsrc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail9 cs ibp_ota tailsrc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail10 cs ibp_ota tailsrc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail11 cs ibp_ota tailsrc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail12 cs ibp_ota tailsrc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The power-down switch sits on the supply side because a drain-side switch
* starves the tail whenever the inputs sit low.
xtailsw tailsrc pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* W/L 120 keeps Vsg low enough for the tail at ss_cold, 120 um2 for offset
xinp foldn inp cs cs sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
xinn foldp inn cs cs sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06

* FOLDING SINKS
* 9 units a side, 180 nA
xsinkn1 sinkn ibn_ota vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkn2 sinkn ibn_ota vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkn3 sinkn ibn_ota vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkn4 sinkn ibn_ota vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkn5 sinkn ibn_ota vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkn6 sinkn ibn_ota vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkn7 sinkn ibn_ota vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkn8 sinkn ibn_ota vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkn9 sinkn ibn_ota vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkp1 sinkp ibn_ota vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkp2 sinkp ibn_ota vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkp3 sinkp ibn_ota vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkp4 sinkp ibn_ota vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkp5 sinkp ibn_ota vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkp6 sinkp ibn_ota vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkp7 sinkp ibn_ota vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkp8 sinkp ibn_ota vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkp9 sinkp ibn_ota vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinknsw foldn pdb sinkn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkpsw foldp pdb sinkp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 3x the reference cascode at 60 nA
xcasn drvn ibn_ota foldn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
xcasp drvp ibn_ota foldp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16

* OUTPUT SOURCES
* A fixed 20 nA from the feed plus 40 nA from the common-mode loop gives the
* loop enough range for mirror errors while its devices stay small.
* one unit, 20 nA
xtopn topn ibp_ota vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopp topp ibp_ota vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* two copies of the cmfb diode, 40 nA
xtrimn1 topn cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrimn2 topn cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrimp1 topp cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrimp2 topp cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtopnsw topsn pd topn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtoppsw topsp pd topp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 3x the reference cascode at 60 nA
xcastn drvn ibp_ota topsn vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=3 ad=9.28 as=9.28 pd=65.16 ps=65.16
xcastp drvp ibp_ota topsp vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=3 ad=9.28 as=9.28 pd=65.16 ps=65.16

* COMMON-MODE FEEDBACK
* Each output is compared with vref by two pairs whose widths are skewed 8:1 in
* opposite directions. The two offsets of about 70 mV keep some gain at 150 mV of
* swing, and the balance point stays at vref because the skews cancel.
* two stacked units each, 10 nA
xcmtaila1 cmmida ibn_ota vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmtaila2 cmtaila ibn_ota cmmida vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmtailb1 cmmidb ibn_ota vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmtailb2 cmtailb ibn_ota cmmidb vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmtailc1 cmmidc ibn_ota vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmtailc2 cmtailc ibn_ota cmmidc vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmtaild1 cmmidd ibn_ota vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmtaild2 cmtaild ibn_ota cmmidd vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmswa cmsa pdb cmtaila vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmswb cmsb pdb cmtailb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmswc cmsc pdb cmtailc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmswd cmsd pdb cmtaild vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 8:1 skew, wide and short for headroom with an output at 0.35 V
xsensep1 cmout outp cmsa vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
xrefa cmfb vref cmsa vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsensep2 cmout outp cmsb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrefb cmfb vref cmsb vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
xsensen1 cmout outn cmsc vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
xrefc cmfb vref cmsc vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsensen2 cmout outn cmsd vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrefd cmfb vref cmsd vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
* small gate area for a fast mirror
xcmdiode cmfb cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matches the drain voltage of the cmfb side
xcmload cmout cmout vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DUMP SWITCHES
* Transmission gates, because neither device alone is good enough at ss_cold.
* The nfet is 11 kOhm with its source at 0.50 V but 50 kOhm at 0.55 V and
* 270 kOhm at 0.60 V, and the common mode sits at 0.52 to 0.58 V in the pulse.
* The pfet takes over above 0.5 V, so the pair stays under 15 kOhm from 0.3 to
* 0.75 V there.
* L 0.35 gives the lowest R_on per channel area
xdumpn1 inp dump outn vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.35 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xdumpp1 inp dump_b outn vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xdumpn2 inn dump outp vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.35 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xdumpp2 inn dump_b outp vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* The outputs and the summing nodes are shorted pairwise too, so the differential
* state is gone at the end of the pulse without waiting for the amplifier. Their
* charge splits evenly and stays common mode.
xdumpout outp dump outn vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.35 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xdumpoutp outp dump_b outn vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xdumpsum inp dump inn vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.35 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xdumpsump inp dump_b inn vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* Half-size nfet dummies on the summing nodes take back the nfet's half of the
* channel charge. The pfet's charge has the opposite sign and is left to offset
* the rest, which keeps the load on dump small.
xdummy1 inp dump_b inp vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xdummy2 inn dump_b inn vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58

.ends brodem_ota_core
