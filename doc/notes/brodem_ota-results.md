# brodem_ota: stability, headroom and noise

The amplifier is the folded cascode of the first cut. The dump joins all four integrator nodes through transmission gates (nfet_01v8_lvt W 14 and pfet_01v8_lvt W 32, both L 0.35, under 15 kOhm at ss_cold for any common mode), with half-size nfet dummies on the summing nodes.

Loop figures from the stability testbench with these switches:

| Corner, range | ota_pm_deg | cmfb_pm_deg | DC gain (dB) | OTA / CMFB unity gain at rest (kHz) | lowest Vds of a tail or cascode (mV) |
|---|---|---|---|---|---|
| tt, slow | 74.6 | 61.1 | 66.0 | 701 / 121 | 146.7 (top source) |
| tt, fast | 72.7 | 58.4 | 60.7 | 2383 / 352 | 139.4 (nfet cascode) |
| ss_cold, slow | 75.1 | 60.2 | 66.6 | 706 / 122 | 137.4 (top source) |
| ss_cold, fast | 73.4 | 60.9 | 61.6 | 2374 / 393 | 105.8 (CMFB tail) |
| ff_hot, slow | 78.1 | 68.1 | 59.5 | 681 / 151 | 86.7 (nfet cascode) |
| ff_hot, fast | 73.5 | 60.0 | 58.0 | 2324 / 356 | 97.3 (nfet cascode) |

The noise estimate was taken with the earlier nfet-only dump switches, which are off in that bench as the gates are now:

| Corner, range | threshold_rms_pct |
|---|---|
| tt, slow | 0.124 |
| tt, fast | 0.158 |
| ss_cold, slow | 0.108 |
| ss_cold, fast | 0.134 |
| ff_hot, slow | 0.149 |
| ff_hot, fast | 0.188 |

Open points:
- The DC gain is 59.5 dB (slow) and 58.0 dB (fast) at ff_hot, against 60 dB.
- At ff_hot the nfet cascodes keep 87 to 97 mV. The 100 mV rule holds at ss_cold.
- At ss_cold the output common mode sits 15 to 60 mV above vref when the dump starts in the fast range, and 35 to 100 mV above in the slow range. In the fast range the falling edge of dump takes it about 20 mV below vref. The transmission gates make the dump insensitive to this, but it still uses part of the swing.
