# brodem_core: wiring on the summing nodes

## What failed
The first extraction of the drawn core (`signoff extract signoff/brodem_core.toml`) put 328 fF on sump and 342 fF on sumn, of which 102 fF ran between the two summing nodes, and 81 fF between outp and outn. The schematic had carried 20 fF a net. In core_stability at tt the amplifier's unity-gain frequency fell from 753 kHz (schematic) to 323 kHz in the slow range, though the phase margin held at 73.4 deg.

## Cause
The channel tracks were sorted by name, so sump and sumn (and outp and outn) ran side by side through every channel, and their spine lines were neighbours too. The first floorplan also laid the trim arrays and mirrors out in rows up to 430 um long.

## Fix
- Every channel now orders its tracks sump, outn, the rest, outp, sumn, and the spine holds sump, outn, vss, outp, sumn nearest the rows. Each summing node runs beside the output across its own capacitor, where coupling only adds to C_f.
- The trim arrays are folded into four rows a polarity (each row the mirror of the row on the far side of the array's centre), the mirrors into two rows, and the capacitor array is centred over its four spine lines.

The coupling between the summing nodes fell to 42 fF and between the outputs to 42 fF. The totals are now 262 fF (sump), 304 fF (sumn), 266 fF (outp) and 259 fF (outn), about 130 fF of each being coupling to the output across its own capacitor. The core's area fell from 101,300 to 48,534 um2.

## Still open
sumn carries about 20 fF more to ground than sump, and outp about 10 fF more than outn. This asymmetry is common to every code and is trimmed with the other offsets.
