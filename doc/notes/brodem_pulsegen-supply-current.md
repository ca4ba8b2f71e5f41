# Pulse generator: average current above the aim

At tt in the fast range (one firing every 4 us) the block draws 69 nA from vdd, which includes the ibp_pg feed diode. The ibn_pg feed adds another 20 nA, so the total is 89 nA against an aim of 60 nA.

The two feeds take 40 nA alone. About 196 fC is drawn per firing. From the stated load values, about 90 fC of that charges the loads on the seven outputs. The rest goes to the ramps, the MIM capacitors and the internal logic, and has not been broken down further. The 60 nA aim cannot be met while both 20 nA feeds are counted, because the loads alone add about 22 nA.

Run: scratch deck `mainR_tt.cir`, corner tt, averaged over 2 to 26 us.
