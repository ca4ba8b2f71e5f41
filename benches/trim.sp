* brodem trim: threshold of every code from the held value at 45% and 55% duty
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
* Every code gets three symbols (45%, 45%, 55%) and only the last two are
* trials, so both follow a 45% symbol of their own code and the dump's
* residue shifts them alike. The first edge carries no symbol. Six symbols
* at 55% then let the integrator recover from start-up (two were not
* enough) and give code 0 the same history as every later code.
.param period={16u-12u*range} first=4u start={first+6*period}
venv envs 0 pwl(0 0.8 {first-0.5u} 0.8 {first+0.5u} 0.2
+ {first+0.45*period-0.5u} 0.2 {first+0.45*period+0.5u} 0.8 {first+period-0.5u} 0.8 {first+period+0.5u} 0.2
+ {first+1.45*period-0.5u} 0.2 {first+1.45*period+0.5u} 0.8 {first+2*period-0.5u} 0.8 {first+2*period+0.5u} 0.2
+ {first+2.45*period-0.5u} 0.2 {first+2.45*period+0.5u} 0.8 {first+3*period-0.5u} 0.8 {first+3*period+0.5u} 0.2
+ {first+3.45*period-0.5u} 0.2 {first+3.45*period+0.5u} 0.8 {first+4*period-0.5u} 0.8 {first+4*period+0.5u} 0.2
+ {first+4.45*period-0.5u} 0.2 {first+4.45*period+0.5u} 0.8 {first+5*period-0.5u} 0.8 {first+5*period+0.5u} 0.2
+ {first+5.45*period-0.5u} 0.2 {first+5.45*period+0.5u} 0.8 {start-0.5u} 0.8 {start+0.5u} 0.2
+ {start+0.55*period-0.5u} 0.2 {start+0.55*period+0.5u} 0.8 {start+period-0.5u} 0.8 {start+period+0.5u} 0.2
+ {start+1.55*period-0.5u} 0.2 {start+1.55*period+0.5u} 0.8 {start+2*period-0.5u} 0.8 {start+2*period+0.5u} 0.2
+ {start+2.45*period-0.5u} 0.2 {start+2.45*period+0.5u} 0.8 {start+3*period-0.5u} 0.8 {start+3*period+0.5u} 0.2
+ r={start+0.5u})
vrange ranges 0 {range*vdd}
vpd pds 0 0

* The code counts up every three symbols, 1 us after the edge so that the
* previous trial's sample and dump are over.
vtrim0 trims0 0 pulse(0 {vdd} {start+3*period+1u} 50n 50n {3*period-50n} {6*period})
vtrim1 trims1 0 pulse(0 {vdd} {start+6*period+1u} 50n 50n {6*period-50n} {12*period})
vtrim2 trims2 0 pulse(0 {vdd} {start+12*period+1u} 50n 50n {12*period-50n} {24*period})
vtrim3 trims3 0 pulse(0 {vdd} {start+24*period+1u} 50n 50n {24*period-50n} {48*period})

.tran 10n {start+48*period+1u} 0 10n

* HELD VALUES
* hold[k] is taken 10 ns after sample falls at the edge that ends symbol k,
* before the comparator's regeneration kicks the holds.
.control
set wr_vecnames
option numdgt=9
run
let half = 0.5*v(vdd)[0]
let vd = v(xdut.xdecide.holdp) - v(xdut.xdecide.holdn)
let hold = vector(49)
let k = 1
while k <= 48
  let edge = k + 7
  meas tran tedge when v(env)=0.5 fall=$&edge
  let lo = tedge
  let hi = tedge + 1.5u
  meas tran tsample when v(xdut.sample)=$&half fall=1 from=$&lo to=$&hi
  let tread = tsample + 10n
  meas tran held find vd at=$&tread
  let hold[k] = held
  let k = k + 1
end

* THRESHOLD PER CODE
let th = vector(16)
let c = 0
while c < 16
  let low = hold[3*c + 2]
  let high = hold[3*c + 3]
  let th[c] = 45 + 10*low/(low - high)
  let c = c + 1
end

let steps = th[1,15] - th[0,14]
let min_step_pct = vecmin(steps)
let max_step_pct = vecmax(steps)
let span_pct = th[15] - th[0]
print min_step_pct max_step_pct span_pct
let c = 0
while c < 16
  set idx = $&c
  let value = th[c]
  echo code{$idx}_pct = $&value
  let c = c + 1
end
.endc
.end
