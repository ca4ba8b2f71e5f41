# brodem_decide: 1 mV not resolved within 100 ns at ss_cold

## What failed
With capture falling 100 ns after sample, a +1 mV hold difference is not latched at ss_cold (deck tb_finalss_cold_ss_0.cir, ss_cold). The comparator nodes reach 200 mV apart at 96 ns to 99 ns, and the detector output crosses mid-rail at 112 ns. At tt (80 ns to 91 ns) and ff_hot (96 ns to 98 ns) the decision is made in time. With capture falling 300 ns after sample, every +-1 mV decision is correct at all three corners.

## Cause
Each comparator node carries about 10 fF (load gate, pair drain, reset gate, detector gate), and one load nfet at 25 nA gives about 0.5 uS, so the regeneration time constant is near 20 ns. The load area cannot shrink further without raising the offset.

## Status
This is still open. We moved the loads from L = 2 to L = 1, the detector nfets from L = 1 to L = 0.5, and the reset to a gate that does not pull the nodes out of conduction at release. Remaining options are a longer capture delay in the pulse generator (150 ns would cover ss_cold) or more tail current.
