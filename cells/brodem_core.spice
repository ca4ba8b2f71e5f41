* The amplifier's cascode drains (drvp, drvn) stay ports apart from the sensed
* outputs (outp, outn). The level above joins them, or a stability testbench puts
* its loop probes between them. The ramp cells have their own power-down pins
* (pd_ramp, pdb_ramp) so that a testbench can hold them off while the amplifier runs.
.subckt brodem_core envd trim0 trim1 trim2 trim3 sump sumn drvp drvn outp outn vref dump dump_b pd pdb pd_ramp pdb_ramp ibp_ramp ibn_ramp ibp_trim ibn_trim ibp_ota ibn_ota vdd vss
xsteer envd ibp_ramp ibn_ramp sump sumn pd_ramp pdb_ramp vdd vss brodem_steer
xtrim trim0 trim1 trim2 trim3 ibp_trim ibn_trim sump sumn pd_ramp pdb_ramp vdd vss brodem_trimdac
xota sump sumn drvp drvn outp outn vref dump dump_b pd pdb ibp_ota ibn_ota ibp_ramp ibn_ramp vdd vss brodem_ota_core
xcap sump sumn outp outn vss brodem_intcap
.ends brodem_core
