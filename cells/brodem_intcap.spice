.subckt brodem_intcap sump sumn outp outn vss

* SUMP TO OUTN
* 8 units of 250 fF a side, top plate on the summing node, drawn later as a 4 x 4 common centroid
xa0 sump outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xa1 sump outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xa2 sump outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xa3 sump outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xa4 sump outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xa5 sump outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xa6 sump outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xa7 sump outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* SUMN TO OUTP
xb0 sumn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xb1 sumn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xb2 sumn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xb3 sumn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xb4 sumn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xb5 sumn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xb6 sumn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xb7 sumn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* WIRING
cwsump sump vss 20f $ wire estimate, summing node across the array
cwsumn sumn vss 20f $ wire estimate
cwoutp outp vss 20f $ wire estimate, bottom plates to OTA and sampler
cwoutn outn vss 20f $ wire estimate

.ends brodem_intcap
