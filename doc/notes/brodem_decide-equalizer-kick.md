# brodem_decide: hold equalizer kick at capture

## What failed
With the capture-gated switch of the hold equalizer placed next to holdn, the held difference jumped by about 11 mV when capture rose (deck tb_tt_tt_0.cir, tt), in the middle of the decision window.

## Cause
The channel charge and overlap coupling of the switch went straight into one hold only.

## Fix
Both holds now connect to the equalizer through switches gated by the armed flag, which are off during the decision, and the capture-gated switch sits between them. The step at capture rise fell to about 0.05 mV for a 1 mV input.
