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
