* brodem_ota
.subckt brodem_ota inp inn outp outn vref dump dump_b pd pdb ibp_ota ibn_ota vdd vss
xpref vpref ibp_ota vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprefc ibp_ota ibp_ota vpref vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnref vnref ibn_ota vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnrefc ibn_ota ibn_ota vnref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail1 cs ibp_ota tailsrc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail2 cs ibp_ota tailsrc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail3 cs ibp_ota tailsrc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail4 cs ibp_ota tailsrc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail5 cs ibp_ota tailsrc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail6 cs ibp_ota tailsrc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail7 cs ibp_ota tailsrc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail8 cs ibp_ota tailsrc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail9 cs ibp_ota tailsrc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail10 cs ibp_ota tailsrc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail11 cs ibp_ota tailsrc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail12 cs ibp_ota tailsrc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtailsw tailsrc pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xinp foldn inp cs cs sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
xinn foldp inn cs cs sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
xsinkn1 sinkn ibn_ota vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkn2 sinkn ibn_ota vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkn3 sinkn ibn_ota vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkn4 sinkn ibn_ota vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkn5 sinkn ibn_ota vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkn6 sinkn ibn_ota vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkn7 sinkn ibn_ota vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkn8 sinkn ibn_ota vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkn9 sinkn ibn_ota vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkp1 sinkp ibn_ota vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkp2 sinkp ibn_ota vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkp3 sinkp ibn_ota vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkp4 sinkp ibn_ota vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkp5 sinkp ibn_ota vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkp6 sinkp ibn_ota vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkp7 sinkp ibn_ota vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkp8 sinkp ibn_ota vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkp9 sinkp ibn_ota vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinknsw foldn pdb sinkn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkpsw foldp pdb sinkp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcasn outn ibn_ota foldn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
xcasp outp ibn_ota foldp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
xtopn topn ibp_ota vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopp topp ibp_ota vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtrimn1 topn cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrimn2 topn cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrimp1 topp cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrimp2 topp cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtopnsw topsn pd topn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtoppsw topsp pd topp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcastn outn ibp_ota topsn vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=3 ad=9.28 as=9.28 pd=65.16 ps=65.16
xcastp outp ibp_ota topsp vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=3 ad=9.28 as=9.28 pd=65.16 ps=65.16
xcmtaila1 cmmida ibn_ota vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmtaila2 cmtaila ibn_ota cmmida vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmtailb1 cmmidb ibn_ota vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmtailb2 cmtailb ibn_ota cmmidb vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmtailc1 cmmidc ibn_ota vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmtailc2 cmtailc ibn_ota cmmidc vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmtaild1 cmmidd ibn_ota vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmtaild2 cmtaild ibn_ota cmmidd vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmswa cmsa pdb cmtaila vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmswb cmsb pdb cmtailb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmswc cmsc pdb cmtailc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmswd cmsd pdb cmtaild vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsensep1 cmout outp cmsa vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
xrefa cmfb vref cmsa vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsensep2 cmout outp cmsb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrefb cmfb vref cmsb vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
xsensen1 cmout outn cmsc vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
xrefc cmfb vref cmsc vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsensen2 cmout outn cmsd vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrefd cmfb vref cmsd vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
xcmdiode cmfb cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmload cmout cmout vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdumpn1 inp dump outn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdumpp1 inp dump_b outn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdumpn2 inn dump outp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdumpp2 inn dump_b outp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends brodem_ota
