.subckt brodem_carrier envd pd range iref hold_b vdd vss

* INPUT INVERTERS
xinp envd_b envd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.3 for low leakage, as in the pulse generator
xinn envd_b envd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrgp range_b range vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrgn range_b range vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* FEED
* A line of its own from the master, so nothing that switches here kicks a
* line that the ramps or the strobes share.
xlega legmid iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two master units in series, about 10 nA
xlegb vbt iref legmid vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode vbt vbt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the steering source's unit

* TIMER RAMP
* The source runs all the time and its current goes to ground while envd is
* low, so the stack's nodes never swing. Four units in series give a quarter
* of the feed, about 2.5 nA. Units of the diode's own size keep the ratio over
* corners, where narrow devices drifted by a factor of three.
xsrc1 stack1 vbt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc2 stack2 vbt stack1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc3 stack3 vbt stack2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc4 ramp vbt stack3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrst ramp envd_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empties 205 fF in about 10 ns
* about 55 fF in the fast range and 205 fF in the slow range, so the timeout
* scales with the period
xcapfast ramp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcapslow slowcap vss sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
xcapsw ramp range_b slowcap vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static range switch

* DETECTOR
* The detector works against a static pull-up of one unit, so it trips where
* its current reaches 10 nA, near its threshold. A precharged node alone was
* discharged by deep subthreshold current over the long ramp and tripped
* after half a period at ff_hot.
xpre out envd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fast release at envd's fall
xpull out vbt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, 10 nA
xdet out ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L, little leakage below its threshold
xtop timeout out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ standard Vt, little crowbar on the slow out edge
xton timeout out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* HOLD
* Once envd has stayed high for about two periods, the pulse generator holds
* the integrator dumped until envd falls. On a continuous carrier the
* integrator therefore never runs into its rails, and the first symbol after
* it starts from a dump like every other symbol. pd holds the dump too.
xpa hmid pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the pulse generator's nor2
xpb hold_b timeout hmid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna hold_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb hold_b timeout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwhold hold_b vss 10f $ wire estimate, to the pulse generator

.ends brodem_carrier
