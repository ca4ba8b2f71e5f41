# brodem_ota: dump residue

## What failed
In the function testbench at tt, slow range, the integrator still carried +31 to +40 mV after a one and -5 to -6 mV after a zero, 150 ns after the dump ended (about 6% duty of memory). At ss_cold in the fast range, most of the held value survived the dump.

## Cause
Each C_f was shorted by an nfet_01v8_lvt of W 0.42, L 0.15 beside a pfet_01v8_lvt of W 0.42, L 0.35. At ss, 0 C and 1.1 V with a 0.5 V common mode, the nfet has about 0.6 V of gate drive and conducts about 2 MOhm per um of width at L 0.15. The pfet, with 0.5 V of Vsg, is off. L 0.15 is worse than L 0.35 for this device because of its higher threshold at minimum length.

| Device at ss_cold, 0.5 V source | R_on x W (kOhm um) |
|---|---|
| nfet_01v8_lvt, L 0.15 | 2016 |
| nfet_01v8_lvt, L 0.25 | 774 |
| nfet_01v8_lvt, L 0.35 | 180 to 340 (W 7 to 1) |
| nfet_01v8_lvt, L 0.5 | 157 to 254 |
| pfet_01v8_lvt, L 0.35 | 985 to 1750 |

## Fix
We made three attempts, each checked in a shortened function deck (first 100 us at tt, slow range, and first 30 us at ss_cold, fast range), and looked at outp - outn 150 ns after the dump ended.

1. Dump switches of nfet_01v8_lvt, W 14 (two fingers of 7), L 0.35, about 13 kOhm at ss_cold, with half-size dummies on the summing nodes. At tt, slow range, the residue was +14.3 mV after a one and +12.1 mV after a zero. C_f was discharged, but the amplifier had not settled. With C_f shorted it has to drive its outputs and summing nodes back to the common mode with a time constant of about (C_L + C_sum)/g_m, near 150 ns, and the differential left on the summing nodes at release moved onto C_f.
2. A third switch of the same size shorts outp to outn during dump. At tt, slow range, the residue was +9.6 mV after either symbol (under 0.2 mV apart). The common +9.6 mV is the down ramp and the amplifier's lag under ramp current, which every symbol sees. At ss_cold, fast range, it still gave +13.6 mV after a one and -3.7 mV after a zero, because the summing nodes had only settled through the switch chain, and carried +1.3 mV and -11.6 mV at release.
3. A fourth switch shorts sump to sumn, so that all four nodes are joined during dump. At ff_hot, fast range, the residue is +7.4 to +8.3 mV after either symbol (under 1 mV apart). At ss_cold, fast range, it is still +13.6 to +15.3 mV after a one and -0.3 to -0.5 mV after a zero, and the output difference at the end of the pulse is +5.8 mV after a one against -2.1 mV after a zero.
4. The C_f switches were doubled to W 28 (dummies W 14). At ss_cold, fast range, nothing improved (+7.1 mV at the end of the pulse after a one, +13.6 to +15.3 mV 150 ns later), so the switch resistance is not what limits there, and the switches went back to W 14.

## Status
Attempt 3 is delivered. The dump meets its 2 mV figure at tt (slow range) and ff_hot (fast range) but misses it at ss_cold in the fast range by about 14 mV.

During the ss_cold pulse the four joined nodes are lifted by about 35 mV by the dump edge, and the output difference then decays with a time constant near 60 ns that does not follow the switch width. The likely cause is the amplifier itself, whose output current still follows the summing-node difference through the joined switches while its internal nodes recover. The next steps are to look at the folding nodes and the common-mode loop during the pulse, and to consider holding the amplifier's output current off (its cascodes) for the length of the pulse.
