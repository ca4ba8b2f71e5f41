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
