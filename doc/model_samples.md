# Model against transistors on mismatch samples

Made by benches/sweep.py (`make sweep SAMPLES=8 CORNERS="ss_cold"`), simulated on commit 81dfdfd: `signoff sim signoff/brodem.toml model --samples 8 --at range=0,1` at ss_cold, code 8, extracted core; sample 0 is the nominal die. On a sample the model's block decks place the macro's earlier blocks, idle, in its order, so each measured block draws the die it has in the macro.

| corner | range | sample | model (%) | transistors, interpolated (%) | difference (%) | row figure (%) | comparator (mV) | rounds |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 0 | 0 | 49.940 | 50.094 | 0.154 | 0.404 | 1.318 | 2 |
| ss_cold | 0 | 1 | 50.350 | 50.725 | 0.375 | 0.375 | 7.741 | 3 |
| ss_cold | 0 | 2 | 49.503 | 49.913 | 0.410 | 0.660 | 3.813 | 2 |
| ss_cold | 0 | 3 | 48.901 | 48.802 | 0.099 | 0.849 | -9.181 | 3 |
| ss_cold | 0 | 4 | 49.980 | 49.983 | 0.004 | 0.746 | 2.134 | 3 |
| ss_cold | 0 | 5 | 49.903 | 49.245 | 0.659 | 0.909 | -2.193 | 2 |
| ss_cold | 0 | 6 | 53.455 | 53.942 | 0.488 | 0.738 | 13.704 | 3 |
| ss_cold | 0 | 7 | 50.358 | 50.640 | 0.282 | 0.468 | 3.818 | 3 |
| ss_cold | 0 | 8 | 50.850 | 50.596 | 0.254 | 1.004 | 1.967 | 3 |
| ss_cold | 1 | 0 | 50.844 | 50.760 | 0.084 | 0.334 | -0.691 | 2 |
| ss_cold | 1 | 1 | 52.210 | 52.109 | 0.102 | 0.352 | 3.624 | 2 |
| ss_cold | 1 | 2 | 50.812 | 50.977 | 0.165 | 0.415 | 2.523 | 2 |
| ss_cold | 1 | 3 | 47.459 | 47.361 | 0.098 | 0.348 | -10.223 | 2 |
| ss_cold | 1 | 4 | 50.144 | 49.988 | 0.156 | 0.406 | 0.357 | 2 |
| ss_cold | 1 | 5 | 51.574 | 51.112 | 0.462 | 0.712 | -3.917 | 5 |
| ss_cold | 1 | 6 | 57.607 | 57.626 | 0.019 | 0.769 | 12.096 | 3 |
| ss_cold | 1 | 7 | 50.090 | 50.113 | 0.023 | 0.273 | 1.115 | 2 |
| ss_cold | 1 | 8 | 51.499 | 51.111 | 0.388 | 0.638 | -0.386 | 2 |

18 runs read; the largest row figure is 1.004% (ss_cold, range 0, sample 8) against model_agreement's 1%.
