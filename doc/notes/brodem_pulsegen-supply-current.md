# Pulse generator: average current above the aim

At tt in the fast range (one firing every 4 us) the first cut drew 69 nA from vdd, which includes the ibp_pg feed diode. The ibn_pg feed adds another 20 nA, so the total was 89 nA against an aim of 60 nA.

The chain now has a capture start stage fed from ibn_pg, a resolve output, strobe gating and 10 fF wire estimates on sample, sample_b, dump and dump_b. In the whole macro at tt, after a 10 us supply ramp, the block's own supply drew:

| Condition | Slow range | Fast range |
|---|---|---|
| carrier, no firing | 21.4 nA | 21.4 nA |
| 60% and 40% symbols | 36.5 nA | 81.3 nA |

That is about 240 fC per firing. The ibn_pg feed (20 nA) comes from the bias block's supply and is not in these figures. The two feeds alone are 40 nA, so neither the 20 nA aim (slow) nor the 60 nA aim (fast) can be met while they are counted. These figures were taken before the dump end stage got its larger capacitor (1.25 x 1.25 um instead of 1 x 1 um), which adds about 5 fF of ramp.
