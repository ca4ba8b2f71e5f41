# brodem_ota: stability, headroom and noise

The amplifier is the folded cascode of the first cut. The dump now joins all four integrator nodes through nfet_01v8_lvt switches of W 14, L 0.35 (about 13 kOhm at ss_cold), with half-size dummies on the summing nodes.

| Corner, range | ota_pm_deg | cmfb_pm_deg | DC gain (dB) | OTA / CMFB unity gain at rest (kHz) | lowest Vds (mV) | threshold_rms_pct |
|---|---|---|---|---|---|---|
| tt, slow | 73.5 | 57.6 | 66.0 | 754 / 136 | 146.7 (top source) | 0.124 |
| tt, fast | 71.5 | 55.4 | 60.7 | 2548 / 391 | 139.4 (nfet cascode) | 0.158 |
| ss_cold, slow | 73.9 | 56.7 | 66.6 | 764 / 137 | 137.4 (top source) | 0.108 |
| ss_cold, fast | 72.3 | 58.4 | 61.6 | 2558 / 438 | 105.8 (CMFB tail) | 0.134 |
| ff_hot, slow | 77.3 | 65.8 | 59.5 | 726 / 168 | 86.6 (nfet cascode) | 0.149 |
| ff_hot, fast | 72.5 | 57.5 | 58.0 | 2471 / 393 | 97.3 (nfet cascode) | 0.188 |

Open points:
- The DC gain is 59.5 dB (slow) and 58.0 dB (fast) at ff_hot, against 60 dB.
- At ff_hot the nfet cascodes keep 87 to 97 mV. The 100 mV rule holds at ss_cold.
- The output common mode sits 12 mV above vref at rest at tt, and the shortened function decks show it about 35 mV below vref at ss_cold and 75 mV below at ff_hot.
- The dump residue misses its figure at ss_cold in the fast range (see the dump residue note).
