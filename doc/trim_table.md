# Trim table

Made by benches/trim_table.py (run by `make trim-table`) on commit 764f5e8 from the 48 threshold runs of the .ci/run on a clean clone of 764f5e8.

48 runs read, 0 missing or unreadable.
Trimmed threshold within 47% to 53% in 48 of 48; 48.85% to 51.67% after trim against 47.33% to 57.50% at code 8.
