* brodem trim: threshold of every code from a 50% trial, with the duty slope from codes 0 and 15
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
* Every code plays a 45% symbol, whose held value is not read, then a 50%
* trial. Codes 0 and 15 add a 45% and a 55% trial, each after a 45% symbol of
* their own code, for the duty slope and the bow. Four 50% symbols let the
* integrator recover from start-up and give code 0 the same history as every
* later code.
.param period={16u-12u*range} first=4u
.func fall(k) {first+k*period}
.func rise(k, duty) {first+(k+1-duty)*period}
venv envs 0 pwl(0 0.8
* START-UP
+ {fall(0)-0.5u} 0.8 {fall(0)+0.5u} 0.2 {rise(0,0.50)-0.5u} 0.2 {rise(0,0.50)+0.5u} 0.8
+ {fall(1)-0.5u} 0.8 {fall(1)+0.5u} 0.2 {rise(1,0.50)-0.5u} 0.2 {rise(1,0.50)+0.5u} 0.8
+ {fall(2)-0.5u} 0.8 {fall(2)+0.5u} 0.2 {rise(2,0.50)-0.5u} 0.2 {rise(2,0.50)+0.5u} 0.8
+ {fall(3)-0.5u} 0.8 {fall(3)+0.5u} 0.2 {rise(3,0.50)-0.5u} 0.2 {rise(3,0.50)+0.5u} 0.8
* CODE 0
+ {fall(4)-0.5u} 0.8 {fall(4)+0.5u} 0.2 {rise(4,0.45)-0.5u} 0.2 {rise(4,0.45)+0.5u} 0.8
+ {fall(5)-0.5u} 0.8 {fall(5)+0.5u} 0.2 {rise(5,0.45)-0.5u} 0.2 {rise(5,0.45)+0.5u} 0.8
+ {fall(6)-0.5u} 0.8 {fall(6)+0.5u} 0.2 {rise(6,0.55)-0.5u} 0.2 {rise(6,0.55)+0.5u} 0.8
+ {fall(7)-0.5u} 0.8 {fall(7)+0.5u} 0.2 {rise(7,0.45)-0.5u} 0.2 {rise(7,0.45)+0.5u} 0.8
+ {fall(8)-0.5u} 0.8 {fall(8)+0.5u} 0.2 {rise(8,0.50)-0.5u} 0.2 {rise(8,0.50)+0.5u} 0.8
* CODES 1 TO 14
+ {fall(9)-0.5u} 0.8 {fall(9)+0.5u} 0.2 {rise(9,0.45)-0.5u} 0.2 {rise(9,0.45)+0.5u} 0.8
+ {fall(10)-0.5u} 0.8 {fall(10)+0.5u} 0.2 {rise(10,0.50)-0.5u} 0.2 {rise(10,0.50)+0.5u} 0.8
+ {fall(11)-0.5u} 0.8 {fall(11)+0.5u} 0.2 {rise(11,0.45)-0.5u} 0.2 {rise(11,0.45)+0.5u} 0.8
+ {fall(12)-0.5u} 0.8 {fall(12)+0.5u} 0.2 {rise(12,0.50)-0.5u} 0.2 {rise(12,0.50)+0.5u} 0.8
+ {fall(13)-0.5u} 0.8 {fall(13)+0.5u} 0.2 {rise(13,0.45)-0.5u} 0.2 {rise(13,0.45)+0.5u} 0.8
+ {fall(14)-0.5u} 0.8 {fall(14)+0.5u} 0.2 {rise(14,0.50)-0.5u} 0.2 {rise(14,0.50)+0.5u} 0.8
+ {fall(15)-0.5u} 0.8 {fall(15)+0.5u} 0.2 {rise(15,0.45)-0.5u} 0.2 {rise(15,0.45)+0.5u} 0.8
+ {fall(16)-0.5u} 0.8 {fall(16)+0.5u} 0.2 {rise(16,0.50)-0.5u} 0.2 {rise(16,0.50)+0.5u} 0.8
+ {fall(17)-0.5u} 0.8 {fall(17)+0.5u} 0.2 {rise(17,0.45)-0.5u} 0.2 {rise(17,0.45)+0.5u} 0.8
+ {fall(18)-0.5u} 0.8 {fall(18)+0.5u} 0.2 {rise(18,0.50)-0.5u} 0.2 {rise(18,0.50)+0.5u} 0.8
+ {fall(19)-0.5u} 0.8 {fall(19)+0.5u} 0.2 {rise(19,0.45)-0.5u} 0.2 {rise(19,0.45)+0.5u} 0.8
+ {fall(20)-0.5u} 0.8 {fall(20)+0.5u} 0.2 {rise(20,0.50)-0.5u} 0.2 {rise(20,0.50)+0.5u} 0.8
+ {fall(21)-0.5u} 0.8 {fall(21)+0.5u} 0.2 {rise(21,0.45)-0.5u} 0.2 {rise(21,0.45)+0.5u} 0.8
+ {fall(22)-0.5u} 0.8 {fall(22)+0.5u} 0.2 {rise(22,0.50)-0.5u} 0.2 {rise(22,0.50)+0.5u} 0.8
+ {fall(23)-0.5u} 0.8 {fall(23)+0.5u} 0.2 {rise(23,0.45)-0.5u} 0.2 {rise(23,0.45)+0.5u} 0.8
+ {fall(24)-0.5u} 0.8 {fall(24)+0.5u} 0.2 {rise(24,0.50)-0.5u} 0.2 {rise(24,0.50)+0.5u} 0.8
+ {fall(25)-0.5u} 0.8 {fall(25)+0.5u} 0.2 {rise(25,0.45)-0.5u} 0.2 {rise(25,0.45)+0.5u} 0.8
+ {fall(26)-0.5u} 0.8 {fall(26)+0.5u} 0.2 {rise(26,0.50)-0.5u} 0.2 {rise(26,0.50)+0.5u} 0.8
+ {fall(27)-0.5u} 0.8 {fall(27)+0.5u} 0.2 {rise(27,0.45)-0.5u} 0.2 {rise(27,0.45)+0.5u} 0.8
+ {fall(28)-0.5u} 0.8 {fall(28)+0.5u} 0.2 {rise(28,0.50)-0.5u} 0.2 {rise(28,0.50)+0.5u} 0.8
+ {fall(29)-0.5u} 0.8 {fall(29)+0.5u} 0.2 {rise(29,0.45)-0.5u} 0.2 {rise(29,0.45)+0.5u} 0.8
+ {fall(30)-0.5u} 0.8 {fall(30)+0.5u} 0.2 {rise(30,0.50)-0.5u} 0.2 {rise(30,0.50)+0.5u} 0.8
+ {fall(31)-0.5u} 0.8 {fall(31)+0.5u} 0.2 {rise(31,0.45)-0.5u} 0.2 {rise(31,0.45)+0.5u} 0.8
+ {fall(32)-0.5u} 0.8 {fall(32)+0.5u} 0.2 {rise(32,0.50)-0.5u} 0.2 {rise(32,0.50)+0.5u} 0.8
+ {fall(33)-0.5u} 0.8 {fall(33)+0.5u} 0.2 {rise(33,0.45)-0.5u} 0.2 {rise(33,0.45)+0.5u} 0.8
+ {fall(34)-0.5u} 0.8 {fall(34)+0.5u} 0.2 {rise(34,0.50)-0.5u} 0.2 {rise(34,0.50)+0.5u} 0.8
+ {fall(35)-0.5u} 0.8 {fall(35)+0.5u} 0.2 {rise(35,0.45)-0.5u} 0.2 {rise(35,0.45)+0.5u} 0.8
+ {fall(36)-0.5u} 0.8 {fall(36)+0.5u} 0.2 {rise(36,0.50)-0.5u} 0.2 {rise(36,0.50)+0.5u} 0.8
* CODE 15
+ {fall(37)-0.5u} 0.8 {fall(37)+0.5u} 0.2 {rise(37,0.45)-0.5u} 0.2 {rise(37,0.45)+0.5u} 0.8
+ {fall(38)-0.5u} 0.8 {fall(38)+0.5u} 0.2 {rise(38,0.50)-0.5u} 0.2 {rise(38,0.50)+0.5u} 0.8
+ {fall(39)-0.5u} 0.8 {fall(39)+0.5u} 0.2 {rise(39,0.45)-0.5u} 0.2 {rise(39,0.45)+0.5u} 0.8
+ {fall(40)-0.5u} 0.8 {fall(40)+0.5u} 0.2 {rise(40,0.45)-0.5u} 0.2 {rise(40,0.45)+0.5u} 0.8
+ {fall(41)-0.5u} 0.8 {fall(41)+0.5u} 0.2 {rise(41,0.55)-0.5u} 0.2 {rise(41,0.55)+0.5u} 0.8
+ {fall(42)-0.5u} 0.8 {fall(42)+0.5u} 0.2)
vrange ranges 0 {range*vdd}
vpd pds 0 0

* Code c switches 1 us after the falling edge that opens its first 45% symbol, so
* the kick lands on a held value that is not read and the trim current has a
* symbol to settle before the trial.
.func switch(code) {fall(7+2*code)+1u}
vtrim0 trims0 0 pwl(0 0
+ {switch(1)} 0 {switch(1)+50n} {vdd} {switch(2)} {vdd} {switch(2)+50n} 0
+ {switch(3)} 0 {switch(3)+50n} {vdd} {switch(4)} {vdd} {switch(4)+50n} 0
+ {switch(5)} 0 {switch(5)+50n} {vdd} {switch(6)} {vdd} {switch(6)+50n} 0
+ {switch(7)} 0 {switch(7)+50n} {vdd} {switch(8)} {vdd} {switch(8)+50n} 0
+ {switch(9)} 0 {switch(9)+50n} {vdd} {switch(10)} {vdd} {switch(10)+50n} 0
+ {switch(11)} 0 {switch(11)+50n} {vdd} {switch(12)} {vdd} {switch(12)+50n} 0
+ {switch(13)} 0 {switch(13)+50n} {vdd} {switch(14)} {vdd} {switch(14)+50n} 0
+ {switch(15)} 0 {switch(15)+50n} {vdd})
vtrim1 trims1 0 pwl(0 0
+ {switch(2)} 0 {switch(2)+50n} {vdd} {switch(4)} {vdd} {switch(4)+50n} 0
+ {switch(6)} 0 {switch(6)+50n} {vdd} {switch(8)} {vdd} {switch(8)+50n} 0
+ {switch(10)} 0 {switch(10)+50n} {vdd} {switch(12)} {vdd} {switch(12)+50n} 0
+ {switch(14)} 0 {switch(14)+50n} {vdd})
vtrim2 trims2 0 pwl(0 0
+ {switch(4)} 0 {switch(4)+50n} {vdd} {switch(8)} {vdd} {switch(8)+50n} 0
+ {switch(12)} 0 {switch(12)+50n} {vdd})
vtrim3 trims3 0 pwl(0 0
+ {switch(8)} 0 {switch(8)+50n} {vdd})

.save v(env) v(vdd) v(xdut.sample) v(xdut.xdecide.holdp) v(xdut.xdecide.holdn)
.tran 10n {fall(42)+1u} 0 10n

* HELD VALUES
* hold[k] is taken 10 ns after sample falls at the edge that ends symbol k,
* before the comparator's regeneration kicks the holds.
.control
set wr_vecnames
option numdgt=9
run
let half = 0.5*v(vdd)[0]
let vd = v(xdut.xdecide.holdp) - v(xdut.xdecide.holdn)
let hold = vector(42)
let k = 0
while k < 42
  let edge = k + 2
  meas tran tedge when v(env)=0.5 fall=$&edge
  let lo = tedge
  let hi = tedge + 1.5u
  meas tran tsample when v(xdut.sample)=$&half fall=1 from=$&lo to=$&hi
  let tread = tsample + 10n
  meas tran held find vd at=$&tread
  let hold[k] = held
  let k = k + 1
end

* SLOPE AND BOW AT THE END CODES
* In the fast range a 50% trial sits 0.45 to 0.65 mV (about 0.09% of duty)
* below the line through its code's 45% and 55% trials. Each 50% trial is moved
* onto that line by the bow of codes 0 and 15, interpolated in code like the
* slope, so every threshold keeps the meaning of the 45%/55% interpolation.
let slope0 = (hold[6] - hold[5])/10
let slope15 = (hold[41] - hold[40])/10
let bow0 = hold[8] - (hold[5] + hold[6])/2
let bow15 = hold[38] - (hold[40] + hold[41])/2

* THRESHOLD PER CODE
let th = vector(16)
let c = 0
while c < 16
  let slope = slope0 + (slope15 - slope0)*c/15
  let bow = bow0 + (bow15 - bow0)*c/15
  let th[c] = 50 - (hold[2*c + 8] - bow)/slope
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
