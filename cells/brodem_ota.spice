.subckt brodem_ota inp inn outp outn vref dump dump_b pd pdb ibp_ota ibn_ota vdd vss

* BIAS DIODES
* Each feed diode is a composite pair with a common gate. The wide upper device
* sets the drain of the long lower device about 0.1 V off the rail, so the same
* gate biases every current source and its cascode with no extra branch.
* long L for mirror matching
xpref vpref ibp_ota vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sets vpref near 0.1 V below vdd
xprefc ibp_ota ibp_ota vpref vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* long L for mirror matching
xnref vnref ibn_ota vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sets vnref near 0.1 V above vss
xnrefc ibn_ota ibn_ota vnref vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* TAIL AND INPUT PAIR
* 12x feed, 240 nA
xtail cs ibp_ota tailsrc vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
* on the supply side to avoid starving it when the inputs sit low
xtailsw tailsrc pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* W/L 57 for weak inversion, area for offset
xinp foldn inp cs cs sky130_fd_pr__pfet_01v8_lvt w=80 l=1.4 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* W/L 57 for weak inversion, area for offset
xinn foldp inn cs cs sky130_fd_pr__pfet_01v8_lvt w=80 l=1.4 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* FOLDING SOURCES
* 9x feed, 180 nA, area for offset
xsinkn sinkn ibn_ota vss vss sky130_fd_pr__nfet_01v8_lvt w=9 l=10 ad=2.61 as=2.61 pd=18.58 ps=18.58
* 9x feed, 180 nA, area for offset
xsinkp sinkp ibn_ota vss vss sky130_fd_pr__nfet_01v8_lvt w=9 l=10 ad=2.61 as=2.61 pd=18.58 ps=18.58
xsinknsw foldn pdb sinkn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkpsw foldp pdb sinkp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 3x reference cascode at 60 nA
xcasn outn ibn_ota foldn vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
* 3x reference cascode at 60 nA
xcasp outp ibn_ota foldp vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58

* OUTPUT SOURCES
* A fixed 40 nA from the feed plus 20 nA from the common-mode loop keeps the
* controlled devices small, so the loop's mirror pole stays far out.
* 2x feed, 40 nA
xtopn topn ibp_ota vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2x feed, 40 nA
xtopp topp ibp_ota vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1:1 with the cmfb diode
xtrimn topn cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1:1 with the cmfb diode
xtrimp topp cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtopnsw topsn pd topn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtoppsw topsp pd topp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 3x reference cascode at 60 nA
xcastn outn ibp_ota topsn vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
* 3x reference cascode at 60 nA
xcastp outp ibp_ota topsp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* COMMON-MODE FEEDBACK
* 1x feed, 20 nA
xcmtaila cmtaila ibn_ota vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1x feed, 20 nA
xcmtailb cmtailb ibn_ota vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmswa cmsa pdb cmtaila vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmswb cmsb pdb cmtailb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak inversion for headroom at 0.35 V
xsensep cmout outp cmsa vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefa cmfb vref cmsa vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* weak inversion for headroom at 0.35 V
xsensen cmout outn cmsb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefb cmfb vref cmsb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* small gate area for a fast mirror
xcmdiode cmfb cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matches the drain voltage of the cmfb side
xcmload cmout cmout vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DUMP SWITCHES
* small for low charge injection
xdumpn1 inp dump outn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdumpp1 inp dump_b outn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdumpn2 inn dump outp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdumpp2 inn dump_b outp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends brodem_ota
