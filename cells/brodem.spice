.subckt brodem vdd vss env vref iref range trim3 trim2 trim1 trim0 pd data valid

* BIAS
xbias iref range pd pdb ibp_ota ibn_ota ibp_ramp ibn_ramp ibp_trim ibn_trim ibp_sl ibp_cmp ibp_pg ibn_pg vdd vss brodem_bias

* SLICER
xslicer env vref envd ibp_sl pd pdb vdd vss brodem_slicer

* INTEGRATOR
xcore envdel trim0 trim1 trim2 trim3 sump sumn outp outn outp outn vref dump dump_b pd pdb pd pdb ibp_ramp ibn_ramp ibp_trim ibn_trim ibp_ota ibn_ota vdd vss brodem_core

* TIMING AND DECISION
xpulse envd pd pdb hold_b ibp_pg ibn_pg sample sample_b dump dump_b capture capture_b valid resolve vdd vss brodem_pulsegen
xdecide outp outn sample sample_b capture capture_b resolve pd pdb ibp_cmp data vdd vss brodem_decide

* STEERING DELAY
* Placed last so that every block above keeps its mismatch draw.
xenvdelay envd range ibp_pg ibn_pg envdel vdd vss brodem_envdelay

* CARRIER TIMER
* Placed last for the same reason.
xcarrier envd pd range iref hold_b vdd vss brodem_carrier

.ends brodem
