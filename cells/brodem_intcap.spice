.subckt brodem_intcap sump sumn outp outn vss

* SUMP TO OUTN
* 16 units of 125 fF a side, top plate on the summing node, checkerboard with the other side
xa0 sump outn sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xa1 sump outn sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xa2 sump outn sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xa3 sump outn sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xa4 sump outn sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xa5 sump outn sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xa6 sump outn sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xa7 sump outn sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xa8 sump outn sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xa9 sump outn sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xa10 sump outn sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xa11 sump outn sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xa12 sump outn sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xa13 sump outn sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xa14 sump outn sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xa15 sump outn sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755

* SUMN TO OUTP
xb0 sumn outp sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xb1 sumn outp sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xb2 sumn outp sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xb3 sumn outp sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xb4 sumn outp sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xb5 sumn outp sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xb6 sumn outp sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xb7 sumn outp sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xb8 sumn outp sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xb9 sumn outp sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xb10 sumn outp sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xb11 sumn outp sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xb12 sumn outp sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xb13 sumn outp sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xb14 sumn outp sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xb15 sumn outp sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755

.ends brodem_intcap
