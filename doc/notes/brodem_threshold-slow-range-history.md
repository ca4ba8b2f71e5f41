# Threshold bench: slow-range runs that the interpolation could not serve

In .ci/run on a clean clone of d1b61e3 (the merged slicer, steering delay and single OTA feed path,
extracted core) three of the 48 threshold runs gave no value, all in the slow range:

| Corner | Sample | What stopped the run |
|---|---|---|
| tt | 1 | the held value fell with duty, -0.020 V per unit duty across the two interpolation trials |
| tt | 6 | the same, -0.195 V per unit duty |
| ff_hot | 5 | the confirmation missed twice and the bracketing search found no closed bracket in 12 rounds |

Eight more runs fell back to the bracketing search and found their threshold there (ff_hot slow
samples 1, 4, 6 and 7, tt slow sample 8, ss_cold fast samples 6 and 7, tt fast sample 7), which
took 20 to 26 minutes each in place of about 7.

## Cause, as far as it is known

The two interpolation trials are 1.2% apart, about 7.7 mV of held value, and the lower one follows
a 40% symbol while the upper follows a 60% symbol. A negative slope across them means that the
60% history lowered the next held value by 8 to 10 mV against the 40% history. On the circuit of
dc9508f the same pair of histories moved the threshold by 0.02% to 0.07% (tt, slow range,
samples 1 and 2, `signoff sim` on bbc68e7), so the slow range's memory of the previous symbol
has grown on these samples with the merged changes. The OTA's new feed path and its start-up aid,
the slicer's rework and the steering delay all changed at once, and every mismatch draw after the
slicer moved with them, so the run does not say which. It was not traced in this session.

## What stands

The row stays pending with the three runs that gave no value. The 45 runs that gave one lay within
48.78% to 51.67% after trim. The next step is a slow-range run at tt, sample 1, that prints the
residue after a 40% and after a 60% symbol (the function bench's residue figures, on that sample)
with each merged change taken back in turn.
