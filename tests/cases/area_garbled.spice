.subckt area_leaf in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
mp out in vdd vdd pmos w=4u l=1u
.ends area_leaf
