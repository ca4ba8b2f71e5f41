# Pulse generator: strobe during the supply ramp

The whole-macro startup bench (tt, both ranges, 10 us supply ramp with env high) showed sample rising at 5.03 us and valid at 5.94 us, with vdd near 0.6 V and no falling edge of env. While the slicer is not yet biased envd sits low, and the strobe window was only "envd low and pd low". The chain, which never saw envd high, ran through its sequence once as the supply came up. The tag logic would take that strobe as the first one after the carrier and skip it, so the first real decision would be skipped instead and every later bit shifted.

## Arming latch

Every strobe is now gated by an arming latch as well as by envd and pd. The window is a NOR of envd, pd and armed_b.

| Event | armed |
|---|---|
| supply ramp | low |
| go high (envd high while pd is low) | set |
| pd high | cleared |

The latch is a pair of cross-coupled NOR gates, set by go and cleared by pd. go already exists as the chain's reset, so the latch is armed exactly while the chain is being reset for the next symbol, and envd holds the window low at that time. Releasing pd with env low leaves the latch clear, so nothing fires until envd has been high once. Releasing pd with env high arms it, and the next falling edge gives the first strobe as before.

The power-up state is set by two 2 x 2 um MIM capacitors, one from armed to vss and one from armed_b to vdd. As vdd rises the second pulls armed_b up with it while the first holds armed down, and the latch regenerates into the disarmed state before any logic threshold is reached. The coupling current scales with the ramp rate, but so does the charge that leakage has to move, so the state holds for slow and fast ramps alike.

## Results

Whole-macro startup bench, errors, decision errors and extra strobes:

| Corner | slow range | fast range |
|---|---|---|
| tt | 0, 0, 0 | 0, 0, 0 |
| ss_cold | 0, 0, 0 | 1, 1, 0 |
| ff_hot | 0, 0, 0 | 0, 0, 0 |

The decision error at ss_cold in the fast range is the first judged symbol (a one ending at 34 us), and the earlier pulse generator gives the same error in the same run, beside its stray strobe at 7.89 us. During the 20 us of carrier the integrator rails (+1.02 V differential), the first strobe samples that, and the holds are left near 0.92 V common mode. At the next capture the comparator has only reached 0.42 V against 0.30 V (holds +90 mV), so data latches a zero. This needs a fix in the decision path, not here.

With env high and a supply ramp of 1 us or 100 us (tt, fast range) no strobe is formed. Below about 0.6 V of supply the logic is in weak inversion and valid partly follows the supply, up to 0.40 V at 0.60 V (1 us ramp) and 0.34 V at 0.37 V (100 us ramp). That is under half the final supply, and armed powers up low in both cases.

The timing after a falling edge of envd is unchanged within 1.5 ns (pulse generator alone, tt, ideal 20 nA feeds, 2 ns step), because go now also drives the latch and the window gate has a third input.
