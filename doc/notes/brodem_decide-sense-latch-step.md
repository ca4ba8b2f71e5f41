# Decision path: sense latch flips across a time step

## What failed

In the block testbench at ff_hot with the holds at 0.15 V and no mismatch, the first pfet-read
sense latch moved data 33 ns after capture rose in 3 of 19 symbols (once as a second edge in the
same slot), and all 3 ended wrong. In the saved waveform the latch held sone at 1.35 V and szero at 0 V for
30 ns, and then the two swapped between two time points 6 ns apart, with write still high and the
comparator still on the first decision's side (cmpp 0.34 V against cmpn 0.17 V).

## Cause

Nothing in the circuit can turn the latch over once it has resolved: the winning side is held by
its input and cross pfets, the losing side by its cross nfet. The outputs carried only a few fF
of gate and junction, and at the 10 ns maximum step the solver landed in the other stable state.
The data latch showed the same effect earlier and was cured with 20 fF on each store node.

## Fix

sone and szero carry 5 fF of MIM each. The same testbench then gave one data edge per decision,
1 ns to 2 ns after capture rose, and no wrong decision from ±0.1 mV to ±100 mV. The capacitors
delay a decision at ss_cold by about 4 ns.
