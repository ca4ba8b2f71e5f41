# Trim table

Made by benches/trim_table.py (run by `make trim-table`) on commit b62a6cf from the 48 threshold runs of the .ci/run on a clean clone of e0b64d3.

48 runs read, 0 missing or unreadable.
Trimmed threshold within 47% to 53% in 48 of 48; 48.78% to 51.77% after trim against 47.35% to 57.53% at code 8.
