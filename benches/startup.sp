* brodem startup: supply ramp, carrier, power-down released with env high and with env low
* Written by benches/make_decks.py; edit the generator, not this file.
.include cells/brodem.spice

* SUPPLY AND REFERENCES
vdd vdd 0 pwl(0 0 1e-05 {vdd})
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
venv envs 0 pwl(0 0.8 {2.95e-05+0*(16u-12u*range)} 0.8 {3.05e-05+0*(16u-12u*range)} 0.2 {2.95e-05+0.4*(16u-12u*range)} 0.2 {3.05e-05+0.4*(16u-12u*range)} 0.8 {2.95e-05+1*(16u-12u*range)} 0.8 {3.05e-05+1*(16u-12u*range)} 0.2 {2.95e-05+1.6*(16u-12u*range)} 0.2 {3.05e-05+1.6*(16u-12u*range)} 0.8 {2.95e-05+2*(16u-12u*range)} 0.8 {3.05e-05+2*(16u-12u*range)} 0.2 {2.95e-05+2.4*(16u-12u*range)} 0.2 {3.05e-05+2.4*(16u-12u*range)} 0.8 {2.95e-05+3*(16u-12u*range)} 0.8 {3.05e-05+3*(16u-12u*range)} 0.2 {2.95e-05+3.4*(16u-12u*range)} 0.2 {3.05e-05+3.4*(16u-12u*range)} 0.8 {2.95e-05+4*(16u-12u*range)} 0.8 {3.05e-05+4*(16u-12u*range)} 0.2 {2.95e-05+4.5*(16u-12u*range)} 0.2 {3.05e-05+4.5*(16u-12u*range)} 0.8 {2.95e-05+5*(16u-12u*range)} 0.8 {3.05e-05+5*(16u-12u*range)} 0.2 {2.95e-05+5.5*(16u-12u*range)} 0.2 {3.05e-05+5.5*(16u-12u*range)} 0.8 {2.95e-05+6*(16u-12u*range)} 0.8 {3.05e-05+6*(16u-12u*range)} 0.2 {2.95e-05+6.6*(16u-12u*range)} 0.2 {3.05e-05+6.6*(16u-12u*range)} 0.8 {2.95e-05+7*(16u-12u*range)} 0.8 {3.05e-05+7*(16u-12u*range)} 0.2 {2.95e-05+7.4*(16u-12u*range)} 0.2 {3.05e-05+7.4*(16u-12u*range)} 0.8 {2.95e-05+8*(16u-12u*range)} 0.8 {3.05e-05+8*(16u-12u*range)} 0.2 {2.95e-05+8.6*(16u-12u*range)} 0.2 {3.05e-05+8.6*(16u-12u*range)} 0.8 {2.95e-05+9*(16u-12u*range)} 0.8 {3.05e-05+9*(16u-12u*range)} 0.2 {2.95e-05+9.6*(16u-12u*range)} 0.2 {3.05e-05+9.6*(16u-12u*range)} 0.8 {2.95e-05+10*(16u-12u*range)} 0.8 {3.05e-05+10*(16u-12u*range)} 0.2 {2.95e-05+10.4*(16u-12u*range)} 0.2 {3.05e-05+10.4*(16u-12u*range)} 0.8 {2.95e-05+11*(16u-12u*range)} 0.8 {3.05e-05+11*(16u-12u*range)} 0.2 {2.95e-05+11.5*(16u-12u*range)} 0.2 {3.05e-05+11.5*(16u-12u*range)} 0.8 {2.95e-05+12*(16u-12u*range)} 0.8 {3.05e-05+12*(16u-12u*range)} 0.2 {2.95e-05+12.4*(16u-12u*range)} 0.2 {3.05e-05+12.4*(16u-12u*range)} 0.8 {2.95e-05+13*(16u-12u*range)} 0.8 {3.05e-05+13*(16u-12u*range)} 0.2 {2.95e-05+13.6*(16u-12u*range)} 0.2 {3.05e-05+13.6*(16u-12u*range)} 0.8 {2.95e-05+14*(16u-12u*range)} 0.8 {3.05e-05+14*(16u-12u*range)} 0.2 {2.95e-05+14.4*(16u-12u*range)} 0.2 {3.05e-05+14.4*(16u-12u*range)} 0.8 {2.95e-05+15*(16u-12u*range)} 0.8 {3.05e-05+15*(16u-12u*range)} 0.2 {2.95e-05+15.4*(16u-12u*range)} 0.2 {3.05e-05+15.4*(16u-12u*range)} 0.8 {2.95e-05+16*(16u-12u*range)} 0.8 {3.05e-05+16*(16u-12u*range)} 0.2 {2.95e-05+16.6*(16u-12u*range)} 0.2 {3.05e-05+16.6*(16u-12u*range)} 0.8 {2.95e-05+17*(16u-12u*range)} 0.8 {3.05e-05+17*(16u-12u*range)} 0.2)
vrange ranges 0 pwl(0 0 1e-05 {range*vdd})
vpd pds 0 pwl(0 0 {3.15e-05+4*(16u-12u*range)} 0 {3.151e-05+4*(16u-12u*range)} {vdd} {2.95e-05+7*(16u-12u*range)} {vdd} {2.951e-05+7*(16u-12u*range)} 0 {3.15e-05+11*(16u-12u*range)} 0 {3.151e-05+11*(16u-12u*range)} {vdd} {3e-05+12.2*(16u-12u*range)} {vdd} {3.001e-05+12.2*(16u-12u*range)} 0)
vtrim3 trims3 0 pwl(0 0 1e-05 {vdd})
vtrim2 trims2 0 0
vtrim1 trims1 0 0
vtrim0 trims0 0 0
.save v(env) v(xdut.outp) v(xdut.outn) v(xdut.sample) v(xdut.xdecide.holdp) v(xdut.xdecide.holdn) v(xdut.dump) v(xdut.capture) v(xdut.xdecide.cmpp) v(xdut.xdecide.cmpn) v(data) v(valid) i(vmeas)
.tran 10n {3.15e-05+17*(16u-12u*range)} 0 10n
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata wave.txt v(env) v(xdut.outp) v(xdut.outn) v(xdut.sample) v(xdut.xdecide.holdp) v(xdut.xdecide.holdn) v(xdut.dump) v(xdut.capture) v(xdut.xdecide.cmpp) v(xdut.xdecide.cmpn) v(data) v(valid) i(vmeas)
.endc
.end
