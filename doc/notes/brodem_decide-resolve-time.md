# brodem_decide: 1 mV not resolved within 100 ns at ss_cold

## What failed
With capture falling 100 ns after sample, a +1 mV hold difference was not latched at ss_cold (deck tb_finalss_cold_ss_0.cir, ss_cold). The comparator nodes reached 200 mV apart at 96 ns to 99 ns, and the detector output crossed mid-rail at 112 ns.

## Cause
Each comparator node carries about 10 fF, and one load nfet at 25 nA gives about 0.7 uS, so the regeneration time constant is about 14 ns at every corner. A 1 mV input needs about 115 ns to 125 ns to reach 0.5 V of difference, and up to 165 ns when a +20 mV common-mode step lands on the holds early in regeneration. The nfet-read delay stages of the pulse generator run about 1.8 times faster at ff_hot than at ss_cold, so a slot sized for ss_cold was too short at ff_hot.

## Fix
Capture now has its own slot, started from the fall of sample by a delay stage that is read by a pfet. Its spread over corners is 1.4 instead of 1.8. The slot after the fall of sample is 204 ns at ss_cold, 181 ns at tt and 147 ns at ff_hot. In the block testbench every ±1 mV decision is correct at all three corners, with and without the common-mode step, and the detector has flipped before capture in every case.
