.subckt brodem vdd vss env vref iref range trim3 trim2 trim1 trim0 pd data valid

* BIAS
xbias iref range pd pdb ibp_ota ibn_ota ibp_ramp ibn_ramp ibp_trim ibn_trim ibp_sl ibp_cmp ibp_pg ibn_pg vdd vss brodem_bias

* SLICER
xslicer env vref envd ibp_sl pd pdb vdd vss brodem_slicer

* INTEGRATOR
xsteer envd ibp_ramp ibn_ramp sump sumn pd pdb vdd vss brodem_steer
xtrim trim0 trim1 trim2 trim3 ibp_trim ibn_trim sump sumn pd pdb vdd vss brodem_trimdac
xota sump sumn outp outn vref dump dump_b pd pdb ibp_ota ibn_ota vdd vss brodem_ota
xcap sump sumn outp outn vss brodem_intcap

* TIMING AND DECISION
xpulse envd pd pdb ibp_pg ibn_pg sample sample_b dump dump_b capture capture_b valid resolve vdd vss brodem_pulsegen
xdecide outp outn sample sample_b capture capture_b resolve pd pdb ibp_cmp data vdd vss brodem_decide

.ends brodem
