.subckt area_leaf in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends area_leaf
