# Threshold sweep

Made by benches/sweep.py (run by `make sweep`), simulated on commit 4b3b2b1: `signoff sim signoff/brodem.toml model`
at tt, ss_cold, ff_hot in both ranges, nominal die, with transistor searches at codes 0, 8, 15.

| corner | range | signoff sim exit | code 0 model / transistors (%) | code 8 | code 15 |
|---|---|---|---|---|---|
| tt | 0 | not rerun, collected again | 40.27 / 40.12/39.82 | 49.96 / 49.81/49.51 | 58.46 / 58.01/58.01 |
| tt | 1 | not rerun, collected again | 34.33 / 34.18/34.18 | 44.65 / 44.50/44.50 | 53.80 / 53.05/53.05 |
| ss_cold | 0 | not rerun, collected again | 39.60 / 39.45/39.15 | 49.38 / 49.23/48.93 | 58.09 / 57.94/57.64 |
| ss_cold | 1 | not rerun, collected again | 32.83 / 32.68/32.68 | 42.66 / 42.51/42.51 | 51.23 / 51.08/51.08 |
| ff_hot | 0 | not rerun, collected again | 40.95 / 40.50/40.50 | 50.73 / 50.58/50.28 | 59.29 / 59.44/59.44 |
| ff_hot | 1 | not rerun, collected again | 35.83 / 35.08/35.08 | 46.45 / 46.30/46.30 | 55.71 / 55.86/55.86 |

Transistor figures are given after a 40% and after a 60% symbol.

Terms of the model's threshold at code 8, in % duty:

| corner | range | half | ramp_ratio | dead_time | lag | slicer | comparator | cmfb | residue | settling | sum |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 50.00 | -0.00 | -0.62 | -3.59 | 0.15 | 0.05 | 0.00 | -0.10 | 4.08 | 49.96 |
| tt | 1 | 50.00 | 0.10 | -2.48 | -4.01 | 0.45 | 0.05 | -0.00 | -0.06 | 0.60 | 44.65 |
| ss_cold | 0 | 50.00 | 0.29 | -0.89 | -3.67 | 0.25 | 0.25 | 0.08 | -0.04 | 3.12 | 49.38 |
| ss_cold | 1 | 50.00 | 0.19 | -3.52 | -4.37 | 0.82 | -0.13 | -0.01 | 0.26 | -0.59 | 42.66 |
| ff_hot | 0 | 50.00 | -0.01 | -0.39 | -3.49 | -0.03 | 0.04 | -0.00 | -0.21 | 4.83 | 50.73 |
| ff_hot | 1 | 50.00 | -0.05 | -1.56 | -3.97 | -0.10 | 0.02 | -0.00 | -0.20 | 2.31 | 46.45 |
