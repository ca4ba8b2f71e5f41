# brodem_core: first DRC pass

The first layout that matched in LVS had these errors in `signoff run signoff/brodem_core.toml --only drc`. Each was mended in layout/brodem_core.py and the next run gave zero errors in Magic and in the kit's KLayout deck.

| Rule | Cause | Fix |
|---|---|---|
| licon.7, li.5 (tap rail) | the first tap contact sat 0.115 um from the tap's end | the rail's contacts start 0.3 um in |
| capm.11 | capm was 0.54 um from the other side's m3 bus and 0.74 um from the neighbouring plate, against 1.34 um | 1.2 um between plates and between a plate and any bus |
| capm.2b | bottom plates 0.6 um apart, against 1.2 um | same as above |
| m3.3d, met3.3d | plates wider than 3 um need 0.4 um | same as above |
| x.1b off grid | a plate of 8.035 um halved to an off-grid tab centre | centre rounded down to the 5 nm grid |
| LU.3 | 16 um pfet fingers put pdiff 17 um from the well tap | those devices are drawn with 8 um fingers (same W and L in total) |

Before that, the first extraction had every spine line open, because the channel tracks reached the spine without a via2. The tracks now end in one.
