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

A third attempt fed the OTA's nfet diode from a pfet unit of its own pfet diode (xnfeed, w=4,
l=8) and removed the bias block's four nfet-feed legs for the OTA, so that the sinks and the tail
share one mirror path. The drawn core took the unit beside xpref (area 48,534 to 49,828 um2) and
passed DRC and LVS. With the extracted core and the same eight seeds at tt the output common mode
stayed within +43 to -54 mV (slow) and +24 to -74 mV (fast), the lower cascode kept 52 to
270 mV, the gain from rest to peak stayed at 54.5 dB or more, and the loop margins at 67 deg
(differential) and 70 deg (common mode) or more. Without mismatch the margins were 69.5 to
71.2 deg and 75.9 to 84.6 deg at tt, ss_cold and ff_hot, and the function bench at tt gave no
errors. The start-up bench, though, gave 1 error at tt, 2 at ss_cold and 1 at ff_hot in the slow
range: the first symbol after the carrier was decided wrong, because the output common mode rose
to 1.09 V and took until about 60 us to return. The nfet lines now charge only as fast as the
pfet diode's line lets xnfeed conduct, where the bias block's pfet legs used to pull them up at
once while their own gate line settled. Two units of xnfeed at 40 nA still left one error at tt
and at ss_cold. Not kept: the single path needs a start-up aid that charges the nfet lines and
then turns off, and the pending list carries it.

## Fourth attempt: single feed path with a start-up aid

We kept the third attempt's feed (xnfeed, one w=4, l=8 unit of the OTA's pfet diode into its nfet
diode, and no OTA legs on the bias block's pfet side) and added a start-up aid on each of the
OTA's two lines. A first scratch run showed that the nfet line was not the only slow one. After a
supply ramp the pfet line ibp_ota starts at vdd, because its gate capacitance sits mostly on the
supply side, and only the bias block's 20 nA leg pulls it down. In the schematic macro at tt,
slow range, it was still at 0.99 V at 20 us and at 0.78 V at 40 us (final 0.77 V), so xnfeed
gave almost nothing for 20 us.

The aid that was kept takes its reference from the ramp lines, which the bias block settles in a
few us and which scale with the range like the OTA lines.

- On the nfet line, half a sink unit (xnaidsense, w=0.5, l=10) is compared with a quarter of a
  ramp source unit (xnaidfeed). While the line is more than about 25 mV below its level the feed
  wins, naid rises and the low-Vt follower xnaidpull charges the line from vdd.
- On the pfet line, half a pfet unit (xpaidsense) is compared with a quarter of a ramp sink unit
  (xpaidfeed), and xpaidpull discharges the line while paid is low.
- At the level each replica carries twice its feed's current, so each pull device has its gate
  near a rail and its source on the line, and stays off.
- pd leaves the OTA's diodes and the ramp diodes biased, so at a pd release both lines already
  sit at their level and the aid does nothing. The comparators hold no state, so the aid is the
  same whatever operating point a bench starts from.

The aid adds six devices and draws 10 nA (slow) or 40 nA (fast) from the supply at rest.

### Steps on the way

- The first aid compared two OTA sink units on the nfet line with one unit of the pfet line and
  charged the nfet line through an nfet follower. Its feed was as slow as the pfet line, so it
  stayed off until 20 us. The nfet line then overshot, and the output common mode fell to 0.03 V
  at 25 us and stood at 0.67 V at 40 us (scratch copy of the startup deck, schematic, tt, slow
  range, nominal die). The startup bench on that schematic still gave no errors at tt in both
  ranges, but we did not keep it.
- The second aid was the kept one with whole units (two replica units against one ramp unit on
  each line). In the same scratch run both lines were at their level by 12 us, the pfet line
  29 mV below its final value at 11 us and the nfet line 6 mV above it at 14 us. On the extracted
  core the startup bench gave no errors at tt, ss_cold and ff_hot in both ranges, the output
  common mode sat within +31 to -63 mV of vref over eight samples at the three corners (worst
  ss_cold, fast range, sample 4), and the margins on the nominal die were 69.5 to 71.1 deg
  (differential) and 75.5 to 84.2 deg (common mode). It drew 40 nA (slow) or 160 nA (fast) at
  rest, though, and the startup bench's supply current at tt over the fast range's first six
  symbols came to 2,959 nA (3.55 uW), so the aid was cut to the half and quarter units above.

### Results

The drawn core places xnfeed in xpref's strip and the aid's devices in the rows of their own
kind. It measures 51,191 um2 (48,534 um2 before). `signoff run` on the core configuration passed
with zero DRC errors in Magic and KLayout, an LVS match, core_ota_phase_margin 69.5 deg and its
planted fault caught by LVS.

Every figure below is from the extracted core with the other blocks as schematics.

| Run | tt | ss_cold | ff_hot |
|---|---|---|---|
| startup errors, slow and fast range, nominal die | 0, 0 | 0, 0 | 0, 0 |
| output common mode at the first judged strobe after the supply ramp, slow and fast (mV from vref) | +28, +31 | +43, +9 | +26, +21 |
| output_cm_error_mv, nominal die, slow and fast | 3.9, 25.9 | 10.6, 36.9 | 1.5, 26.9 |
| output common mode over samples 1 to 8, slow range (mV from vref) | +21 to -23 | +16 to -30 | +27 to -18 |
| output common mode over samples 1 to 8, fast range (mV from vref) | -7 to -42 | -15 to -51 | -8 to -45 |
| ota_pm_deg, nominal die, slow and fast | 70.7, 69.8 | 71.1, 70.6 | 70.6, 69.5 |
| cmfb_pm_deg, nominal die, slow and fast | 84.2, 76.0 | 84.6, 76.1 | 83.9, 76.1 |

The startup rows are `signoff sim` runs of the startup bench at each corner in both ranges, and
the strobe figures come from their waveforms. The stability rows are `signoff sim` runs of the
stability bench, on the nominal die at the three corners and, for the samples, from a scratch
configuration that holds output_cm_error_mv within 100 mV on eight samples. The worst sample was
51.3 mV (ss_cold, fast range, sample 6), against 355 mV before the single path. Note that the
stability deck holds only the bias block, the core and the decision block, so its sample k is
not the same die as sample k of the whole macro.

The startup bench's supply current at tt, averaged over the first six symbols of the fast range
(34 to 58 us), was 2,832 nA (3.40 uW), and over the slow range's first four symbols (46 to
110 us) 895 nA (1.07 uW). These are not the pattern bench's power figures, which were not run
again.

### Long pd and release

A scratch copy of the startup deck ran the whole macro with the extracted core in the fast range
on mismatch sample 4, at ss_cold and at ff_hot: four symbols, pd for 200 us with env high, pd
released 0.5 us before a falling edge, then the symbols 0110. Every judged decision after the
release was right.

| Corner | Output common mode at the first judged strobe (mV from vref) | nfet line at release, before and peak (V) |
|---|---|---|
| ss_cold | -144 | 0.658, 0.712 |
| ff_hot | -98 | 0.584, 0.659 |

The common mode was back within 32 mV of vref by the second judged strobe at both corners. The
aid took no part in the release. At ss_cold naid stayed below 0.12 V and paid above 0.93 V, and
the same run with both pull devices' gates tied to their off rail gave the same common mode and
the same peak on the nfet line to 0.1 mV. The kick of 53 to 75 mV on the nfet line at release
comes from elsewhere in the OTA and is not traced yet. It sets the common mode at the first
judged strobe after a pd release, outside the 100 mV that the stability bench holds at rest.
