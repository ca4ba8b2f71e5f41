.subckt brodem_trimdac trim0 trim1 trim2 trim3 ibp_trim ibn_trim sump sumn pd pdb vdd vss

* LOCAL DIODES
* 76 fingers of the unit width, so the unit is 1/76 of the feed and its narrow-width shift matches.
* u/I_r of 1.32% rather than 1.2%, because the dead time scales every step by 1 - t_eff/T
* and left the fast range's span at 15.8% with 84 fingers.
xdiodep ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=34.2 l=4 nf=76 ad=5.08 as=5.19 pd=57.5 ps=58.9
xdioden ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=34.2 l=4 nf=76 ad=5.08 as=5.19 pd=57.5 ps=58.9

* BIT INVERTERS
xinvp0 trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvn0 trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp1 trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvn1 trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp2 trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvn2 trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp3 trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvn3 trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* FIXED UNIT
xsrc_fixed_0 fixed_srcpd ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48 $ 0.24 nA slow; standard Vt, since an lvt unit this sparse sits at its own leakage at ff_hot
xsnk_fixed_0 fixed_snkpd ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xpdp_fixed fixed_src pd fixed_srcpd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pd cut at the drain
xpdn_fixed fixed_snk pdb fixed_snkpd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* always raises the up ramp, so code 8 gives zero trim current
xfixp sump vss fixed_src vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ always on, matches the steered drop
xfixn sumn vdd fixed_snk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BIT 0, WEIGHT 1
* Each unit is one source of u/2 and one sink of u/2, repeated rather than widened so every weight matches the LSB
xsrc_bit0_0 bit0_srcpd ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsnk_bit0_0 bit0_snkpd ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xpdp_bit0 bit0_src pd bit0_srcpd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdn_bit0 bit0_snk pdb bit0_snkpd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* A bit at 0 sources into sump and sinks from sumn, raising the up ramp. Standard-Vt switches keep the off leakage at ff_hot far below u.
xswpp_bit0 sump trim0 bit0_src vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswpn_bit0 sumn trimb0 bit0_src vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswnn_bit0 sumn trimb0 bit0_snk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswnp_bit0 sump trim0 bit0_snk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BIT 1, WEIGHT 2
xsrc_bit1_0 bit1_srcpd ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsrc_bit1_1 bit1_srcpd ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsnk_bit1_0 bit1_snkpd ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsnk_bit1_1 bit1_snkpd ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xpdp_bit1 bit1_src pd bit1_srcpd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdn_bit1 bit1_snk pdb bit1_snkpd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswpp_bit1 sump trim1 bit1_src vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswpn_bit1 sumn trimb1 bit1_src vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswnn_bit1 sumn trimb1 bit1_snk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswnp_bit1 sump trim1 bit1_snk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BIT 2, WEIGHT 4
xsrc_bit2_0 bit2_srcpd ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsrc_bit2_1 bit2_srcpd ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsrc_bit2_2 bit2_srcpd ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsrc_bit2_3 bit2_srcpd ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsnk_bit2_0 bit2_snkpd ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsnk_bit2_1 bit2_snkpd ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsnk_bit2_2 bit2_snkpd ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsnk_bit2_3 bit2_snkpd ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xpdp_bit2 bit2_src pd bit2_srcpd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdn_bit2 bit2_snk pdb bit2_snkpd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswpp_bit2 sump trim2 bit2_src vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswpn_bit2 sumn trimb2 bit2_src vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswnn_bit2 sumn trimb2 bit2_snk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswnp_bit2 sump trim2 bit2_snk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BIT 3, WEIGHT 8
xsrc_bit3_0 bit3_srcpd ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsrc_bit3_1 bit3_srcpd ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsrc_bit3_2 bit3_srcpd ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsrc_bit3_3 bit3_srcpd ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsrc_bit3_4 bit3_srcpd ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsrc_bit3_5 bit3_srcpd ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsrc_bit3_6 bit3_srcpd ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsrc_bit3_7 bit3_srcpd ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsnk_bit3_0 bit3_snkpd ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsnk_bit3_1 bit3_snkpd ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsnk_bit3_2 bit3_snkpd ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsnk_bit3_3 bit3_snkpd ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsnk_bit3_4 bit3_snkpd ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsnk_bit3_5 bit3_snkpd ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsnk_bit3_6 bit3_snkpd ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsnk_bit3_7 bit3_snkpd ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xpdp_bit3 bit3_src pd bit3_srcpd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdn_bit3 bit3_snk pdb bit3_snkpd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswpp_bit3 sump trim3 bit3_src vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswpn_bit3 sumn trimb3 bit3_src vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswnn_bit3 sumn trimb3 bit3_snk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswnp_bit3 sump trim3 bit3_snk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends brodem_trimdac
