# brodem_decide: single-ended output stage unreliable across corners

## What failed
Output inverters with their trip point placed below the comparator reset level gave wrong or missing decisions (deck tb_Ctt_tt_0.cir, tt). A precharged detector that fires when one comparator node is a threshold above the other gave no decision at all within 100 ns, even for 5 mV (deck tb_Dtt_tt_0.cir, tt).

## Cause
The reset level is 0.42 V at ff_hot and 0.53 V at ss_cold. In addition the reset release dropped both nodes by up to 70 mV, so a fixed trip point could not sit safely below the reset level at every corner. The threshold detector needs 0.4 V to 0.5 V of difference between the nodes. The node that rises is charged only by the pair current, so that difference comes too late.

## Fix
A small copy of each load current is compared in a pfet mirror. It flips after a few tens of mV of difference, is independent of the common-mode level, and is only enabled while the comparator is out of reset. The whole decision window draws about 35 fC from the supply at tt.

The mirror was later replaced by a cross-coupled pfet pair fed by the same two copies (see the note on detector current).
