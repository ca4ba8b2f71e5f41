.subckt brodem_pulsegen envd pd pdb hold_b ibp_pg ibn_pg sample sample_b dump dump_b capture capture_b valid resolve vdd vss

* FEED DIODES
* every stage source has L=4 like these diodes so the ratios hold over corners
xbiasp ibp_pg ibp_pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasn ibn_pg ibn_pg vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT GATING
* pd holds go low, so the chain sits in its fired state and pd release fires nothing
xgo go_b envd pdb vdd vss brodem_pulsegen_nand2
xgoinv go go_b vdd vss brodem_pulsegen_inv

* ARMING LATCH
* armed is set by go (envd high, pd low) and cleared by pd. While the supply
* ramps envd sits low and the chain runs through its sequence once, so armed
* must power up low. The two MIM capacitors hold armed at vss and pull
* armed_b up with vdd, which sets that state for any supply ramp.
xarmset armed_b go armed vdd vss brodem_pulsegen_nor2
xarmclear armed pd armed_b vdd vss brodem_pulsegen_nor2
xarmcap armed vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xarmcap_b armed_b vdd sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* STROBE WINDOW
* Every strobe is gated by envd low, pd low and armed. envd rising reaches
* this gate one stage before it starts to reset the chain, so the reset
* ripple, where a stage output and the next stage's precharge overlap, can
* never form a pulse.
xwindow window envd pd armed_b vdd vss brodem_pulsegen_nor3

* START DELAY
xstage0 go go_b ramp0 mid0 fired0 fired0_b vdd vss brodem_pulsegen_stage
* short L for about 40 ns at ss_cold and 20 ns at ff_hot
xsrc0 ramp0 ibp_pg mid0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1.6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SAMPLE END
xstage1 fired0 fired0_b ramp1 mid1 fired1 fired1_b vdd vss brodem_pulsegen_stage
* 24 nA into 1 um MIM plus parasitics, about 215 ns at ss_cold
xsrc1 ramp1 ibp_pg mid1 vdd sky130_fd_pr__pfet_01v8_lvt w=2.35 l=4 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
xcap1 ramp1 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* DUMP START
* Started in parallel with the sample end so that the gap after sample is the
* difference of two matched MIM ramps, which holds over corners far better
* than a short stage of its own.
xstage2 fired0 fired0_b ramp2 mid2 fired2 fired2_b vdd vss brodem_pulsegen_stage
* slightly less current than xsrc1 for a 50 ns gap at ss_cold
xsrc2 ramp2 ibp_pg mid2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.45 l=4 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xcap2 ramp2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* DUMP END
xstage6 fired2 fired2_b ramp6 mid6 fired6 fired6_b vdd vss brodem_pulsegen_stage
* at least 150 ns at ss_cold and 100 ns at ff_hot
xsrc6 ramp6 ibp_pg mid6 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=4 ad=1.044 as=1.044 pd=7.78 ps=7.78
xcap6 ramp6 vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25

* CAPTURE START
* The comparator takes about the same time to regenerate at every corner,
* while the nfet-detected stages run twice as fast at ff_hot as at ss_cold.
* This stage falls from vdd and is read by a pfet, so its swing is vdd less
* the pfet threshold, which grows from ss_cold to ff_hot and keeps the slot
* after the fall of sample at or above 130 ns at every corner.
xstage3 fired1 fired1_b ramp3 mid3 fired3 fired3_b vdd vss brodem_pulsegen_pstage
xsrc3 ramp3 ibn_pg mid3 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short L, small drain on the ramp
xcap3 ramp3 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4

* CAPTURE END
xstage4 fired3 fired3_b ramp4 mid4 fired4 fired4_b vdd vss brodem_pulsegen_stage
* parasitic ramp only, about 60 ns at ss_cold and 40 ns at ff_hot
xsrc4 ramp4 ibp_pg mid4 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=4 ad=0.58 as=1.16 pd=4.58 ps=9.16

* VALID END
xstage5 fired4 fired4_b ramp5 mid5 fired5 fired5_b vdd vss brodem_pulsegen_stage
* about 140 ns at tt
xsrc5 ramp5 ibp_pg mid5 vdd sky130_fd_pr__pfet_01v8_lvt w=4.6 l=4 nf=2 ad=0.667 as=1.334 pd=5.18 ps=10.36
xcap5 ramp5 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* SAMPLE
xsamnand sample_b window fired0_b fired1 vdd vss brodem_pulsegen_nand3
xsambuf sample sample_b vdd vss brodem_pulsegen_buf
cwsample sample vss 10f $ wire estimate, to the sample switches
cwsample_b sample_b vss 10f $ wire estimate, to the sample switches

* DUMP
* hold_b is low while pd is high or a carrier has timed out (brodem_carrier)
xdumpwin dump_win window fired2_b fired6 vdd vss brodem_pulsegen_nand3
xdumpnand dump dump_win hold_b vdd vss brodem_pulsegen_nand2
xdumpbuf dump_b dump vdd vss brodem_pulsegen_buf
cwdump dump vss 10f $ wire estimate, to the OTA dump switches
cwdump_b dump_b vss 10f $ wire estimate, to the OTA dump switches

* CAPTURE
xcapnand capture_b window fired3_b fired4 vdd vss brodem_pulsegen_nand3
xcapbuf capture capture_b vdd vss brodem_pulsegen_buf

* VALID
* valid starts as capture ends, so data has been stable for the capture slot
xvalnand valid_b window fired4_b fired5 vdd vss brodem_pulsegen_nand3
xvalbuf valid valid_b vdd vss brodem_pulsegen_buf

* RESOLVE
* From the fall of sample to the end of valid the comparator is out of reset.
* Its reset and the hold equalizer therefore start a whole valid pulse
* (90 ns or more) after capture has closed the data latch, a margin that no
* time step can reorder.
xresnand resolve_b window fired1_b fired5 vdd vss brodem_pulsegen_nand3
xresinv resolve resolve_b vdd vss brodem_pulsegen_inv
.ends

* The ramp is charged through the source placed beside each instance and is
* reset quickly when in returns high. The detector output is precharged by
* in_b instead of by the ramp, so a slow ramp never passes through a
* conducting inverter (this crowbar cost over 1 pC per firing at ff_hot).
.subckt brodem_pulsegen_stage in in_b ramp mid out out_b vdd vss
* switch on the supply side so no charge is dumped onto the ramp
xsw mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrst ramp in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre out in_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum gate to keep the ramp capacitance small
xdet out ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp out_b out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn out_b out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* The same stage turned over: the ramp is held at vdd, discharged by an nfet
* source and read by a pfet. Its outputs keep the polarity of the stage above
* (out high until it fires).
.subckt brodem_pulsegen_pstage in in_b ramp mid out out_b vdd vss
xsw mid in_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrst ramp in_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre out_b in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L=0.3 because this device sits off with its input at vdd through every idle
xdet out_b ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp out out_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn out out_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* LOGIC
* Standard-threshold devices throughout, because their thresholds add up to
* more than the supply and slow inputs draw little crowbar current. L=0.3
* cuts the ff_hot leakage of L=0.15 by more than a hundred times.
.subckt brodem_pulsegen_inv out in vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt brodem_pulsegen_buf out in vdd vss
* wide pfet for the 10 to 25 fF loads at ss_cold
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt brodem_pulsegen_nor2 out a b vdd vss
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb out b mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna out a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt brodem_pulsegen_nor3 out a b c vdd vss
* three series pfets, each 1.5 times the nor2's, so window rises as fast
xpa mid1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpb mid2 b mid1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpc out c mid2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xna out a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnc out c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt brodem_pulsegen_nand2 out a b vdd vss
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna out a mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt brodem_pulsegen_nand3 out a b c vdd vss
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpc out c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna out a mid1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
