.subckt brodem_decide outp outn sample sample_b capture capture_b resolve pd pdb ibp_cmp data vdd vss

* SAMPLE SWITCHES
xswpn outp sample holdp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt at L 0.5, lowest vth at ss 1.1 V
xswpp outp sample_b holdp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswnn outn sample holdn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswnp outn sample_b holdn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CHARGE INJECTION DUMMIES
xdmpn holdp sample_b holdp vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half size
xdmpp holdp sample holdp vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half size
xdmnn holdn sample_b holdn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half size
xdmnp holdn sample holdn vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half size

* HOLD CAPACITORS
xchp holdp vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF
xchn holdn vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF

* HOLD EQUALIZER
* One transmission gate straight across the holds, so there is no inner node
* to float. It closes when resolve falls at the end of valid, long after
* capture, and opens at the next sample, when the sample switches already
* drive the holds.
xeqn holdp equal holdn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L for low leakage
xeqp holdp equalb holdn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L for low leakage

* EQUALIZE
* neither sample nor resolve
xeqp1 eqp1 sample vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xeqp2 equal resolve eqp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xeqn1 equal sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xeqn2 equal resolve vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xeqip equalb equal vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xeqin equalb equal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* RESET
* comparator reset whenever resolve is low
xrsip reset resolve vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrsin reset resolve vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrbip resetb reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrbin resetb reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* WRITE ENABLE
* capture, and only while resolve is high
xwep1 writeb capture vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwep2 writeb resolve vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwen1 writeb capture wen vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwen2 wen resolve vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwip write writeb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwin write writeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* TAIL
xfeed ibp_cmp ibp_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 nA feed diode
xtail tailsrc ibp_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4x feed, 50 nA at the lower tail vsd
xcut tail pd tailsrc vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ power-down cut, long L against drain-induced leakage at ff 70 C

* INPUT PAIR
xinp cmpn holdp tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16 $ area for offset, own well
xinn cmpp holdn tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16 $ area for offset, own well

* REGENERATIVE LOAD
xldp cmpp cmpn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate for regeneration speed
xldn cmpn cmpp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate for regeneration speed
* A single transmission gate across the nodes splits its channel charge evenly
* at release, so threshold mismatch of the switch does not become offset.
xrsn cmpp reset cmpn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lvt at L 0.5, lowest vth at ss 1.1 V
xrsp cmpp resetb cmpn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wider, balances the nfet charge
xpdp cmpp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpdn cmpn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* DECISION DETECTOR
* Two small copies of the load currents pull down a cross-coupled pfet pair.
* It reads the sign after a few tens of mV of regeneration whatever the
* common-mode level, and once the comparator sits at the rails one copy is
* off, so neither decision draws current. Both outputs are precharged high and
* the foot is open during reset.
xdtn1 decn cmpp dfoot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small gate load on the comparator
xdtn2 decp cmpn dfoot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small gate load on the comparator
xdtp1 decn decp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, so a late sign from the comparator still overturns it
xdtp2 decp decn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, so a late sign from the comparator still overturns it
xdtf dfoot resetb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdtr1 decn resetb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdtr2 decp resetb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdip decide decn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdin decide decn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* matching inverter load on decp
xdbp decpb decp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdbn decpb decp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* DATA LATCH
* Static, transparent only while write is high. The capacitors on store and
* storeb keep the simulator from flipping the latch across a 10 ns time step
* with no write, as it did without them at ss_cold and ff_hot.
xlgn decide write store vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlgp decide writeb store vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlip storeb store vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlin storeb store vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlfp1 lfp storeb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlfp2 store write lfp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlfn2 store writeb lfn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlfn1 lfn storeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcstore store vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF
xcstoreb storeb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF

* OUTPUT GATE
* data = store and not pd
xdp1 dp1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdp2 data storeb dp1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdn1 data pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn2 data storeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends
