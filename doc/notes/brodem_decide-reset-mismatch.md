# brodem_decide: offset from the reset switch

## What failed
With the reset made of two pfet_01v8_lvt devices in series, each in a well tied to its own node, the offset from six tt_mm seeds was -16.7, 26.5, -4.9, 4.9, 8.8 and -14.7 mV (decks tb_Ott_tt_mm_1.cir to tb_Ott_tt_mm_6.cir, tt).

## Cause
Each pfet injects its channel charge into its own node at release. Both devices sit close to threshold, where their threshold sigma (18 mV at W = 1, L = 0.35) changes the injected charge by tens of percent.

## Fix
A single transmission gate across the two nodes splits its charge evenly whatever its threshold. Eight tt_mm seeds then gave an offset sigma of about 6 mV.
