# brodem_ota: dump residue

The dump joins all four integrator nodes (sump, sumn, outp, outn) for the length of the dump pulse. Each of the four joins is a transmission gate of an nfet_01v8_lvt of W 14 (two fingers of 7) and a pfet_01v8_lvt of W 32 (four fingers of 8), both at L 0.35. The pair stays under 15 kOhm at ss_cold for any common mode from 0.3 to 0.75 V. Half-size nfet dummies on the summing nodes take back part of the nfet channel charge.

## What failed
In the function testbench at tt, slow range, the integrator still carried +31 to +40 mV after a one and -5 to -6 mV after a zero, 150 ns after the dump ended (about 6% duty of memory). At ss_cold in the fast range, most of the held value survived the dump.

With the nfet-only switches of attempts 1 to 4, the residue at ss_cold was still +13.6 to +15.3 mV after a one and -0.3 to -0.5 mV after a zero in the fast range. The function testbench at ss_cold gave residue_one_mv = 15.0 and residue_zero_mv = -1.4 in the fast range and 37.8 and -17.1 in the slow range.

## Cause
The memory is the differential voltage left across the two C_f when the dump ends, (sump - outn) - (sumn - outp). The amplifier cannot change that charge after release, so it appears one for one in the next held value. Probing a 30 us transient of the whole macro at ss_cold, fast range, showed that no branch of the amplifier saturates or collapses. During and after the pulse the folding nodes move by under 30 mV, the tail node follows the input common mode by 30 to 50 mV, and cmfb moves by about 15 mV, so the amplifier's recovery is not what limits.

The switches are. The nfet_01v8_lvt switch sits at the edge of conduction at ss_cold, and its R_on rises by about a decade per 50 mV of source voltage:

| Source voltage at ss_cold | nfet W 14, L 0.35 (kOhm) | pfet W 32, L 0.35 (kOhm) | both (kOhm) |
|---|---|---|---|
| 0.45 V | 3.4 | 222 | 3.4 |
| 0.50 V | 11.3 | 61 | 9.5 |
| 0.525 V | 23 | 34 | 13.7 |
| 0.55 V | 50 | 20 | 14.1 |
| 0.60 V | 267 | 7.4 | 7.2 |
| 0.65 V | 1610 | 3.3 | 3.3 |

The 13 kOhm of the sizing was taken at 0.50 V. In the transient the common mode sits at 0.52 to 0.56 V when the pulse starts in the fast range (0.55 to 0.60 V in the slow range), and the rising dump edge lifts all four nodes by another 20 to 35 mV through the switch gates. The switches therefore conducted 50 to several hundred kOhm, and the C_f difference decayed with an effective time constant near 90 ns in the fast range. Doubling the width (attempt 4) also doubled the lift from the gate edge, which cost about as much R_on as the width gained.

## Fix
We made five attempts. Attempts 1 to 4 were each checked in a shortened function deck (first 100 us at tt, slow range, and first 30 us at ss_cold, fast range). Attempt 5 was checked in the same 30 us deck (72 us in the slow range) at every corner and in both ranges, and then in the function testbench.

1. Dump switches of nfet_01v8_lvt, W 14, L 0.35, with half-size dummies on the summing nodes. At tt, slow range, the residue was +14.3 mV after a one and +12.1 mV after a zero, because the differential left on the summing nodes at release moved onto C_f.
2. A third switch of the same size shorts outp to outn. At tt, slow range, the residue was +9.6 mV after either symbol (under 0.2 mV apart). At ss_cold, fast range, it still gave +13.6 mV after a one and -3.7 mV after a zero.
3. A fourth switch shorts sump to sumn. At ff_hot, fast range, the residue was under 1 mV apart after ones and zeros. At ss_cold, fast range, it was still +13.6 to +15.3 mV after a one and -0.3 to -0.5 mV after a zero.
4. The C_f switches were doubled to W 28 (dummies W 14). At ss_cold, fast range, nothing improved, and the switches went back to W 14.
5. Every switch got a pfet_01v8_lvt of W 32, L 0.35 in parallel, gated by dump_b. A first try with pfet W 40 and half-size pfet dummies on dump also worked, but slowed the rising edge of dump from 31 to 46 ns at ss_cold and cut the pulse by 6 ns. Without pfet dummies the dump edges are unchanged (32 ns rise at ss_cold), and the pfet's hole charge offsets part of the nfet's at release.

With attempt 5, the C_f difference between a history of one and of zero falls below 1 mV 105 ns after the dump crosses half supply at ss_cold (fast range) and within 20 ns at tt and ff_hot. The decay starts about 20 ns late at ss_cold because of the 32 ns rising edge of dump, and then has a time constant near 17 ns. The present pulse (about 175 ns at ss_cold in our runs, 143 ns at tt and 100 ns at ff_hot) is therefore enough, with about 50 ns to spare at ss_cold. A longer pulse is not needed.

## Results
outp - outn 150 ns after the dump ends, shortened decks of the whole macro at code 8. Memory is the largest residue after a one minus the smallest after a zero.

| Corner, range | after a one (mV) | after a zero (mV) | after 50% (mV) | memory (mV) |
|---|---|---|---|---|
| tt, slow | +8.65 | +8.98 | +8.93 to +9.00 | -0.34 |
| tt, fast | +8.75 | +8.86 | +8.61 to +8.79 | -0.11 |
| ss_cold, slow | +7.99 | +8.28 | +8.06 to +8.11 | -0.29 |
| ss_cold, fast | +8.41 to +8.44 | +8.56 to +8.57 | +8.31 to +8.46 | -0.13 |
| ff_hot, slow | +10.27 | +9.87 | +10.14 to +10.35 | +0.40 |
| ff_hot, fast | +8.98 | +9.08 to +9.09 | +8.82 to +9.01 | -0.10 |

The common 8 to 10 mV is the amplifier's lag under the down-ramp current and, in the fast range, the ramp itself during the 150 ns. Every symbol sees it, and trim takes it out with the rest of the dead time. At ss_cold, fast range, the figures moved by under 0.05 mV with a 5 ns maximum step and with trapezoidal integration.

In the function testbench the residues are:

| Corner, range | residue_one_mv | residue_zero_mv |
|---|---|---|
| tt, slow | 8.648 | 8.988 |
| tt, fast | 8.756 | 8.859 |
| ss_cold, slow | 8.030 | 8.282 |
| ss_cold, fast | 8.436 | 8.567 |

The loop figures did not move (see the results note).

## Load on the pulse generator
dump drives the four nfet gates and the input of the dump_b buffer, as before. dump_b now drives the four pfet gates (about 45 um2 of gate) besides the two nfet dummies. With the present buffer its edges at ss_cold are 8 ns rising and 11 ns falling, and the dump width did not change.
