# Slicer hysteresis, offset and delay drift

## Where the first cut stands

Slicer with the bias block, the steer and the pulse generator as its load, env from 200 kOhm. Hysteresis and offset come from a slow ramp of env (0.44 to 0.56 V and back, 0.3 mV/us), delays from 1 us edges at a 4 us period.

| Figure | Aim | tt | ss_cold | ff_hot | ss, 1.35 V, 0 C | ff, 1.1 V, 70 C |
|---|---|---|---|---|---|---|
| hysteresis, total (mV) | 30 to 50 | 1.8 | 5.5 | 0.6 | | |
| fall delay (ns) | | 183 | 206 | 173 | 194 | 170 |
| rise delay (ns) | | 201 | 238 | 169 | 208 | 175 |
| fall minus rise (ns) | | -17.9 | -32.4 | 4.2 | -13.2 | -5.1 |
| drift from tt (ns) | under 20 | | 14.5 | 22.1 | 4.7 | 12.8 |

Offset over 8 mismatch seeds at tt was 12.4, -23.3, -3.4, 30.0, 17.6, -8.7, 21.6 and -26.6 mV, a sigma of about 20 mV against an aim of 4 mV. The cross-coupled loads are only 1.1 times the diodes and both are W 0.42, L 0.5, so the latch hardly flips and the output copies (also W 0.42, L 0.5) set the trip point.

## Attempts

| Attempt | Change | Hysteresis at tt | Offset over seeds | Delays at tt |
|---|---|---|---|---|
| 1 | cross-coupled load doubled (two repeated units, k = 2) | 56.7 mV, 3.5 to 76 mV over 8 seeds | sigma about 16 mV | fall 247 ns, rise 270 ns |
| 2 | k = 2, pair W 4, L 1, loads and copies W 1, L 1 | 54.6 mV, 39 to 61 mV over 6 seeds | 2.7, -2.0, -2.7, 15.5, 5.6, -7.7 mV | fall 385 ns, rise 432 ns |

Neither was adopted. Load devices large enough for 4 mV charge the latch nodes from 30 nA much more slowly, and the delays grow by 200 ns with their drift. The slicer needs a redesign of its load and output stage (or more tail current) before the hysteresis, offset and drift aims can all be met.

## Power-down release

The existing clamp (xgainoff) holds gain, and so envd, low throughout pd. The slicer's feed line is never cut, so only the tail switch settles after release. A whole-macro transient in the fast range (supply ramp, pd asserted with env high, env falling inside pd, pd released 3 us into a 6 us low, and a second pd pulse inside a 2 us low) kept envd at 0 V throughout both pd windows and fired no sample or valid pulse between each release and env's next falling edge at tt, ss_cold and ff_hot. The next falling edge fired its strobe at tt and ff_hot. At ss_cold that strobe came after the second pd pulse began, 0.52 us after the edge, and pd cancelled it, as the ports table allows.
