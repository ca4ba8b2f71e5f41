# brodem_decide: memory of the last symbol in the held difference

## What failed
In the first bench (deck tb_tt_tt_0.cir, tt) a +1 mV input was held as 0.40 mV right after a -100 mV decision but as 1.03 mV after a +1 mV one, so the held value depended on the previous symbol.

## Cause
Two effects add up. The holds (20 fF plus about 70 fF of pair gate) keep the last difference and share it with the integrator outputs at the next sample. The comparator also stays latched between decisions, with one pair device on and the other off, and the unequal gate charge is pushed into the outputs when the reset closes at the next sample.

## Fix
From the end of valid to the next sample the holds are shorted together and the comparator is held in reset. Both follow the resolve signal of the pulse generator. In the block testbench a +1 mV input is now held as +0.93 mV to +1.01 mV after any history (±1 mV, ±100 mV) at tt, ss_cold and ff_hot.
