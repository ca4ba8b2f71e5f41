* brodem integrator OTA: differential and common-mode loop gain by Tian probes, at rest and at peak swing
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

* The ramp and trim sources are powered down so that no net current flows into
* the summing nodes at the operating point. Their switches stay on the nodes as load.
vloadpd loadpd 0 {vdd}
vloadpdb loadpdb 0 0
venvd envd 0 {vdd}

* INTEGRATOR
xbias iref range pd pdb ibp_ota ibn_ota ibp_ramp ibn_ramp ibp_trim ibn_trim ibp_sl ibp_cmp ibp_pg ibn_pg vdd 0 brodem_bias
xcore envd trim0 trim1 trim2 trim3 sump sumn drvp drvn outp outn vref dump dump_b pd pdb loadpd loadpdb ibp_ramp ibn_ramp ibp_trim ibn_trim ibp_ota ibn_ota vdd 0 brodem_core
xdecide outp outn sample sample_b capture capture_b resolve pd pdb ibp_cmp data vdd 0 brodem_decide

* LOOP PROBES
* Voltage injection in series, current injection into the amplifier side. The
* common mode excites both sides in phase, the differential mode in antiphase.
vprobep outp drvp dc 0 ac 0
vproben outn drvn dc 0 ac 0
iprobep 0 drvp dc 0 ac 0
iproben 0 drvn dc 0 ac 0

* OPERATING POINT SERVO
* The integrator has no DC feedback path. Slow servos set the summing nodes
* through 100 MOhm, so that outp - outn sits at vtarget and the summing-node
* common mode at vref + vsumcm. Their loop gain is under 0.001 above 100 Hz.
vtarget target 0 dc 0
vsumcm sumcm 0 dc 0
bdmerror dmerror 0 v = 1000*(v(target) - v(outp) + v(outn))
rdmlp dmerror dmlp 1g
cdmlp dmlp 0 159n
bcmerror cmerror 0 v = 1000*(v(vref) + v(sumcm) - 0.5*v(sump) - 0.5*v(sumn))
rcmlp cmerror cmlp 1g
ccmlp cmlp 0 159n
bservop servop 0 v = v(vref) + v(sumcm) + v(cmlp) + 0.5*v(dmlp)
bservon servon 0 v = v(vref) + v(sumcm) + v(cmlp) - 0.5*v(dmlp)
rdcp servop sump 100meg
rdcn servon sumn 100meg
.nodeset v(sump)=0.5 v(sumn)=0.5 v(outp)=0.5 v(outn)=0.5 v(dmlp)=0 v(cmlp)=0

.control
set num_threads=1

* OPERATING POINTS
op
let vin = v(sump) - v(sumn)
let cm = 1000*((v(outp) + v(outn))/2 - v(vref))
let cm_error = abs(cm)
set vin_rest = "$&vin"
set out_cm_rest = "$&cm"
set out_cm_error = "$&cm_error"
alter @vtarget[dc] = 0.3
op
let vin = v(sump) - v(sumn)
let cm = 1000*((v(outp) + v(outn))/2 - v(vref))
let out_peak_mv = 1000*(v(outp) - v(outn))/2
set vin_peak = "$&vin"
set out_cm_peak = "$&cm"
set out_peak = "$&out_peak_mv"

* HEADROOM AT PEAK SWING
* Each Vds is the lower of two points, with the summing nodes 40 mV above and
* 40 mV below vref (ramp source and sink mismatch, trim common mode).
dc vsumcm -0.04 0.04 0.08
let vds_tail_mv = vecmin(1000*(v(xcore.xota.tailsrc) - v(xcore.xota.cs)))
let vds_tailsw_mv = vecmin(1000*(v(vdd) - v(xcore.xota.tailsrc)))
let vds_inp_mv = vecmin(1000*(v(xcore.xota.cs) - v(xcore.xota.foldn)))
let vds_inn_mv = vecmin(1000*(v(xcore.xota.cs) - v(xcore.xota.foldp)))
let vds_sinkn_mv = vecmin(1000*v(xcore.xota.sinkn))
let vds_sinkp_mv = vecmin(1000*v(xcore.xota.sinkp))
let vds_casn_mv = vecmin(1000*(v(drvn) - v(xcore.xota.foldn)))
let vds_casp_mv = vecmin(1000*(v(drvp) - v(xcore.xota.foldp)))
let vds_topn_mv = vecmin(1000*(v(vdd) - v(xcore.xota.topn)))
let vds_topp_mv = vecmin(1000*(v(vdd) - v(xcore.xota.topp)))
let vds_castn_mv = vecmin(1000*(v(xcore.xota.topsn) - v(drvn)))
let vds_castp_mv = vecmin(1000*(v(xcore.xota.topsp) - v(drvp)))
let vds_cmtaila_mv = vecmin(1000*v(xcore.xota.cmtaila))
let vds_cmtailb_mv = vecmin(1000*v(xcore.xota.cmtailb))
let vds_cmtailc_mv = vecmin(1000*v(xcore.xota.cmtailc))
let vds_cmtaild_mv = vecmin(1000*v(xcore.xota.cmtaild))
print vds_tail_mv vds_tailsw_mv vds_inp_mv vds_inn_mv vds_sinkn_mv vds_sinkp_mv
print vds_casn_mv vds_casp_mv vds_topn_mv vds_topp_mv vds_castn_mv vds_castp_mv
print vds_cmtaila_mv vds_cmtailb_mv vds_cmtailc_mv vds_cmtaild_mv

* LOOP GAIN
* Four AC pairs, at rest and at peak swing (swing), in common mode and in
* differential mode (side = 1 and -1). The first run of a pair injects voltage
* and the second current.
foreach swing 0 0.3
  alter @vtarget[dc] = $swing
  foreach side 1 -1
    let phase = 90*(1 - $side)
    alter @vproben[acphase] = $&phase
    alter @iproben[acphase] = $&phase
    alter @vprobep[acmag] = 0.5
    alter @vproben[acmag] = 0.5
    alter @iprobep[acmag] = 0
    alter @iproben[acmag] = 0
    ac dec 20 10 100meg
    set voltplot = $curplot
    alter @vprobep[acmag] = 0
    alter @vproben[acmag] = 0
    alter @iprobep[acmag] = 0.5
    alter @iproben[acmag] = 0.5
    ac dec 20 10 100meg
    let vx = {$voltplot}.v(outp) + $side*{$voltplot}.v(outn)
    let vy = {$voltplot}.v(drvp) + $side*{$voltplot}.v(drvn)
    let ix = -i(vprobep) - $side*i(vproben)
    let tv = -vy/vx
    let ti = (1 - ix)/ix
    let loop = (tv*ti - 1)/(tv + ti + 2)
    let loopmag = mag(loop)
    let loopph = 180/pi*cph(loop)
    meas ac ugf when loopmag=1 fall=last
    meas ac ugfphase find loopph at=ugf
    meas ac lowgain find loopmag at=10
    let pm = 180 + ugfphase
    let ugfk = ugf/1000
    let lowdb = 20*log10(lowgain)
    set pm_{$side}_{$swing} = "$&pm"
    set ugf_{$side}_{$swing} = "$&ugfk"
    set low_{$side}_{$swing} = "$&lowdb"
  end
end

* FIGURES
let ota_rest = $pm_-1_0
let ota_peak = $pm_-1_0.3
let cmfb_rest = $pm_1_0
let cmfb_peak = $pm_1_0.3
let ota_pm_deg = (ota_rest + ota_peak - abs(ota_rest - ota_peak))/2
let cmfb_pm_deg = (cmfb_rest + cmfb_peak - abs(cmfb_rest - cmfb_peak))/2
let dc_gain_db = 20*log10(0.3/abs($vin_peak - $vin_rest))
print ota_pm_deg cmfb_pm_deg dc_gain_db
echo ota_pm_rest_deg = $pm_-1_0
echo ota_pm_peak_deg = $pm_-1_0.3
echo cmfb_pm_rest_deg = $pm_1_0
echo cmfb_pm_peak_deg = $pm_1_0.3
echo ota_ugf_rest_khz = $ugf_-1_0
echo ota_ugf_peak_khz = $ugf_-1_0.3
echo cmfb_ugf_rest_khz = $ugf_1_0
echo cmfb_ugf_peak_khz = $ugf_1_0.3
echo ota_loop_10hz_rest_db = $low_-1_0
echo ota_loop_10hz_peak_db = $low_-1_0.3
echo cmfb_loop_10hz_rest_db = $low_1_0
echo cmfb_loop_10hz_peak_db = $low_1_0.3
echo out_peak_mv = $out_peak
echo out_cm_rest_mv = $out_cm_rest
echo output_cm_error_mv = $out_cm_error
echo out_cm_peak_mv = $out_cm_peak
.endc
.end
