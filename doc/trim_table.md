# Trim table

Made by benches/trim_table.py (run by `make trim-table`) on commit aea4469 from the 48 threshold runs of the .ci/run on a clean clone of aea4469.

48 runs read, 0 missing or unreadable.
Trimmed threshold within 47% to 53% in 48 of 48; 48.09% to 51.75% after trim against 47.54% to 57.46% at code 8.
