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
* capture and resolve, so the write window is the pulse generator's capture slot
xwep1 writeb capture vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwep2 writeb resolve vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwen1 writeb capture wen1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwen2 wen1 resolve vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwip write writeb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the sense foot and both latch stacks
xwin write writeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* TAIL
xfeed ibp_cmp ibp_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 nA feed diode
xtail tailsrc ibp_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4x feed, 50 nA at the lower tail vsd
xcut tail pd tailsrc vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ power-down cut, long L against drain-induced leakage at ff 70 C

* INPUT PAIR
xinp cmpn holdp tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16 $ area for offset, own well
xinn cmpp holdn tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16 $ area for offset, own well

* REGENERATIVE LOAD
xldp cmpp cmpn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt and wide, so the reset level stays below the pair's tail at a 0.15 V hold common mode
xldn cmpn cmpp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt and wide, so the reset level stays below the pair's tail at a 0.15 V hold common mode
* A single transmission gate across the nodes splits its channel charge evenly
* at release, so threshold mismatch of the switch does not become offset.
xrsn cmpp reset cmpn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lvt at L 0.5, lowest vth at ss 1.1 V
xrsp cmpp resetb cmpn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wider, balances the nfet charge
xpdp cmpp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpdn cmpn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* DECISION SENSE
* A clocked sense latch reads the regenerated comparator when write rises and
* resolves once to the rails. It reads the low side, which the nfet load pulls
* to vss at every corner, through pfets. The high side stops one source-gate
* drop above the holds (0.4 V to 1 V over corners and common mode), too low
* and too variable for a fixed trip point, so only the difference is read.
* Before capture it is held discharged and draws nothing, so an early tip
* during regeneration cannot reach data.
xsah shead writeb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 0.3 against ff_hot leakage when idle
xsai1 sap cmpn shead vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ standard vt, nearly off at the high side
xsai2 san cmpp shead vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ standard vt, nearly off at the high side
xsap1 sone szero sap vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the sense outputs carry about 8 fF
xsap2 szero sone san vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the sense outputs carry about 8 fF
xsan1 sone szero vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the sense outputs carry about 8 fF
xsan2 szero sone vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the sense outputs carry about 8 fF
* The capacitors keep the simulator from flipping the held sense latch across
* a 10 ns time step, which rewrote data late in the capture slot at ff_hot.
xcsone sone vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ 5 fF
xcszero szero vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ 5 fF
xsrn1 sone writeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, a whole symbol to discharge
xsrn2 szero writeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, a whole symbol to discharge
xsrn3 sap writeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, a whole symbol to discharge
xsrn4 san writeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, a whole symbol to discharge

* DECISIONS
* Two inverters each way square up the sense outputs, so set and reset never
* conduct together while both sides rise before the latch splits them.
xonip decn sone vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light gate loads
xonin decn sone vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light gate loads
xonp one decn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light gate loads
xonn one decn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light gate loads
xzrip decp szero vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light gate loads
xzrin decp szero vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light gate loads
xzrp zero decp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light gate loads
xzrn zero decp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light gate loads

* DATA LATCH
* Static, set by one and reset by zero, and only while write is high. Both
* sides are driven, so a zero reaches data as fast as a one. With neither
* decision it keeps the last one. The capacitors keep the simulator
* from flipping it across a 10 ns time step with no write. storeb's capacitor
* goes to vdd, so the supply ramp leaves data low.
xlsn1 storeb write lsn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overpowers the latch pfet
xlsn2 lsn one vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overpowers the latch pfet
xlrn1 store write lrn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overpowers the latch pfet
xlrn2 lrn zero vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overpowers the latch pfet
xlip storeb store vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, set and reset win
xlin storeb store vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlfp store storeb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, set and reset win
xlfn store storeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlsp1 lsp writeb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives store up with the set
xlsp2 store decn lsp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives store up with the set
xlrp1 lrp writeb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives storeb up with the reset
xlrp2 storeb decp lrp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives storeb up with the reset
xcstore store vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF
xcstoreb storeb vdd sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF

* OUTPUT GATE
* data = store and not pd
xdp1 dp1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdp2 data storeb dp1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdn1 data pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn2 data storeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends
