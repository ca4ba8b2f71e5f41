# brodem_decide: comparator reset switch off at ss_cold

## What failed
At ss_cold the comparator repeated the previous decision (deck tb_Bss_cold_ss_0.cir, ss_cold). During sample the two comparator nodes stayed 24 mV apart instead of being shorted.

## Cause
The nodes reset to about 0.53 V, so a 1.1 V gate gives the nfet switch only 0.58 V of drive. An nfet_01v8_lvt at L = 0.15 has a threshold of 0.78 V there (reverse short-channel effect plus body effect), and its conductance was 0.16 uS against 0.67 uS of load transconductance, so the latch won.

## Fix
The reset is a transmission gate made of an nfet_01v8_lvt at L = 0.5 (1.9 uS per um at this bias) and a pfet_01v8_lvt at L = 0.35. The sampling nfets were moved to L = 0.5 for the same reason.
