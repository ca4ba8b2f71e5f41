# Pulse generator: crowbar in the ramp detector

The first cut detected each slow ramp with a static inverter of standard-threshold devices. At ff_hot (1.35 V, 70 C) the two thresholds no longer add up to the supply, so both devices conducted while the ramp crossed the trip point. The block drew about 1.2 pC per firing and 360 nA average in the fast range, against about 160 fC at tt. The pfet fight also moved the trip point, so the delays at ff_hot were longer than at tt.

We now precharge the detector output through a pfet gated by the stage input complement, and only the nfet looks at the ramp. No current flows through the detector while the ramp rises. The delays now scale by about 1.35 to 1.5 from ff_hot to ss_cold, which the stage sizes allow for.

Run: scratch deck `main_ff_hot.cir`, corner ff_hot.
