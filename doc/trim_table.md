# Trim table

Made by benches/trim_table.py (run by `make trim-table`) on commit 723f87e from the threshold runs of .ci/run on a clean clone of commit d1b61e3.

45 runs read, 3 missing or unreadable.
Trimmed threshold within 47% to 53% in 45 of 45; 48.78% to 51.67% after trim against 47.43% to 57.47% at code 8.
- ('ff_hot', 0, 5): spec/threshold/ff_hot_range_0_sample_5/command.log: 0 lines of untrimmed_pct
- ('tt', 0, 1): spec/threshold/tt_range_0_sample_1/command.log: 0 lines of untrimmed_pct
- ('tt', 0, 6): spec/threshold/tt_range_0_sample_6/command.log: 0 lines of untrimmed_pct
