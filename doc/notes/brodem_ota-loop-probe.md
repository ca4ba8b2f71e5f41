# brodem_ota: loop probe and operating point for the stability testbench

## What failed
The first stability deck had no DC path around the integrator. Its operating point settled with both outputs near 30 mV and the summing nodes at 1.14 V, and every loop figure came from that dead state. A stiffer servo (gain 1e6) then found an operating point with negative node voltages at peak swing.

## Cause
C_f passes no DC, so the differential output is set only by leakage. The ramp and trim blocks, powered down, still leak about 2 nA into each summing node at tt, which moved the summing nodes by volts through a 1 GOhm bias resistor.

## Fix
- Slow servos (gain 1000, pole at 1 mHz) set the summing nodes through 100 MOhm, one for outp - outn and one for the summing-node common mode. A .nodeset at vref starts both operating points. Their loop gain is negligible above 100 Hz, far below the crossovers (70 kHz and up).
- The amplifier now sits in brodem_ota_core, whose cascode drains and output nets are separate ports. brodem_ota joins them, so the macro is unchanged, and the testbench puts its Tian probes between them. The common-mode feedback senses the output nets, so both the differential and the common-mode loop pass through the probes.
- The Tian combination T = (T_v T_i - 1)/(T_v + T_i + 2) was checked against a loop broken at an ideal controlled source, and agreed to every printed digit from 1 kHz to 1 GHz.
