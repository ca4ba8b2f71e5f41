# OTA: output common mode under mismatch

The stability deck's operating point at rest, run with mismatch on for seeds 1 to 8 (tt, both
ranges, and ff_hot slow; runs made outside signoff), put the integrator's output common mode
between +74 mV and -150 mV from vref at tt slow, down to -397 mV at tt fast seed 8, and down to
-386 mV at ff_hot slow. The decision block then sees holds near 0.16 V, which its note on a low
hold common mode traces to the threshold bench's failures at ff_hot slow samples 2 and 4 and fast
sample 8, and the lower cascode loses its headroom (the note on swing under mismatch).

## Cause

The output branch balances nine sink units against six input-pair units and one fixed top unit,
and the common-mode loop supplies the rest through two copies of its diode: 40 nA at balance,
with a range of 0 to 80 nA. The sinks take their current from the bias block's pfet legs and the
tops from its nfet legs, two paths of w=1, l=4 mirrors with about 9% of current mismatch each in
weak inversion. A 10% difference between the paths moves the needed loop current by 14 to
18 nA, and two such errors in one sample push it past the loop's range. The loop then stops
controlling, and the common mode runs until a cascode leaves saturation.

## Attempt

The bias block's OTA legs and the pfet feed (xota0 to xota3, xfeedp, xdiodep, xotan0 to xotan3)
were drawn 16 times larger (w=4, l=16). With the same seeds the common mode stayed within +29 to
-48 mV at tt slow and -3 to -98 mV at tt fast, and the lower cascode kept 23 to 230 mV. It was
not kept: iref must charge the extra 2.7 pF on each bias line from 20 nA, and the start-up bench
gave 2 errors at tt fast, 1 at ss_cold slow and 5 at ss_cold fast.

A second attempt let the common-mode loop supply the whole top current (three diode copies in
place of two and the fixed unit, a range of 0 to 120 nA). On the schematic without mismatch the
common-mode phase margin fell to 41 to 49 deg (limit 45), and with the same eight seeds the
common mode still sat at -134 mV (tt slow, seed 8) and -350 mV (tt fast, seed 8), with the
margin down to 22 deg in seed 6. It was not kept either.

The mend belongs to the OTA in the drawn core: the sinks and the tops should take their feeds
through one path of the bias block, so that their currents track, and the common-mode loop needs
a range that does not rest on the loop's gain. It stands in the pending list.
