# Trim procedure: the first symbol's slopes

The trim procedure's first transient stepped through all sixteen codes, one 50% symbol each, so
code 0 was measured in the first symbol after the start. That symbol has not settled: at tt,
sample 1, code 0 was predicted at 47.4% in the slow range and 34.4% in the fast range, against
38.7% and 34.9% when the same code is measured one symbol later. Codes 1 and 2 lay 1.2% apart
and code 0 sat 8.7% above code 1, which no trim array can do. Code 0 was never the chosen code,
so no trimmed threshold moved, but its prediction was wrong.

Fix: the transient now opens with a 50% symbol that is not measured. It then measures code 0 and
each bit alone (codes 1, 2, 4 and 8) and a last symbol at code 8 for the dead time, seven symbols
in place of eighteen. The trim currents add at the integrator's virtual grounds, so every other
code's slope is code 0's plus the steps of its bits. On the same sample (tt, both ranges) the
sixteen predictions agreed with the old eighteen-symbol transient within 0.02% of duty for codes
1 to 15. The tests add a bit drawn at 1.5 times its weight, which the prediction must follow.
