# Trim DAC: span short in the fast range

With the dump residue closed, the trim bench at tt gave steps of 1.07 to 1.13% (slow) and 1.03 to
1.07% (fast), and a span of 16.7% (slow) and 15.8% (fast) against 16%. The DAC alone gives
u/I_r = 1.20% as planned, but every step of the threshold is scaled by 1 - t_eff/T, and the dead
time of the fast range (about 300 ns at tt, 520 ns at ss_cold) takes 8 to 13% off each step.

Fix: the feed diodes of the trim DAC have 76 fingers of the unit width instead of 84, so each unit
is 1/76 of the feed and u/I_r = 1.32%. The trim bench at tt then gave steps of 1.19 to 1.24%
(slow) and 1.14 to 1.18% (fast), and spans of 18.5% and 17.4%. The largest step, in the slow range
where the dead time is smallest, stays under 1.5%, and the upward reach from code 8 grows at
ss_cold, where the untrimmed threshold sits lowest.
