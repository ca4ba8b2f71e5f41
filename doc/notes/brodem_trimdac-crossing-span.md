# Trim DAC: span short at the ss crossings

## What failed
The trim bench at the two ss crossings (ss transistors, 1.35 V, 0 C, MIM and poly resistors high or low) gave a span under the 16% of the trim_span row in both ranges. The steps stay monotonic, so trim_min_step and trim_max_step hold there.

| Crossing | Range | min_step_pct | max_step_pct | span_pct | code 0 / 8 / 15 (%) |
|---|---|---|---|---|---|
| ss, 1.35 V, 0 C, res/cap high | slow | 1.028 | 1.048 | 15.57 | 39.01 / 47.31 / 54.59 |
| ss, 1.35 V, 0 C, res/cap high | fast | 0.944 | 0.991 | 14.55 | 35.88 / 43.63 / 50.43 |
| ss, 1.35 V, 0 C, res/cap low | slow | 1.049 | 1.081 | 15.87 | 39.82 / 48.30 / 55.69 |
| ss, 1.35 V, 0 C, res/cap low | fast | 0.956 | 1.051 | 15.04 | 37.05 / 45.07 / 52.08 |

The ff crossings move the other way: a span of 19.7% to 21.6% and a largest step of 1.454% (ff, 1.1 V, 70 C, res/cap low, slow range), close to the 1.5% of trim_max_step.

In the fast range at ss with res/cap high, code 15 only reaches 50.43%, so the reach upward from code 8 is 6.8%, against about 8.1% at tt (seven steps of 1.16%). A sample whose code 8 threshold sits below about 40.2% there cannot be trimmed to 47%. The same loss of reach is likely behind ss_cold, fast range, sample 8, which stopped at code 15 and 46.0% in the CI run of the threshold bench. Steps of the tt size would have given it about 1.3% more.

## Cause
The trim bench's held values step evenly with code at every crossing, with no code standing out, so no switch drops out. The steps are simply smaller at ss and larger at ff. An operating point of the bias block, steer and trim DAC, with the summing nodes held at 0.5 V, gives the ratio of the trim unit to the ramp current directly:

| Corner | I_r slow (nA) | u / I_r slow | u / I_r fast |
|---|---|---|---|
| tt | 43.06 | 1.321% | 1.325% |
| ss_cold | 39.07 | 1.138% | 1.137% |
| ss, 1.35 V, 0 C | 42.49 | 1.131% | 1.136% |
| ff_hot | 50.84 | 1.544% | 1.507% |
| ff, 1.1 V, 70 C | 46.81 | 1.539% | 1.512% |

The ratio follows the process corner and hardly the supply or temperature, so the span will be as short at ss_cold, where no trim bench runs. In the same operating points the source units keep at least 0.4 V from source to drain, so they stay saturated. The ramp mirrors are 1:1 copies of their diodes, but each local diode of the trim DAC is one instance of W 34.2 and nf 76, while each unit is a separate instance of W 0.45 and nf 1. The two forms do not take the same process shift from the models. A pair of these devices alone, with the unit's drain held at the diode's voltage, gives the unit current as a share of 1/76 of the diode's current:

| Corner | pfet_01v8 | nfet_01v8 |
|---|---|---|
| tt | 1.003 | 1.001 |
| ss | 0.920 | 0.788 |
| ff | 1.096 | 1.216 |

Their mean, 0.854 at ss and 1.156 at ff, accounts for the whole change of u / I_r from tt. The 76 fingers were chosen at tt, where the two forms agree.

## Proposed mend
- Build each local diode from repeated instances of the unit device (W 0.45, L 4, nf 1), so that diode and units are the same device in every corner. Repeat the instance rather than using m, as for the units.
- The 152 extra instances add CPU time to every whole-macro run, which should be measured on the function bench.
- After the mend, rerun the trim bench at tt, at both ss crossings and at ff, 1.1 V, 70 C, res/cap low, where the largest step must stay under 1.5%.

## Fix
The drawn core already draws each diode as 76 separate unit devices, and the extracted netlist
carries them so. The schematic now has 76 repeated unit instances in each diode as well, and LVS
still matches. With the extracted core, the trim bench at ss, 1.35 V, 0 C gave a slow-range span
of 17.40% (res/cap high) and 17.70% (res/cap low), against 15.57% and 15.87% before.
