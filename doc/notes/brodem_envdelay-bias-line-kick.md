# Steering delay: bias line kick

The first steering delay copied the pulse generator's stage, with its pfet switch between vdd and the starved source. In the macro it gave 141 ns at tt, against 213 ns for the same stage alone on an ideal 20 nA feed, and moved code 8 in the fast range from 44.5% to only 48.1%.

## Cause

The switch swings the source's own source node by several hundred millivolts at every edge, and the source's gate capacitance (W=2, L=4) couples that step onto ibp_pg. The line is a 20 nA diode loaded by every pulse generator source, so it recovers over microseconds, and a few millivolts on it change the subthreshold currents by tens of percent. The delay therefore depended on what the pulse generator's own stages did to the line, and the kick at envd's fall reached the pulse generator as its strobes started.

## Fix

The delay's sources are never switched. Each runs whenever the fast range is selected, and its current goes to ground through the ramp's reset device while envd is low. A static range switch turns them off in the slow range. The two sources draw about 30 nA from vdd while envd is low in the fast range.

## Runs

Scratch code-8 deck, tt, fast range, nominal die, extracted core: 48.09% and 141 ns with the switched source (W=2), 50.17% and 237 ns with the source always on (W=0.7). The 213 ns comes from a scratch deck of the stage alone at tt.
