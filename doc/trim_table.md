# Trim table

Made by benches/trim_table.py (run by `make trim-table`) on commit a884244 from the 48 threshold runs of .ci/run on a clean clone of dc9508f (signoff run signoff/brodem.toml).

48 runs read, 0 missing or unreadable.
Trimmed threshold within 47% to 53% in 45 of 48; 42.93% to 51.63% after trim against 34.97% to 52.60% at code 8.
