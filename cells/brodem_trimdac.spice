.subckt brodem_trimdac trim0 trim1 trim2 trim3 ibp_trim ibn_trim sump sumn pd pdb vdd vss

* LOCAL DIODES
* 76 repeated unit instances each, so the unit is 1/76 of the feed at every corner. A single
* 76-finger device took another process shift than the separate units (0.85 of the tt ratio
* at ss, 1.15 at ff). u/I_r of 1.32% rather than 1.2%, because the dead time scales every
* step by 1 - t_eff/T and left the fast range's span at 15.8% with 84 units.
xdiodep0 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep1 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep2 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep3 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep4 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep5 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep6 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep7 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep8 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep9 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep10 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep11 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep12 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep13 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep14 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep15 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep16 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep17 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep18 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep19 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep20 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep21 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep22 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep23 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep24 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep25 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep26 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep27 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep28 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep29 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep30 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep31 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep32 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep33 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep34 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep35 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep36 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep37 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep38 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep39 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep40 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep41 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep42 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep43 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep44 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep45 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep46 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep47 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep48 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep49 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep50 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep51 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep52 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep53 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep54 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep55 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep56 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep57 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep58 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep59 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep60 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep61 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep62 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep63 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep64 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep65 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep66 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep67 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep68 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep69 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep70 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep71 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep72 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep73 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep74 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdiodep75 ibp_trim ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden0 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden1 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden2 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden3 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden4 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden5 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden6 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden7 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden8 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden9 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden10 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden11 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden12 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden13 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden14 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden15 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden16 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden17 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden18 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden19 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden20 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden21 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden22 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden23 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden24 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden25 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden26 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden27 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden28 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden29 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden30 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden31 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden32 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden33 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden34 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden35 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden36 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden37 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden38 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden39 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden40 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden41 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden42 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden43 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden44 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden45 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden46 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden47 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden48 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden49 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden50 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden51 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden52 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden53 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden54 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden55 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden56 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden57 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden58 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden59 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden60 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden61 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden62 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden63 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden64 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden65 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden66 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden67 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden68 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden69 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden70 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden71 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden72 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden73 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden74 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xdioden75 ibn_trim ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48

* BIT INVERTERS
xinvp0 trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvn0 trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp1 trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvn1 trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp2 trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvn2 trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp3 trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvn3 trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* FIXED UNIT
xsrc_fixed_0 fixed_srcpd ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48 $ 0.24 nA slow; standard Vt, since an lvt unit this sparse sits at its own leakage at ff_hot
xsnk_fixed_0 fixed_snkpd ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xpdp_fixed fixed_src pd fixed_srcpd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pd cut at the drain
xpdn_fixed fixed_snk pdb fixed_snkpd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* always raises the up ramp, so code 8 gives zero trim current
xfixp sump vss fixed_src vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ always on, matches the steered drop
xfixn sumn vdd fixed_snk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BIT 0, WEIGHT 1
* Each unit is one source of u/2 and one sink of u/2, repeated rather than widened so every weight matches the LSB
xsrc_bit0_0 bit0_srcpd ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsnk_bit0_0 bit0_snkpd ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xpdp_bit0 bit0_src pd bit0_srcpd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdn_bit0 bit0_snk pdb bit0_snkpd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* A bit at 0 sources into sump and sinks from sumn, raising the up ramp. Standard-Vt switches keep the off leakage at ff_hot far below u.
xswpp_bit0 sump trim0 bit0_src vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswpn_bit0 sumn trimb0 bit0_src vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswnn_bit0 sumn trimb0 bit0_snk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswnp_bit0 sump trim0 bit0_snk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BIT 1, WEIGHT 2
xsrc_bit1_0 bit1_srcpd ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsrc_bit1_1 bit1_srcpd ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsnk_bit1_0 bit1_snkpd ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsnk_bit1_1 bit1_snkpd ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xpdp_bit1 bit1_src pd bit1_srcpd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdn_bit1 bit1_snk pdb bit1_snkpd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswpp_bit1 sump trim1 bit1_src vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswpn_bit1 sumn trimb1 bit1_src vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswnn_bit1 sumn trimb1 bit1_snk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswnp_bit1 sump trim1 bit1_snk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BIT 2, WEIGHT 4
xsrc_bit2_0 bit2_srcpd ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsrc_bit2_1 bit2_srcpd ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsrc_bit2_2 bit2_srcpd ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsrc_bit2_3 bit2_srcpd ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsnk_bit2_0 bit2_snkpd ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsnk_bit2_1 bit2_snkpd ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsnk_bit2_2 bit2_snkpd ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsnk_bit2_3 bit2_snkpd ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xpdp_bit2 bit2_src pd bit2_srcpd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdn_bit2 bit2_snk pdb bit2_snkpd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswpp_bit2 sump trim2 bit2_src vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswpn_bit2 sumn trimb2 bit2_src vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswnn_bit2 sumn trimb2 bit2_snk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswnp_bit2 sump trim2 bit2_snk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BIT 3, WEIGHT 8
xsrc_bit3_0 bit3_srcpd ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsrc_bit3_1 bit3_srcpd ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsrc_bit3_2 bit3_srcpd ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsrc_bit3_3 bit3_srcpd ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsrc_bit3_4 bit3_srcpd ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsrc_bit3_5 bit3_srcpd ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsrc_bit3_6 bit3_srcpd ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsrc_bit3_7 bit3_srcpd ibp_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsnk_bit3_0 bit3_snkpd ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsnk_bit3_1 bit3_snkpd ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsnk_bit3_2 bit3_snkpd ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsnk_bit3_3 bit3_snkpd ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsnk_bit3_4 bit3_snkpd ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsnk_bit3_5 bit3_snkpd ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsnk_bit3_6 bit3_snkpd ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xsnk_bit3_7 bit3_snkpd ibn_trim vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xpdp_bit3 bit3_src pd bit3_srcpd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdn_bit3 bit3_snk pdb bit3_snkpd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswpp_bit3 sump trim3 bit3_src vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswpn_bit3 sumn trimb3 bit3_src vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswnn_bit3 sumn trimb3 bit3_snk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswnp_bit3 sump trim3 bit3_snk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends brodem_trimdac
