# Pulse generator: logic leakage at ff_hot

With L=0.15 logic, the idle supply current at ff_hot was about 55 nA, of which 20 nA is the feed diode. A single L=0.15 pfet of W=0.42 leaks about 1 nA there, against 3 pA at L=0.3.

All logic, switches and detector precharge devices now use L=0.3. The idle current at ff_hot fell to about 45 nA. The output buffers and the ramp detector nfet keep L=0.15. The remaining 25 nA has not been broken down by device.

Run: scratch deck `main_ff_hot.cir` against `mainB_ff_hot.cir`, corner ff_hot, with the single-device check `leak.cir`.
