# brodem_decide: hold equalizer kick and floating equalizer nodes

## What failed
The first equalizer joined each hold through an armed switch to an inner node, and the two inner nodes through a capture-gated switch. With the capture-gated switch next to holdn, the held difference jumped by about 11 mV when capture rose (deck tb_tt_tt_0.cir, tt). The armed variant then left the inner nodes floating at about 0.39 V. In the whole-macro function run at tt, slow range, with trapezoidal integration at 10 ns, the armed switches closed at the rise of capture, both holds stepped by -20 mV and a +55 mV decision still regenerating turned to zero.

## Cause
Any switch that touches the holds while the comparator regenerates moves its inputs, and an inner node left floating carries an arbitrary voltage into them.

## Fix
The equalizer is now one transmission gate straight across the holds, so there is no inner node. It is driven by the pulse generator's resolve signal and closes only when resolve falls at the end of valid, a whole valid pulse after capture has closed the data latch. It opens at the next sample, while the sample switches already drive the holds. In the block testbench a 20 mV common-mode step on the holds, 20 ns or 40 ns into regeneration or at the rise of capture, overturned no ±1 mV decision at tt, ss_cold or ff_hot.
