# Slicer with a switched-ratio load

We tried to replace the cross-coupled load of the slicer by a five-transistor comparator whose mirror ratio is switched by envd. The diode sits on the vref side and the output node (out) on the env side. A switched unit is added to the mirror while envd is high and to the diode while envd is low, so the trip sits at a current ratio r on either side and the hysteresis is set by a ratio of matched load units rather than by a latch that flips. Bleeds of about 5 nA into both load nodes keep the idle diode from collapsing. A gain stage of load units against a 40 nA pull-up follows out and drives the two inverters to envd. The pd clamp on the gain node was kept.

None of the three attempts was adopted, and the first cut stays in the netlist. Every attempt met the hysteresis aim but lengthened at least one delay far beyond the 250 ns allowed at ss_cold, so the sample timing of the pulse generator would no longer hold.

## Testbench

The slicer drives its real loads (steer and pulse generator), env comes through 200 kOhm with 1 us edges, and the bias block is fed by a 20 nA pfet mirror into iref. Delays are taken from env's 50% crossing at the pin to envd's 50% crossing. Hysteresis and offset come from a ramp of env at 1 mV/us (0.56 to 0.44 V and back), so they include some dynamic error. Offset over seeds uses the mismatch models with one fixed seed per sample. Supply current is the slicer's own average over one 4 us period at tt.

## First cut, for reference

| Figure | tt | ss_cold | ff_hot | ss, 1.35 V, 0 C | ff, 1.1 V, 70 C |
|---|---|---|---|---|---|
| hysteresis (mV) | 3.4 | 7.7 | 1.7 | 7.7 | 1.6 |
| fall delay (ns) | 183.3 | 204.5 | 173.1 | 193.1 | 170.1 |
| rise delay (ns) | 201.2 | 237.1 | 167.7 | 206.4 | 174.1 |
| fall minus rise (ns) | -17.9 | -32.6 | 5.4 | -13.3 | -4.0 |
| drift from tt (ns) | | 14.7 | 23.3 | 4.6 | 13.9 |
| supply current (nA) | 98 | 88 | 135 | 102 | 106 |

The offset over eight seeds was measured before, with a sigma of about 20 mV (see the note "Slicer hysteresis, offset and delay drift").

## Attempts

All three used a pfet_01v8_lvt pair of W 4, L 3 (12 um2) and load units of nfet_01v8, W 0.84, L 1.

| Attempt | Change | Hysteresis (mV) tt / ss_cold / ff_hot | Fall and rise delay at tt (ns) | Fall minus rise (ns) tt / ss_cold / ff_hot |
|---|---|---|---|---|
| 1 | r = 5/3 (three fixed units and two switched on each side), one load unit as a clamp from out to the diode node, one gain unit | 68.3 / 64.1 / not run | 362 / 429 | -68 / -150 / not run |
| 2 | r = 4/3, two low-Vt clamps between out and the diode node, two gain units | 41.1 / 39.4 / 44.8 | 325 / 462 | -136 / -233 / -116 |
| 3 | as 2, but a long nfet diode from out to vss replaces both clamps | 35.8 / 33.0 / 39.9 | 367 / 240 | 127 / 126 / 92 |

Attempt 2 over eight seeds at tt gave offsets of -13.2, -0.1, -13.9, -9.9, 14.0, -7.3, -9.5 and -5.7 mV (sigma 9.1 mV) and hysteresis from 37.6 to 47.2 mV. Its supply current was 104 nA at tt.

## Why the delays grew

- out is a high-impedance node and sits at a rail between edges. On a falling edge of env it starts near 0 V and must rise to the gain threshold (about 0.45 V at tt). On a rising edge it starts about 0.9 V, close to the pair's common source, and must fall the same way. The tail gives at most 60 nA, so about 20 fF on out costs 150 to 250 ns per edge.
- The clamps referred to the diode node sit about 0.45 V above the substrate, and their body effect raised their Vgs so much that out still reached 0.88 V in attempt 2.
- The diode to vss of attempt 3 did limit out, but it leaks at the trip. That shifted the offset by -12 mV at every corner and slowed the falling edge to 367 ns.
- The gain node is pulled up by a 40 nA source only, about 130 ns for the inverter's threshold, while it is pulled down by the gain units at once. That adds an asymmetry that moves with the supply.
- Load units of 0.84 um2 in weak inversion contribute about as much offset as the input pair, so the switched-ratio load alone does not reach a 4 mV sigma.

## What the next design needs

Hysteresis set by a matched ratio works and tracks well (33 to 45 mV over the corners). The output of the first stage must swing much less, and the swing should be limited symmetrically around the gain stage's trip by devices whose source is at vss. The gain stage needs a pull-up that is as strong as its pull-down, and the load units need larger area without adding capacitance to out, for example long loads on the diode side only. Within 100 nA this probably also needs the gain stage current taken from the tail's idle side rather than from a separate branch.
