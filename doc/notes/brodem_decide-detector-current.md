# brodem_decide: decision detector draws current after a zero

## What failed
In the block testbench at ff_hot the decision path drew about 250 fC per decision above its 81 nA idle current, most of it after negative decisions. The same state, held with the comparator out of reset, is one of the latch states that can draw current after a supply ramp.

## Cause
The detector compared copies of the two load currents in a pfet mirror. After a negative decision cmpn sits near 0.6 V, so its copy nfet is strongly on and its whole current flows through the diode side of the mirror until the comparator is reset.

## Fix
The mirror is replaced by a cross-coupled pfet pair with both outputs precharged high during reset. Once the comparator sits at the rails one copy nfet is off and the other output is held high by its pfet, so neither decision draws current. The pfets are weak (L = 1), so a sign that the comparator settles late still overturns an early tip. The extra charge per decision fell to about 30 fC at tt, 24 fC at ss_cold and 90 fC at ff_hot.
