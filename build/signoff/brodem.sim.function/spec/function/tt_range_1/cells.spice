* The cells of bench function
* brodem_bias
.subckt brodem_bias iref range pd pdb ibp_ota ibn_ota ibp_ramp ibn_ramp ibp_trim ibn_trim ibp_sl ibp_cmp ibp_pg ibn_pg vdd vss
xmaster iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwref iref vss 30f
xpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrgp rangeb range vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrgn rangeb range vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfeedp vbp iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiodep vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsl ibp_sl iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmp ibp_cmp iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpgs ibp_pg iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpgn ibn_pg vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xota0 ibp_ota iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xota1 ota1 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xota2 ota1 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xota3 ota1 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xotas ibp_ota range ota1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xramp0 ibp_ramp iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xramp1 ramp1 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xramp2 ramp1 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xramp3 ramp1 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xramps ibp_ramp range ramp1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim0 ibp_trim iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim1 trim1 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim2 trim1 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim3 trim1 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrims ibp_trim range trim1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xotan0 ibn_ota vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xotan1 otan1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xotan2 otan1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xotan3 otan1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xotans ibn_ota rangeb otan1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrampn0 ibn_ramp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrampn1 rampn1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrampn2 rampn1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrampn3 rampn1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrampns ibn_ramp rangeb rampn1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrimn0 ibn_trim vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrimn1 trimn1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrimn2 trimn1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrimn3 trimn1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrimns ibn_trim rangeb trimn1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends brodem_bias

* brodem_slicer
.subckt brodem_slicer env vref envd ibp_sl pd pdb vdd vss
xdiode ibp_sl ibp_sl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail tail ibp_sl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtailsw source pd tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinp left env source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinn right vref source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdl left left vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdr right right vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcl left right vss vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.5 ad=0.13 as=0.13 pd=1.5 ps=1.5
xcr right left vss vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.5 ad=0.13 as=0.13 pd=1.5 ps=1.5
xcopyr mirror right vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmirror mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirrorout gain mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopyl gain left vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgainoff gain pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1p mid gain vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1n mid gain vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2p envd mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xi2n envd mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
cwenvd envd vss 15f
.ends brodem_slicer

* brodem_steer
.subckt brodem_steer envd ibp_ramp ibn_ramp sump sumn pd pdb vdd vss
xdiodep ibp_ramp ibp_ramp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdioden ibn_ramp ibn_ramp vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource srcpd ibp_ramp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink snkpd ibn_ramp vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrcsw src pd srcpd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnksw snk pdb snkpd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvp envdb envd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvn envdb envd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsp sump envdb src vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn sumn envd src vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkn sumn envd snk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkp sump envdb snk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends brodem_steer

* brodem_trimdac
.subckt brodem_trimdac trim0 trim1 trim2 trim3 ibp_trim ibn_trim sump sumn pd pdb vdd vss
xdiodep ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=37.8 l=4 nf=84 ad=5.61 as=5.74 pd=63.6 ps=65.1
xdioden ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=37.8 l=4 nf=84 ad=5.61 as=5.74 pd=63.6 ps=65.1
xinvp0 trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvn0 trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp1 trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvn1 trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp2 trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvn2 trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp3 trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvn3 trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsrc_fixed_0 fixed_srcpd ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsnk_fixed_0 fixed_snkpd ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xpdp_fixed fixed_src pd fixed_srcpd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdn_fixed fixed_snk pdb fixed_snkpd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfixp sump vss fixed_src vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfixn sumn vdd fixed_snk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsrc_bit0_0 bit0_srcpd ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsnk_bit0_0 bit0_snkpd ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xpdp_bit0 bit0_src pd bit0_srcpd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdn_bit0 bit0_snk pdb bit0_snkpd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswpp_bit0 sump trim0 bit0_src vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswpn_bit0 sumn trimb0 bit0_src vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswnn_bit0 sumn trimb0 bit0_snk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswnp_bit0 sump trim0 bit0_snk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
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

* brodem_ota
.subckt brodem_ota inp inn outp outn vref dump dump_b pd pdb ibp_ota ibn_ota vdd vss
xpref vpref ibp_ota vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprefc ibp_ota ibp_ota vpref vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnref vnref ibn_ota vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnrefc ibn_ota ibn_ota vnref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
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
xtailsw tailsrc pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xinp foldn inp cs cs sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
xinn foldp inn cs cs sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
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
xcasn outn ibn_ota foldn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
xcasp outp ibn_ota foldp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
xtopn topn ibp_ota vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopp topp ibp_ota vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtrimn1 topn cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrimn2 topn cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrimp1 topp cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrimp2 topp cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtopnsw topsn pd topn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtoppsw topsp pd topp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcastn outn ibp_ota topsn vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=3 ad=9.28 as=9.28 pd=65.16 ps=65.16
xcastp outp ibp_ota topsp vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=3 ad=9.28 as=9.28 pd=65.16 ps=65.16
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
xsensep1 cmout outp cmsa vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
xrefa cmfb vref cmsa vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsensep2 cmout outp cmsb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrefb cmfb vref cmsb vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
xsensen1 cmout outn cmsc vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
xrefc cmfb vref cmsc vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsensen2 cmout outn cmsd vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrefd cmfb vref cmsd vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
xcmdiode cmfb cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmload cmout cmout vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdumpn1 inp dump outn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdumpp1 inp dump_b outn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdumpn2 inn dump outp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdumpp2 inn dump_b outp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends brodem_ota

* brodem_intcap
.subckt brodem_intcap sump sumn outp outn
xa0 sump outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xa1 sump outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xa2 sump outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xa3 sump outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xa4 sump outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xa5 sump outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xa6 sump outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xa7 sump outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xb0 sumn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xb1 sumn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xb2 sumn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xb3 sumn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xb4 sumn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xb5 sumn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xb6 sumn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xb7 sumn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
cwsump sump vss 20f
cwsumn sumn vss 20f
cwoutp outp vss 20f
cwoutn outn vss 20f
.ends brodem_intcap

* brodem_pulsegen
.subckt brodem_pulsegen_nand2 out a b vdd vss
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna out a mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends brodem_pulsegen_nand2

.subckt brodem_pulsegen_inv out in vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends brodem_pulsegen_inv

.subckt brodem_pulsegen_stage in in_b ramp mid out out_b vdd vss
xsw mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrst ramp in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre out in_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdet out ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp out_b out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn out_b out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends brodem_pulsegen_stage

.subckt brodem_pulsegen_nand3 out a b c vdd vss
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpc out c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna out a mid1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends brodem_pulsegen_nand3

.subckt brodem_pulsegen_buf out in vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends brodem_pulsegen_buf

.subckt brodem_pulsegen envd pd pdb ibp_pg ibn_pg sample sample_b dump dump_b capture capture_b valid vdd vss
xbiasp ibp_pg ibp_pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasn ibn_pg ibn_pg vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgo go_b envd pdb vdd vss brodem_pulsegen_nand2
xgoinv go go_b vdd vss brodem_pulsegen_inv
xstage0 go go_b ramp0 mid0 fired0 fired0_b vdd vss brodem_pulsegen_stage
xsrc0 ramp0 ibp_pg mid0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1.6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstage1 fired0 fired0_b ramp1 mid1 fired1 fired1_b vdd vss brodem_pulsegen_stage
xsrc1 ramp1 ibp_pg mid1 vdd sky130_fd_pr__pfet_01v8_lvt w=2.35 l=4 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
xcap1 ramp1 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xstage2 fired0 fired0_b ramp2 mid2 fired2 fired2_b vdd vss brodem_pulsegen_stage
xsrc2 ramp2 ibp_pg mid2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.45 l=4 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xcap2 ramp2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xstage3 fired2 fired2_b ramp3 mid3 fired3 fired3_b vdd vss brodem_pulsegen_stage
xsrc3 ramp3 ibp_pg mid3 vdd sky130_fd_pr__pfet_01v8_lvt w=1.35 l=4 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xstage4 fired2 fired2_b ramp4 mid4 fired4 fired4_b vdd vss brodem_pulsegen_stage
xsrc4 ramp4 ibp_pg mid4 vdd sky130_fd_pr__pfet_01v8_lvt w=2.9 l=4 nf=2 ad=0.4205 as=0.841 pd=3.48 ps=6.96
xcap4 ramp4 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xstage5 fired4 fired4_b ramp5 mid5 fired5 fired5_b vdd vss brodem_pulsegen_stage
xsrc5 ramp5 ibp_pg mid5 vdd sky130_fd_pr__pfet_01v8_lvt w=4.2 l=4 ad=1.218 as=1.218 pd=8.98 ps=8.98
xcap5 ramp5 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xstage6 fired2 fired2_b ramp6 mid6 fired6 fired6_b vdd vss brodem_pulsegen_stage
xsrc6 ramp6 ibp_pg mid6 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcap6 ramp6 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xsamnand sample_b fired0_b fired1 pdb vdd vss brodem_pulsegen_nand3
xsambuf sample sample_b vdd vss brodem_pulsegen_buf
xdumpwin dump_win fired2_b fired6 vdd vss brodem_pulsegen_nand2
xdumpnand dump dump_win pdb vdd vss brodem_pulsegen_nand2
xdumpbuf dump_b dump vdd vss brodem_pulsegen_buf
xcapnand capture_b fired2_b fired3 pdb vdd vss brodem_pulsegen_nand3
xcapbuf capture capture_b vdd vss brodem_pulsegen_buf
xvalnand valid_b fired4_b fired5 pdb vdd vss brodem_pulsegen_nand3
xvalbuf valid valid_b vdd vss brodem_pulsegen_buf
.ends brodem_pulsegen

* brodem_decide
.subckt brodem_decide outp outn sample sample_b capture capture_b pd pdb ibp_cmp data vdd vss
xswpn outp sample holdp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswpp outp sample_b holdp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswnn outn sample holdn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswnp outn sample_b holdn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdmpn holdp sample_b holdp vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdmpp holdp sample holdp vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdmnn holdn sample_b holdn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdmnp holdn sample holdn vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xchp holdp vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xchn holdn vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xeqpn holdp armed eqp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xeqpp holdp armedb eqp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xeqmn eqp capture_b eqn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xeqmp eqp capture eqn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xeqnn holdn armed eqn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xeqnp holdn armedb eqn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xarp1 arp1 sample vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xarp2 armed armedb arp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xarn1 armed sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xarn2 armed armedb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xabp1 abp1 capture vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xabp2 armedb armed abp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xabn1 armedb capture vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xabn2 armedb armed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xidp1 idp1 armedb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xidp2 idle capture idp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xidn1 idle armedb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xidn2 idle capture vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrsp1 rsp1 sample vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrsp2 resetb idle rsp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrsn1 resetb sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrsn2 resetb idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrsip reset resetb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrsin reset resetb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfeed ibp_cmp ibp_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail tailsrc ibp_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcut tail pd tailsrc vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinp cmpn holdp tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xinn cmpp holdn tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xldp cmpp cmpn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xldn cmpn cmpp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsn cmpp reset cmpn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrsp cmpp resetb cmpn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdp cmpp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpdn cmpn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdtn1 decn cmpp dfoot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdtn2 dmir cmpn dfoot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdtp1 decn dmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdtp2 dmir dmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdtf dfoot resetb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdtr decn resetb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdip decide decn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdin decide decn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlgn decide capture store vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlgp decide capture_b store vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlip storeb store vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlin storeb store vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlfp1 lfp storeb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlfp2 store capture lfp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlfn2 store capture_b lfn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlfn1 lfn storeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp1 dp1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdp2 data storeb dp1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdn1 data pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn2 data storeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends brodem_decide
