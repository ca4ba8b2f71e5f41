# First symbol after a continuous carrier

A passive tag sees a continuous carrier before every frame. The strobe at the falling edge that ends it carries no symbol, but the symbol after that strobe is judged like any other. It was decided at a threshold of 43% to 46% duty, against about 49% to 50% for the same symbol one symbol later.

## Cause

No dump comes during a carrier, so the integrator runs into its rails. In a scratch deck (bench fixture, schematic core, tt, fast range, code 7, 10 us supply ramp and 120 us of carrier) the outputs sat at 1.19 V and 0.02 V and the summing nodes at 1.18 V and 0.02 V. The input pair's tail node and one folding node had risen to 1.13 V, against about 0.75 V and 0.17 V in steady running.

At the dump the summing nodes join the outputs, the input pair turns on hard and its tail node falls, pulling the four joined nodes down through the pair's gate capacitance. They fell from 0.40 V to 0.28 V during the 150 ns dump, and the output common mode was 0.21 V (schematic core) and 0.34 V (extracted core) 0.8 us after the edge, against 0.45 V to 0.48 V in steady running. The first symbol then integrates while the common-mode loop recovers, and its up and down ramps are unequal.

With the extracted core, the 46% symbol after the carrier was held at +0.2 mV and decided a one, against -19.0 mV one symbol later. The pattern bench's first-symbol search (below) gave 46.47% at tt and 44.31% at ss_cold in the fast range (`signoff sim` on eb809db, code 8). At ss_cold a held value of -6.7 mV still decided a one, so the holds' common mode had also moved the comparator's level.

The benches did not see it. The pattern and function benches put two unjudged 50% symbols after the carrier, the startup bench judges a 60% symbol there after only 20 us of carrier, and the threshold bench places its trials after slope and history symbols.

## Bench

The pattern bench now also finds the threshold of the first symbol after a settled carrier, at the code that the trim procedure chooses. Each trial is a transient of its own that starts from the operating point with env high, which is the state that a long carrier settles to. The first falling edge comes 4 us later and the trial symbol follows. Two trials 1.2% apart give the interpolated threshold, and their decisions are the edges of its bracket where they fall either side of it; a missing edge takes a trial 0.25% beyond the threshold (brodem/first.py; until aea4469 a trial 0.25% either side confirmed every threshold). The row threshold_first_symbol in signoff/brodem.toml holds the confirmed bracket's far edge to 47% to 53% in both ranges at every corner.

A trial from the operating point and one after a supply ramp and 120 us of carrier agree. In the scratch deck with the first timer below, the 46% first symbol was held at -18.80 mV after the operating point and 4 us of carrier, -18.81 mV after 20 us and -18.19 mV after the ramp and 120 us (schematic core, tt, fast range).

## Fix

A carrier timer (cells/brodem_carrier.spice) holds the integrator dumped once envd has stayed high for about two periods, until envd falls. Its output hold_b takes the place of pdb at the pulse generator's dump gate and carries pd too. On a carrier the integrator therefore rests dumped, with its common mode held at vref by the common-mode loop, and the strobe at the carrier's end starts the first symbol from a dump as in steady running. The integrator, its differential-pair CMFB and its MIM feedback are unchanged, so the drawn core is unchanged.

The timer is a ramp of about 2.5 nA into 55 fF (fast range) or 205 fF (slow range), reset while envd is low, read by an nfet against a static pull-up of 10 nA. Its feed is a leg of its own from the master diode, and it is placed last in the macro so that every other block keeps its mismatch draw.

| Timer | What changed | Timeout, in periods (slow, fast) |
|---|---|---|
| 1 | pulse-generator stage, source W 0.42 L 8 on the ramp line, precharged detector | 0.53 and 0.74 at ff_hot, 2.13 and 2.47 at ss_cold |
| 2 | static pull-up against the detector | 1.18 and 1.65 at ff_hot, 4.68 and 5.40 at ss_cold |
| 3 | source as eight units of the steering diode's size in series | 1.68 and 2.22 at ff_hot, 3.11 and 3.86 at ss_cold |
| 4 | feed of its own from the master, source always on, capacitor switched by range | 1.52 and 1.68 at ff_hot, 2.20 and 2.41 at tt, 2.84 and 3.23 at ss_cold |

The first timer would fire inside a 60% symbol of the slow range at ff_hot, because its precharged detector node was discharged by deep subthreshold current integrated over tens of microseconds. With a static pull-up the detector trips at 0.41 V to 0.55 V, but the narrow source drifted from its W 2 diode by a factor of three over the corners. Units of the diode's size fixed that, but ten units on the ramp line would have slowed the line and kicked it at every edge of envd through the switch at the source, so the timer got its own feed. All four were run on a scratch deck of the schematic macro, one 50% symbol and then env held high.

## Results

In the scratch decks with the first timer and the extracted core (the hold is the same in all four), the 46% first symbol after the operating point (after a supply ramp and 120 us of carrier at tt in the fast range) was held within 3.5 mV of the same symbol one symbol later at every corner and range, with the codes of the failing runs (7, and 8 at ss_cold in the slow range). `signoff sim` of the pattern bench on a519906 gave these first-symbol thresholds (interpolated, then the row's figure, the confirmed bracket's far edge):

| Corner | Range | Code | Interpolated | Row figure | Before, on eb809db |
|---|---|---|---|---|---|
| tt | fast | 8 | 50.22% | 50.47% | 46.47%, row 46.22% |
| ss_cold | fast | 8 | 50.33% | 51.08% (pair moved once) | row 44.31% (searched) |
| ff_hot | slow | 7 | 50.17% | 50.42% | not run |

The pattern's power at tt in the fast range rose from 3.4445 uW to 3.4624 uW. In the same tree the startup bench at ss_cold in the fast range had no error and the model bench at tt in the fast range gave model_agreement 0.305%.

The 3.5 mV that remain in the fast range (about 0.5% of duty) are not the integrator's. The strobe at the carrier's end comes about 30 ns late, because the slicer's envd falls 23 ns later after a long high and the pulse generator adds about 10 ns to the dump's end, so the dump ends later and the first symbol's down ramp is shorter (schematic, tt).
