# Model: core bench with driven strobes

The first core bench of the model drove the dump and envd from ideal sources, with 500 ns dumps and the
decision block's holds tracking throughout, and read the lag and the dump's residue from the intercepts
of ramps started in each direction after a dump.

At tt, fast range, on the extracted core (nominal die) it gave a lag of 344 ns and a residue of -1.74 mV.
Without a settling term the model put the code-8 threshold at 44.23%, against 44.23% to 44.53% from the
transistor search, but the same bench showed that the output is still 5.25 mV from its settled line when
sample falls 190 ns after envd turns the ramp down. Adding that term moved the model to 45.08%, outside
the bracket. The held value of a 50% symbol in the whole macro was 34.0 mV, while the ideal-strobe
parts predicted 29.9 mV with the settling and 35.1 mV without it, so one of the parts was wrong by about
4 mV.

The cause was the ideal dump. After the pulse generator's 150 ns dump the output starts 2 to 3.5 mV
higher than after the bench's 500 ns dump with its 5 ns edges (100 ns after release: 14.1 mV in the
macro against 10.0 to 12.6 mV in the bench).

Fix: the core bench now runs the bias, core, pulse generator and decision block together, with only envd
driven (2.5 ns edges, as the slicer gives them at tt), and takes the lag from the settled lines on both
sides of the turn up, the residue from the settled down line after the real dump, and the settling at
the real sample edge. At the same corner it gives a lag of 320 ns, a residue of +0.35 mV and a settling
of -3.74 mV, a held value of 33.6 mV for a 50% symbol (34.0 mV in the macro) and a code-8 threshold of
44.53%.
