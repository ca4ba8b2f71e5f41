# Pulse generator: capture slot and resolve

The comparator needs about the same time at every corner (115 ns to 165 ns for a 1 mV input), while the nfet-read stages run about 1.8 times faster at ff_hot than at ss_cold. The capture start is therefore a stage turned over: its ramp is held at vdd, discharged by an nfet source from ibn_pg and read by a pfet. With the first sizing (20 nA into a 1.4 x 1.4 MIM) the slot after sample was 384 ns at tt, because the pfet needs about 0.8 V of gate drive at ss_cold before it charges its output. A 40 nA source at L = 2 into a 1.4 x 1.4 MIM gives the slot below. Wider sources at L = 4 did not shorten it, because their drain junction loads the ramp.

Valid now starts as capture ends, and a new output, resolve, runs from the fall of sample to the end of valid. The decision path uses it to reset the comparator and equalize the holds only once the latch has closed.

Times in ns from the falling edge of envd, pulse generator alone with ideal 20 nA feeds:

| Corner | sample | dump | capture | valid | slot after sample |
|---|---|---|---|---|---|
| tt | 33 to 198 | 230 to 398 | 379 to 429 | 425 to 550 | 181 |
| ss_cold | 45 to 269 | 319 to 539 | 473 to 535 | 524 to 678 | 204 |
| ff_hot | 24 to 144 | 160 to 277 | 292 to 333 | 331 to 432 | 148 |
| ss, 1.35 V, 0 C | 39 to 246 | 297 to 507 | 451 to 499 | 496 to 641 | 205 |
| ff, 1.1 V, 70 C | 26 to 158 | 175 to 309 | 309 to 356 | 353 to 464 | 151 |

In the whole macro (fast range, 60% and 40% symbols) envd falls 207 ns after the crossing of env at ss_cold and 173 ns at ff_hot, so valid rises 731 ns to 753 ns after the crossing at ss_cold, 468 ns to 487 ns at ff_hot, 664 ns to 683 ns at ss, 1.35 V, 0 C and 497 ns to 512 ns at ff, 1.1 V, 70 C. The dump is 222 ns wide at ss_cold and 106 ns to 110 ns at ff_hot in the same runs. The dump end stage first had a 1 x 1 um capacitor, which gave only 88 ns to 92 ns at ff_hot.
