.subckt brodem_slicer env vref envd ibp_sl pd pdb vdd vss

* BIAS
xdiode ibp_sl ibp_sl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 nA feed, 16 um2 so the tail ratio holds under mismatch
xtail tail ibp_sl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.4 l=8 ad=1.57 as=1.57 pd=11.4 ps=11.4 $ 54 nA tail, 2.7 feeds, trimmed to the current budget
xtailsw source pd tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pd cut, wide for a small drop

* INPUT PAIR
xinp left env source vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 12 um2, its gate area hangs on env and vref only
xinn right vref source vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xinp

* HYSTERESIS LOAD
* The cross-coupled pair returns to vss through its own diode (xcs), so the off side stops near that
* diode's level instead of collapsing to ground. The load nodes then need no slewing back from 0 V,
* which is what let the loads and copies grow to 1.5 um2 without a longer fall delay.
xdl left left vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.5 um2, the largest offset term
xdr right right vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcl left right common vss sky130_fd_pr__nfet_01v8 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the diode
xcr right left common vss sky130_fd_pr__nfet_01v8 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcs common common vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ floor of the off side

* OUTPUT STAGE
* copies of both load currents meet at gain, so it trips where the loads balance
xcopyr mirror right vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to the loads
xmirror mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long and narrow, moderate inversion for less offset per um2
xmirrorout gain mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to xmirror
xcopyl gain left vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to the loads
xgainoff gain pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds envd low in pd

* OUTPUT INVERTERS
xi1p mid gain vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, light load on gain
xi1n mid gain vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L limits crossover current
xi2p envd mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ drives steer and pulse generator
xi2n envd mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
cwenvd envd vss 15f $ wire estimate, envd to steer and pulse generator

.ends brodem_slicer
