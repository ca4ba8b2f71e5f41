.subckt area_leaf in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 um2
xp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 nf=2
* L on the continuation line
+ l=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 4 um2, W is the total of both fingers
.ends area_leaf

.subckt area_top in out vdd vss
xfirst in mid vdd vss area_leaf
xsecond mid out vdd vss area_leaf
xhold out vss sky130_fd_pr__cap_mim_m3_1 w=10 l=5 $ 50 um2
cwire mid vss 10f $ wire estimate
.ends area_top
