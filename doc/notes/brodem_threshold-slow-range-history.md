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

## Cause

It was not the slow range's memory of the previous symbol. The round switched from the trimmed
code to code 8 before the trimmed code's last trial was sampled, and the bits' switching kicked
that held value by up to 8 mV; it showed only where the trimmed code lay below 8. The note
"Threshold bench: the trim code's switch kicked a held value that was read" has the traces, the
fix and the rerun, in which all eight slow-range samples at tt gave a threshold without the search.
With the fix, ff_hot slow-range sample 5 confirmed in two rounds (50.36%), in `signoff sim` on
af8e966 and in the CI run on 764f5e8, where all 48 runs gave a value.
