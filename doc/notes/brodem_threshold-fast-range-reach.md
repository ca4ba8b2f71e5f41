# Threshold: trim reach in the fast range at ss_cold

The threshold at code 8 sits lowest in the fast range, because the effective dead time t_eff
(the gap from the end of sample to the end of the dump, the slicer's delay difference and the
OTA's lag) is a larger part of a 4 us symbol. Over the last whole sign-off on the schematic the
code-8 threshold ran from 39.5% to 49.9% in the fast range and from 45.7% to 51.1% in the slow
range. From code 8 the trim reaches about 8.2% upwards (seven steps) and 9.4% downwards, so at
ss_cold, fast range, sample 8 (39.5% at code 8) code 15 gave 46.0%, under the 47% limit.

## Attempts

1. Trim unit raised from 1.20% to 1.32% of I_r (the trim DAC's span note). The fast range's span
   grew from 15.8% to 17.4% at tt and the step stayed under 1.5%. Sample 8 at ss_cold fast still
   ended at code 15 with 46.0%.
2. A fixed leg of seven units steered like a set bit, in place of the one unit steered like a
   clear bit, which moves every threshold up by about four codes (threshold bench run directly on
   the last sign-off's headers with the new trim transient). At ff_hot, slow range, sample 5 the
   code-8 threshold moved from 51.1% to 56.3% (the procedure had predicted 55.0%), and the chosen
   code 5 gave 51.0% against a prediction of 49.6%. At ss_cold, fast range, sample 8 the
   trim procedure's offset sweep read every symbol as a one, from -16 mV to +14 mV of held value,
   and stopped. The constant differential current also changed what the procedure fits as dead
   time and offset (ff_hot slow sample 5: 74 ns and +6.4 mV before, 415 ns and -5.6 mV after), so
   its prediction no longer centres the sweep. Not kept: the trim procedure's model would need a
   term for a trim current that flows through the dead time, and the core's trim array would
   need six more units.

3. The trim feeds of the bias block get more current behind the range switch, so the fast
   range's trim current grows faster than its ramp current. With 0.8 of a unit (4.8 against 4)
   the trim bench at tt, fast range, gave steps of 1.368% to 1.414% (limit 1.5%) and a span of
   20.97%, against 1.135% to 1.18% and 17.4% before, and at ss_cold, fast range, sample 2 (code 15
   and 48.3% before) the procedure chose code 12 and the search found 50.9%. At sample 8 the
   offset sweep read every symbol as a one, a decision-path failure since mended.

The crossings run then found the larger cause of the lost reach: the trim DAC's local diodes were
single 76-finger devices, which the models shift with process unlike the separate unit devices,
so u/I_r fell from 1.32% at tt to 1.13% at ss (its note). The drawn core has 76 separate units in
each diode, and the schematic now does too. With that, the fast range's largest step at ss,
1.35 V, 0 C, res/cap high reached 1.531% with 0.8 of a unit, so the extra feed was cut to 0.42 of
a unit (the narrowest device), about 1.1 times the slow range's ratio.

Note that adding devices to a netlist changes every later device's mismatch draw, so a sample
number after attempts 2 and 3 is a new die rather than the same one. Sample 8's sweep failure in
both is the decision path's (its note on a low hold common mode), not the trim's. Attempt 3, at
0.42 of a unit, is kept with the diode fix. A fourth would cancel the structural part of t_eff
where it arises, by delaying envd's rising edge at the steering cells by a current-starved stage
of the pulse generator's kind.
