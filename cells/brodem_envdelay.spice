.subckt brodem_envdelay envd range ibp_pg ibn_pg envdel vdd vss

* INPUT INVERTERS
xinp envd_b envd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.3 for low leakage, as in the pulse generator
xinn envd_b envd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrgp range_b range vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrgn range_b range vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RISING RAMP
* The source runs whenever the fast range is selected, and its current goes to
* ground while the ramp is reset. A switch at its source would swing that node
* at every edge and kick ibp_pg, which the pulse generator shares.
xnen nmid range_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static range switch
xnsrc nramp ibp_pg nmid vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=4 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ L=4 to match the feed diode, 12 nA for about 150 ns at tt
xncap nramp vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 $ same unit as the dump end, so both track the MIM corner
xnrst nramp envd_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnpre nout envd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xndet nout nramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum gate on the ramp
xnbya nout envd nbypass vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow range passes envd
xnbyb nbypass range_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xninvp nout_b nout vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xninvn nout_b nout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* FALLING RAMP
* The first ramp trips at the nfet threshold and this one at vdd less the pfet
* threshold, which move the opposite way over process, supply and
* temperature. Their sum follows the strobes' dead time far better than either.
xpen pmid range vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static range switch
xpsrc pramp ibn_pg pmid vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the feed diode, 20 nA into parasitics for about 70 ns
xprst pramp nout_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xppre pout nout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdet pout pramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.3, off through every idle
xpbya pbypass range vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow range passes envd
xpbyb pout nout pbypass vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DRIVER
xbufp pout_b pout vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbufn pout_b pout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvp envdel pout_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ as the slicer's envd driver
xdrvn envdel pout_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
cwenvdel envdel vss 10f $ wire estimate, to the steering cells
.ends
