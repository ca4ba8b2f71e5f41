# brodem_core: input pair body in the wrong well

## What failed
The first LVS of the drawn core (`signoff run signoff/brodem_core.toml --only lvs`) matched every device but one net. The schematic's `xota/cs` carried the bodies of the two input devices, while the layout put them on `vdd` with every other pfet.

## Cause
The input pair of brodem_ota_core has its bodies tied to its common source (`cs`). The first floorplan drew the pair in a pfet row whose well is tapped to `vdd`.

## Fix
The pair and its two dummies now have a row and a well of their own, tapped to `cs`. The dummies are tied to `cs` on every terminal, so they are still shorted. The next LVS matched 197 devices and 26 ports.
