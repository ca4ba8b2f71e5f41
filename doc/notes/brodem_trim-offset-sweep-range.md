# Trim procedure: offset sweep that missed the threshold

The first trim transient took the comparator offset from a fixed sweep of symbols from 46% to 54%
duty at code 8. The code-8 threshold of the fast range sits near 46% before trim (dead time and OTA
lag), and a sample with a comparator offset of one sigma or more moves it below 46%. Every sweep
symbol was then a one, the sweep never bracketed the decision, and the procedure stopped. The
test with a synthetic demodulator whose ramps differ by 10% showed it first.

Fix: the slopes and the dead time come from a first short transient. The code-8 threshold they
predict with no offset centres the second transient, a sweep of 13 symbols at 0.5% steps (about
+/-18 mV of offset). The tests now cover offsets of +/-6 mV and +/-15 mV, and an offset of 60 mV,
beyond the sweep, which must fail.
