* run at tt, 1.2 V, 27 C
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.option seed=1 
.temp 27
.param vdd=1.2
.param range=0
.include cells.spice
.subckt brodem vdd vss env vref iref range trim3 trim2 trim1 trim0 pd data valid
xbias iref range pd pdb ibp_ota ibn_ota ibp_ramp ibn_ramp ibp_trim ibn_trim ibp_sl ibp_cmp ibp_pg ibn_pg vdd vss brodem_bias
xslicer env vref envd ibp_sl pd pdb vdd vss brodem_slicer
xsteer envd ibp_ramp ibn_ramp sump sumn pd pdb vdd vss brodem_steer
xtrim trim0 trim1 trim2 trim3 ibp_trim ibn_trim sump sumn pd pdb vdd vss brodem_trimdac
xota sump sumn outp outn vref dump dump_b pd pdb ibp_ota ibn_ota vdd vss brodem_ota
xcap sump sumn outp outn brodem_intcap
xpulse envd pd pdb ibp_pg ibn_pg sample sample_b dump dump_b capture capture_b valid vdd vss brodem_pulsegen
xdecide outp outn sample sample_b capture capture_b pd pdb ibp_cmp data vdd vss brodem_decide
.ends brodem
vdd vdd 0 {vdd}
vmeas vdd vddmacro 0
vrefsrc vrefs 0 0.5
rref vrefs vref 50k
cref vref 0 1p
irefsrc refd 0 20n
xrefd refd refd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefo iref refd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
renv envs env 200k
rrange ranges range 10k
rtrim0 trims0 trim0 10k
rtrim1 trims1 trim1 10k
rtrim2 trims2 trim2 10k
rtrim3 trims3 trim3 10k
rpd pds pd 10k
xdut vddmacro 0 env vref iref range trim3 trim2 trim1 trim0 pd data valid brodem
xldp datab data vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xldn datab data 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlvp validb valid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlvn validb valid 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
venv envs 0 pwl(0 0.8 {3.5e-06+0*(16u-12u*range)} 0.8 {4.5e-06+0*(16u-12u*range)} 0.2 {3.5e-06+0.5*(16u-12u*range)} 0.2 {4.5e-06+0.5*(16u-12u*range)} 0.8 {3.5e-06+1*(16u-12u*range)} 0.8 {4.5e-06+1*(16u-12u*range)} 0.2 {3.5e-06+1.5*(16u-12u*range)} 0.2 {4.5e-06+1.5*(16u-12u*range)} 0.8 {3.5e-06+2*(16u-12u*range)} 0.8 {4.5e-06+2*(16u-12u*range)} 0.2 {3.5e-06+2.4*(16u-12u*range)} 0.2 {4.5e-06+2.4*(16u-12u*range)} 0.8 {3.5e-06+3*(16u-12u*range)} 0.8 {4.5e-06+3*(16u-12u*range)} 0.2 {3.5e-06+3.6*(16u-12u*range)} 0.2 {4.5e-06+3.6*(16u-12u*range)} 0.8 {3.5e-06+4*(16u-12u*range)} 0.8 {4.5e-06+4*(16u-12u*range)} 0.2 {3.5e-06+4.4*(16u-12u*range)} 0.2 {4.5e-06+4.4*(16u-12u*range)} 0.8 {3.5e-06+5*(16u-12u*range)} 0.8 {4.5e-06+5*(16u-12u*range)} 0.2 {3.5e-06+5.6*(16u-12u*range)} 0.2 {4.5e-06+5.6*(16u-12u*range)} 0.8 {3.5e-06+6*(16u-12u*range)} 0.8 {4.5e-06+6*(16u-12u*range)} 0.2 {3.5e-06+6.4*(16u-12u*range)} 0.2 {4.5e-06+6.4*(16u-12u*range)} 0.8 {3.5e-06+7*(16u-12u*range)} 0.8 {4.5e-06+7*(16u-12u*range)} 0.2 {3.5e-06+7.4*(16u-12u*range)} 0.2 {4.5e-06+7.4*(16u-12u*range)} 0.8 {3.5e-06+8*(16u-12u*range)} 0.8 {4.5e-06+8*(16u-12u*range)} 0.2 {3.5e-06+8.6*(16u-12u*range)} 0.2 {4.5e-06+8.6*(16u-12u*range)} 0.8 {3.5e-06+9*(16u-12u*range)} 0.8 {4.5e-06+9*(16u-12u*range)} 0.2 {3.5e-06+9.6*(16u-12u*range)} 0.2 {4.5e-06+9.6*(16u-12u*range)} 0.8 {3.5e-06+10*(16u-12u*range)} 0.8 {4.5e-06+10*(16u-12u*range)} 0.2 {3.5e-06+10.4*(16u-12u*range)} 0.2 {4.5e-06+10.4*(16u-12u*range)} 0.8 {3.5e-06+11*(16u-12u*range)} 0.8 {4.5e-06+11*(16u-12u*range)} 0.2 {3.5e-06+11.4*(16u-12u*range)} 0.2 {4.5e-06+11.4*(16u-12u*range)} 0.8 {3.5e-06+12*(16u-12u*range)} 0.8 {4.5e-06+12*(16u-12u*range)} 0.2 {3.5e-06+12.4*(16u-12u*range)} 0.2 {4.5e-06+12.4*(16u-12u*range)} 0.8 {3.5e-06+13*(16u-12u*range)} 0.8 {4.5e-06+13*(16u-12u*range)} 0.2 {3.5e-06+13.6*(16u-12u*range)} 0.2 {4.5e-06+13.6*(16u-12u*range)} 0.8 {3.5e-06+14*(16u-12u*range)} 0.8 {4.5e-06+14*(16u-12u*range)} 0.2 {3.5e-06+14.6*(16u-12u*range)} 0.2 {4.5e-06+14.6*(16u-12u*range)} 0.8 {3.5e-06+15*(16u-12u*range)} 0.8 {4.5e-06+15*(16u-12u*range)} 0.2 {3.5e-06+15.6*(16u-12u*range)} 0.2 {4.5e-06+15.6*(16u-12u*range)} 0.8 {3.5e-06+16*(16u-12u*range)} 0.8 {4.5e-06+16*(16u-12u*range)} 0.2 {3.5e-06+16.4*(16u-12u*range)} 0.2 {4.5e-06+16.4*(16u-12u*range)} 0.8 {3.5e-06+17*(16u-12u*range)} 0.8 {4.5e-06+17*(16u-12u*range)} 0.2 {3.5e-06+17.6*(16u-12u*range)} 0.2 {4.5e-06+17.6*(16u-12u*range)} 0.8 {3.5e-06+18*(16u-12u*range)} 0.8 {4.5e-06+18*(16u-12u*range)} 0.2)
vrange ranges 0 {range*vdd}
vpd pds 0 0
vtrim3 trims3 0 {vdd}
vtrim2 trims2 0 0
vtrim1 trims1 0 0
vtrim0 trims0 0 0
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 20n {5.5e-06+18*(16u-12u*range)} 0 50n
wrdata wave.txt v(env) v(xdut.outp) v(xdut.outn) v(xdut.sample) v(xdut.xdecide.holdp) v(xdut.xdecide.holdn) v(data) v(valid) i(vmeas)
.endc
.param vdd=1.2
.param range=0
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
