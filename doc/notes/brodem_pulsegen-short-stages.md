# Pulse generator: short delays do not track corners

Short stages (40 to 50 ns) built from narrow or short-L sources tracked the corners poorly. A W=0.42 L=2 source gave 136 ns at ss_cold and 45 ns at ff_hot, a ratio of 3. Widening an L=4 source did not help either, because its drain junction then dominates the ramp. A W=6 L=4 source at 60 nA still needed 90 ns at tt.

The gap between sample and dump/capture is now the difference of two MIM ramps that both start when the start stage fires, so both ends move together. Valid start and dump end run in parallel from the same tap. Only the start delay uses a short-L source, because its window (20 to 60 ns) tolerates a factor of two.

Runs: scratch decks `mainD_tt.cir`, `mainG_ss_cold.cir` and `mainG_ff_hot.cir`.
