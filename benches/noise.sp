* brodem threshold noise, an estimate from .noise of the integrator (not a periodic noise analysis)
.include cells/brodem_core.spice

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vrefsrc vrefs 0 0.5
rref vrefs vref 50k
cref vref 0 1p
irefsrc refd 0 20n
xrefd refd refd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefo iref refd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CONTROL PINS
rrange ranges range 10k
vrange ranges 0 {range*vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
vtrim3 trim3 0 {vdd}
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vdump dump 0 0
vdumpb dump_b 0 {vdd}
vsample sample 0 {vdd}
vsampleb sample_b 0 0
vcapture capture 0 0
vcaptureb capture_b 0 {vdd}
vresolve resolve 0 0

* RAMP AND TRIM ON, CODE 8
* The steer holds the up ramp, so I_s flows into sump and I_k out of sumn.
venvd envd 0 {vdd}

* INTEGRATOR
xbias iref range pd pdb ibp_ota ibn_ota ibp_ramp ibn_ramp ibp_trim ibn_trim ibp_sl ibp_cmp ibp_pg ibn_pg vdd 0 brodem_bias
xcore envd trim0 trim1 trim2 trim3 sump sumn outp outn outp outn vref dump dump_b pd pdb pd pdb ibp_ramp ibn_ramp ibp_trim ibn_trim ibp_ota ibn_ota vdd 0 brodem_core
xdecide outp outn sample sample_b capture capture_b resolve pd pdb ibp_cmp data vdd 0 brodem_decide

* OPERATING POINT SERVO
* The ramp current has no DC path through C_f. Slow servos feed it through
* 100 GOhm, so that the integrator response holds down to 1 Hz, and keep
* outp - outn at zero and the summing nodes at vref. The servo loop gain is
* under 0.01 at 1 Hz. Bench resistors are noiseless, and the cells contain no
* poly resistor, so every noise source is a transistor.
bdmerror dmerror 0 v = 1e6*(v(outn) - v(outp))
rdmlp dmerror dmlp 1g noisy=0
cdmlp dmlp 0 16
bcmerror cmerror 0 v = 1e6*(v(vref) - 0.5*v(sump) - 0.5*v(sumn))
rcmlp cmerror cmlp 1g noisy=0
ccmlp cmlp 0 16
bservop servop 0 v = v(vref) + v(cmlp) + 0.5*v(dmlp)
bservon servon 0 v = v(vref) + v(cmlp) - 0.5*v(dmlp)
rdcp servop sump 100g noisy=0
rdcn servon sumn 100g noisy=0
.nodeset v(sump)=0.5 v(sumn)=0.5 v(outp)=0.5 v(outn)=0.5
vperiod period 0 {16u - 12u*range}
vnoisein noisein 0 dc 0 ac 1
rnoisein noisein 0 1k noisy=0

* ngspice's KLU solver has no noise analysis, so this deck takes Sparse 1.3 back
.option sparse

.control
set num_threads=1
op
let symbol = v(period)
let ramp_na = 1e9*abs(i(vdd))
set symbol = "$&symbol"

* THRESHOLD NOISE
* With PSD S(f) of outp - outn from .noise, where the integrator turns every
* current noise into S_i/(2 pi f C_f)^2, the value held after one symbol T
* counted from the dump has variance
*   sigma_V^2 = integral of S(f) 4 sin^2(pi f T) df,
* the reset integrator's window. Above f T = 0.5 the weight is replaced by its
* mean of 2. OTA voltage noise is weighted the same, which counts it at both
* the dump and the sample. One percent of duty moves the held value by 6.4 mV,
* so threshold_rms_pct = sigma_V / 6.4 mV.
noise v(outp, outn) vnoisein dec 50 1 100meg
setplot noise1
let phase = frequency*$symbol
let weight = (phase lt 0.5)*4*sin(pi*phase)^2 + (phase ge 0.5)*2
let density = onoise_spectrum^2*weight
let variance = integ(density)
let sigma_mv = 1000*sqrt(variance[length(variance) - 1])
let threshold_rms_pct = sigma_mv/6.4
print sigma_mv threshold_rms_pct
.endc
.end
