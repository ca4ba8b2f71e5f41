# Slicer skew under mismatch

The slicer's fall-minus-rise delay moves the decision threshold directly, so its spread over mismatch samples is a threshold term that trim has to absorb. On the first cut it was the largest mismatch term of the fast range. We reworked the sizes and the hysteresis load to cut it. The spread is now 56 ns rms over the eight samples at tt, down from 75 ns, against an aim of 30 ns, so the aim is still missed.

## What changed

- The input pair went from W 2, L 1 to W 4, L 3 (12 um2). Its gate area hangs only on env and vref, so it costs almost no delay.
- The load diodes, the cross-coupled devices and both output copies went from W 0.42, L 0.5 (0.21 um2) to 1.5 um2 (W 1, L 1.5, the cross-coupled pair W 2).
- The cross-coupled pair returns to vss through its own diode (xcs) instead of directly. With the larger loads and a direct return, the off side collapsed to 0 V and had to be slewed back from there, which put the delays at 330 to 440 ns at tt. With the diode the off side stops near the diode's level, and the delays stay near the first cut's.
- The pfet mirror of the output stage went from W 1, L 1 to W 0.42, L 4. At 60 nA it runs in moderate inversion, which gives less offset for its area than a square device.
- The feed diode and tail are W 2, L 8 and W 5.4, L 8 (2.7 feeds, 54 nA), larger for a steadier tail ratio and trimmed so that the slicer stays within 100 nA.

## Skew on the macro's samples

All skew figures come from a scratch testbench on the whole macro with the extracted core. It drives env from 200 kOhm with 1 us edges, 0.2 to 0.8 V, for four 50% symbols of the fast range and measures envd's 50% crossings against env's 0.5 V crossings on the last symbol. The samples are signoff's eight fixed seeds at tt (`signoff sim` with `--samples 8`). The delays are in ns.

| Die | Fall, before | Rise, before | Skew, before | Fall, after | Rise, after | Skew, after |
|---|---|---|---|---|---|---|
| nominal | 184.2 | 202.2 | -18.0 | 189.8 | 232.7 | -42.9 |
| sample 1 | 197.7 | 143.2 | 54.5 | 202.6 | 150.4 | 52.1 |
| sample 2 | 141.0 | 186.2 | -45.1 | 132.9 | 252.0 | -119.1 |
| sample 3 | 184.9 | 146.8 | 38.2 | 190.9 | 207.4 | -16.5 |
| sample 4 | 183.0 | 170.9 | 12.1 | 232.4 | 189.6 | 42.8 |
| sample 5 | 334.5 | 178.3 | 156.2 | 224.5 | 285.8 | -61.3 |
| sample 6 | 263.6 | 196.9 | 66.7 | 211.7 | 254.1 | -42.4 |
| sample 7 | 258.7 | 169.8 | 88.9 | 246.0 | 264.4 | -18.4 |
| sample 8 | 128.8 | 210.5 | -81.7 | 184.0 | 242.7 | -58.7 |
| sigma of 8 samples | | | 75.2 | | | 56.3 |

Note that xcs adds one device to the slicer, and a draw follows the netlist's instance order, so every block after the slicer (core, pulse generator, decision block) got other draws in the "after" runs. The slicer's own devices got new draws anyway because their sizes changed.

## Corners, delay and current

Nominal die, fast range, same testbench, extracted core:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| skew before (ns) | -18.0 | -32.9 | 4.0 |
| drift from tt before (ns) | | 14.9 | 22.0 |
| skew after (ns) | -42.9 | -61.9 | -39.3 |
| drift from tt after (ns) | | 19.0 | 3.6 |
| fall delay after (ns) | 189.8 | 198.7 | 200.8 |
| macro supply current, before (nA) | 2752.7 | 2511.1 | 3303.3 |
| macro supply current, after (nA) | 2755.7 | 2512.5 | 3315.7 |

The fall delay at ss_cold (198.7 ns) stays inside the 250 ns that the strobe timing allows, and the drift is under 20 ns at both corners, although at ss_cold only by 1 ns. The macro's supply current is the average over the last symbol. At tt it rose by 3 nA, about 0.004 uW on the fast range's 3.308 uW.

The slicer's own current comes from a slicer-alone testbench (schematic, 20 nA feed from an ideal sink, 10 fF on envd, average over one 4 us period). It is 99.5 nA at tt (95.5 nA before), 91.0 nA at ss_cold and 142.1 nA at ff_hot.

## Hysteresis and offset

Both come from the slicer-alone testbench with a ramp of env at 1 mV/us (0.44 to 0.56 V and back), so they include some dynamic error. The offset sigma is over 16 seeds of our own at tt. These are not the macro's draws.

| Figure | Aim | Before | After |
|---|---|---|---|
| hysteresis, tt / ss_cold / ff_hot (mV) | 30 to 50 | 3.4 / 7.3 / 1.8 | 1.8 / 2.2 / 1.9 |
| input-referred offset sigma, tt (mV) | 4 | 19.6 | 12.4 |

Both rows stay unmet. The diode under the cross-coupled pair removes most of the positive feedback, so the hysteresis fell from 3.4 to 1.8 mV.

We split the offset in the slicer-alone testbench by switching off the mismatch of all devices but one group at a time (16 seeds, tt). The pair now gives 2.5 mV (8 ns of skew sigma). The load diodes give 5.8 mV (19 ns), the output copies 5.7 mV (20 ns) and the pfet mirror 6.9 mV (21 ns). The feed, tail and inverters add under 4 ns each. The three equal terms add up to the spread that is left. An nfet's threshold mismatch reaches the input 1.5 to 1.9 times larger than the kit's sigma for the difference of the two devices.

## Attempts

Every attempt below was run on the slicer-alone testbench (schematic, tt, fast-range edges, 16 seeds of our own). Only the adopted sizes were run on the macro.

| Attempt | Change from the first cut | Delays at tt, fall / rise (ns) | Skew sigma (ns) | Offset sigma (mV) | Result |
|---|---|---|---|---|---|
| 1 | pair W 4, L 3, loads and copies W 1, L 1, cross-coupled 1.5 times the diode, direct to vss, lvt mirror W 1, L 2 | 365 / 443 | not run | not run | off side collapses to 0 V, hysteresis 40.7 mV, too slow |
| 2 | as 1 with loads and copies W 0.42, L 0.5 | 225 / 252 | not run | not run | hysteresis 25.9 mV, both delays 36 to 44 ns longer than the first cut's with no gain in matching |
| 3 | pair W 4, L 3, loads and copies W 0.6, L 0.7, cross-coupled 1.1, standard-Vt mirror W 1, L 2 | 254 / 337 | 58.5 | 11.4 | too slow |
| 4 | as 3 with the cross-coupled pair twice the diode and through a diode (xcs) | 167 / 205 | 83.8 | 21.9 | fast, but loads and copies of 0.42 um2 dominate the offset |
| 5 | as 4 with loads and copies at 1.5 um2 and a standard-Vt mirror W 0.5, L 4 | 208 / 274 | 40.9 | 11.3 | skew drift 23.5 ns to ss_cold |
| 6 | as 4 with loads and copies at 2.4 um2 (W 1.2, L 2), lvt mirror W 0.42, L 5, feed W 1, L 4 | 241 / 309 | 35.4 | 10.0 | fall 247 ns at ss_cold, skew drift 25 ns to ss_cold |
| 7 | as 4 with loads and copies at 1.5 um2 and an lvt mirror W 0.42, L 4 (adopted) | 195 / 240 | 41.4 | 12.4 | macro samples above |
| 8 | loads and copies W 0.42, L 3.5 in moderate inversion, standard-Vt mirror, cross-coupled 1.3 direct to vss | 434 / 573 | 41.1 | 5.6 | lowest offset, far too slow |

Larger load and copy devices cut the skew spread but lengthen both delays, and the rise (through the mirror) stretches most at ss_cold, so the drift passes 20 ns before the spread reaches 30 ns. Within 100 nA, the next step would be an output stage with no separate copy branch, so that the load diodes and mirror are the only current-matching devices, or a tail larger than 54 nA, paid for by a copy branch that carries less than the full tail current.
