* brodem function: pattern at code 8
* Written by benches/make_decks.py; edit the generator, not this file.
.include cells/brodem.spice

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vmeas vdd vddmacro 0
vrefsrc vrefs 0 0.5
rref vrefs vref 50k
cref vref 0 1p
irefsrc refd 0 20n
xrefd refd refd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefo iref refd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ENVELOPE FROM 200 KOHM
renv envs env 200k

* DIGITAL PINS THROUGH 10 KOHM
rrange ranges range 10k
rtrim0 trims0 trim0 10k
rtrim1 trims1 trim1 10k
rtrim2 trims2 trim2 10k
rtrim3 trims3 trim3 10k
rpd pds pd 10k

* MACRO
xdut vddmacro 0 env vref iref range trim3 trim2 trim1 trim0 pd data valid brodem

* OUTPUT LOADS, ONE GATE EACH
xldp datab data vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xldn datab data 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlvp validb valid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlvn validb valid 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* STIMULUS
venv envs 0 pwl(0 0.8 {3.5e-06+0*(16u-12u*range)} 0.8 {4.5e-06+0*(16u-12u*range)} 0.2 {3.5e-06+0.5*(16u-12u*range)} 0.2 {4.5e-06+0.5*(16u-12u*range)} 0.8 {3.5e-06+1*(16u-12u*range)} 0.8 {4.5e-06+1*(16u-12u*range)} 0.2 {3.5e-06+1.5*(16u-12u*range)} 0.2 {4.5e-06+1.5*(16u-12u*range)} 0.8 {3.5e-06+2*(16u-12u*range)} 0.8 {4.5e-06+2*(16u-12u*range)} 0.2 {3.5e-06+2.4*(16u-12u*range)} 0.2 {4.5e-06+2.4*(16u-12u*range)} 0.8 {3.5e-06+3*(16u-12u*range)} 0.8 {4.5e-06+3*(16u-12u*range)} 0.2 {3.5e-06+3.6*(16u-12u*range)} 0.2 {4.5e-06+3.6*(16u-12u*range)} 0.8 {3.5e-06+4*(16u-12u*range)} 0.8 {4.5e-06+4*(16u-12u*range)} 0.2 {3.5e-06+4.4*(16u-12u*range)} 0.2 {4.5e-06+4.4*(16u-12u*range)} 0.8 {3.5e-06+5*(16u-12u*range)} 0.8 {4.5e-06+5*(16u-12u*range)} 0.2 {3.5e-06+5.6*(16u-12u*range)} 0.2 {4.5e-06+5.6*(16u-12u*range)} 0.8 {3.5e-06+6*(16u-12u*range)} 0.8 {4.5e-06+6*(16u-12u*range)} 0.2 {3.5e-06+6.4*(16u-12u*range)} 0.2 {4.5e-06+6.4*(16u-12u*range)} 0.8 {3.5e-06+7*(16u-12u*range)} 0.8 {4.5e-06+7*(16u-12u*range)} 0.2 {3.5e-06+7.4*(16u-12u*range)} 0.2 {4.5e-06+7.4*(16u-12u*range)} 0.8 {3.5e-06+8*(16u-12u*range)} 0.8 {4.5e-06+8*(16u-12u*range)} 0.2 {3.5e-06+8.6*(16u-12u*range)} 0.2 {4.5e-06+8.6*(16u-12u*range)} 0.8 {3.5e-06+9*(16u-12u*range)} 0.8 {4.5e-06+9*(16u-12u*range)} 0.2 {3.5e-06+9.6*(16u-12u*range)} 0.2 {4.5e-06+9.6*(16u-12u*range)} 0.8 {3.5e-06+10*(16u-12u*range)} 0.8 {4.5e-06+10*(16u-12u*range)} 0.2 {3.5e-06+10.4*(16u-12u*range)} 0.2 {4.5e-06+10.4*(16u-12u*range)} 0.8 {3.5e-06+11*(16u-12u*range)} 0.8 {4.5e-06+11*(16u-12u*range)} 0.2 {3.5e-06+11.4*(16u-12u*range)} 0.2 {4.5e-06+11.4*(16u-12u*range)} 0.8 {3.5e-06+12*(16u-12u*range)} 0.8 {4.5e-06+12*(16u-12u*range)} 0.2 {3.5e-06+12.4*(16u-12u*range)} 0.2 {4.5e-06+12.4*(16u-12u*range)} 0.8 {3.5e-06+13*(16u-12u*range)} 0.8 {4.5e-06+13*(16u-12u*range)} 0.2 {3.5e-06+13.6*(16u-12u*range)} 0.2 {4.5e-06+13.6*(16u-12u*range)} 0.8 {3.5e-06+14*(16u-12u*range)} 0.8 {4.5e-06+14*(16u-12u*range)} 0.2 {3.5e-06+14.6*(16u-12u*range)} 0.2 {4.5e-06+14.6*(16u-12u*range)} 0.8 {3.5e-06+15*(16u-12u*range)} 0.8 {4.5e-06+15*(16u-12u*range)} 0.2 {3.5e-06+15.6*(16u-12u*range)} 0.2 {4.5e-06+15.6*(16u-12u*range)} 0.8 {3.5e-06+16*(16u-12u*range)} 0.8 {4.5e-06+16*(16u-12u*range)} 0.2 {3.5e-06+16.4*(16u-12u*range)} 0.2 {4.5e-06+16.4*(16u-12u*range)} 0.8 {3.5e-06+17*(16u-12u*range)} 0.8 {4.5e-06+17*(16u-12u*range)} 0.2 {3.5e-06+17.6*(16u-12u*range)} 0.2 {4.5e-06+17.6*(16u-12u*range)} 0.8 {3.5e-06+18*(16u-12u*range)} 0.8 {4.5e-06+18*(16u-12u*range)} 0.2)
vrange ranges 0 {range*vdd}
vpd pds 0 0
vtrim3 trims3 0 {vdd}
vtrim2 trims2 0 0
vtrim1 trims1 0 0
vtrim0 trims0 0 0
.save v(env) v(xdut.outp) v(xdut.outn) v(xdut.sample) v(xdut.xdecide.holdp) v(xdut.xdecide.holdn) v(xdut.dump) v(xdut.capture) v(xdut.xdecide.cmpp) v(xdut.xdecide.cmpn) v(data) v(valid) i(vmeas)
.tran 10n {5.5e-06+18*(16u-12u*range)} 0 10n
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata wave.txt v(env) v(xdut.outp) v(xdut.outn) v(xdut.sample) v(xdut.xdecide.holdp) v(xdut.xdecide.holdn) v(xdut.dump) v(xdut.capture) v(xdut.xdecide.cmpp) v(xdut.xdecide.cmpn) v(data) v(valid) i(vmeas)
.endc
.end
