import os

import pytest

from benches import sweep, trim_table

CASES = os.path.join(os.path.dirname(__file__), "cases")


# TRIM TABLE

def test_trim_log_gives_code_and_thresholds():
    values = trim_table.read_log(os.path.join(CASES, "trim_runs", "spec", "threshold", "tt_range_1_sample_2",
                                              "command.log"))
    assert values == {"code": 14, "predicted_pct": 49.6318, "untrimmed_pct": 41.377, "trimmed_pct": 49.782}


def test_trim_table_orders_runs_and_lists_the_missing(tmp_path):
    rows, missing = trim_table.collect([os.path.join(CASES, "trim_runs")])
    assert [row[:3] for row in rows] == [("tt", 0, 1), ("tt", 1, 2)]
    assert rows[0][3]["trimmed_pct"] == 49.466 and rows[1][3]["code"] == 14
    assert len(missing) == 3 * 2 * 8 - 2


@pytest.mark.parametrize("text", ["code = 8\nuntrimmed_pct = 49.4\ntrimmed_pct = 49.4\n",
                                  "code = 8\npredicted_pct = 49\nuntrimmed_pct = x\ntrimmed_pct = 49\n",
                                  "code = 16\npredicted_pct = 49\nuntrimmed_pct = 49\ntrimmed_pct = 49\n",
                                  "code = 8\ncode = 9\npredicted_pct = 49\nuntrimmed_pct = 49\ntrimmed_pct = 49\n"])
def test_garbled_trim_log_fails(tmp_path, text):
    path = tmp_path / "command.log"
    path.write_text(text)
    with pytest.raises(ValueError):
        trim_table.read_log(str(path))


def test_missing_trim_log_fails(tmp_path):
    with pytest.raises(OSError):
        trim_table.read_log(str(tmp_path / "command.log"))


# SWEEP

def test_transistor_file_is_read(tmp_path):
    path = tmp_path / "transistor.txt"
    path.write_text("8 0.4 0.443760\n8 0.6 0.445000\n15 0.4 0.540000\n")
    assert sweep.read_transistor(str(path)) == {(8, 0.4): 0.44376, (8, 0.6): 0.445, (15, 0.4): 0.54}


@pytest.mark.parametrize("text", ["", "8 0.4\n", "8 0.4 x\n"])
def test_garbled_transistor_file_fails(tmp_path, text):
    path = tmp_path / "transistor.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        sweep.read_transistor(str(path))


def test_sweep_without_runs_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        sweep.run_folder(str(tmp_path), "tt", 0)
