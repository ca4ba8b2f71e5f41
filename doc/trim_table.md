# Trim table

Made by benches/trim_table.py (run by `make trim-table`) on commit d009aee from the 48 threshold runs of the .ci/run on a clean clone of d009aee.

48 runs read, 0 missing or unreadable.
Trimmed threshold within 47% to 53% in 48 of 48; 48.82% to 51.78% after trim against 47.51% to 57.55% at code 8.
