# OTA: cascode headroom at peak swing under mismatch

We ran the stability deck's two operating points (at rest, and with the outputs servoed to 0.3 V
differential, 150 mV a side) with mismatch on, seeds 1 to 8, at tt in both ranges and at ff_hot
in the slow range. The deck is the project's stability bench with the model's mismatch switch set
and one more echo of the input voltage at rest; the runs were made outside signoff.

Input offset at rest (v(sump) - v(sumn), 8 seeds):

| corner, range | mean | sigma |
|---|---|---|
| tt, slow | +0.98 mV | 2.31 mV |
| tt, fast | +0.85 mV | 2.13 mV |
| ff_hot, slow | +1.07 mV | 2.32 mV |

The offset meets the plan's 3 mV, but the peak-swing point does not hold under mismatch. The
lower side's cascode (casn, from drvn to foldn) has 139 mV at tt and 87 mV at ff_hot without
mismatch, and with it:

- at tt, seeds 2 and 8 left casn with 9 mV, and the gain from rest to peak fell to 38 dB (slow
  range); in the fast range the loop-gain measurement of those seeds found no crossing;
- at ff_hot, slow range, casn fell to 5 to 11 mV in seeds 2, 4, 7 and 8, casp went negative in
  seeds 1 and 7, and seeds 5 and 6 never reached the 0.3 V target.

Seeds 2, 4 and 8 are the samples whose thresholds misbehaved in the last whole sign-off (ff_hot,
slow range, samples 2 and 4 moved by 14 to 16% between a 40% and a 60% history; sample 8 in the
fast range). The macro's own swing is about 112 mV a side, under the 150 mV of this point, so the
link is not proven. The cause is the fold node's level: the cascodes' gates sit on the sink bias
line, so the fold node follows the difference of two gate-source voltages, and the output's low
side at vref - 150 mV leaves too little above it once the pair and CMFB offsets shift the common
mode. The mend is in the OTA (a cascode gate bias of its own that places the fold node about
150 mV lower, or a lower output swing through a larger C_f). It is not made yet; the plan's OTA
aims stand in the pending list with this cause.
