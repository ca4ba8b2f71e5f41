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


SAMPLE_LOG = """model_code8_pct = 50.4733
comparator_mv = -10.912
rounds = 2
transistor_code8_after40_pct = 50.461
interpolated_error_pct = 0.013
threshold_error_pct = 0.263
"""


def write_sample(folder, corner, range_, sample, text=SAMPLE_LOG):
    suffix = f"_sample_{sample}" if sample else ""
    run = folder / corner / "spec" / "model" / f"{corner}_range_{range_}.0{suffix}"
    run.mkdir(parents=True)
    (run / "command.log").write_text(text)


def test_sample_figures_are_read_from_each_run(tmp_path):
    write_sample(tmp_path, "tt", 1, 0)
    write_sample(tmp_path, "tt", 0, 2, SAMPLE_LOG.replace("0.263", "0.91"))
    found, failed = sweep.collect_samples(str(tmp_path), ["tt"], 2)
    assert found[("tt", 1, 0)]["threshold_error_pct"] == pytest.approx(0.263)
    assert found[("tt", 1, 0)]["comparator_mv"] == pytest.approx(-10.912)
    assert found[("tt", 0, 2)]["threshold_error_pct"] == pytest.approx(0.91)
    # the four runs not made are listed, not skipped
    assert len(failed) == 4 and all("no single model run" in line for line in failed)
    text = sweep.sample_record(found, failed, ["tt"], 2, "abc1234")
    assert "the largest row figure is 0.910% (tt, range 0, sample 2)" in text and text.count("Failed:") == 4


@pytest.mark.parametrize("text", [SAMPLE_LOG.replace("rounds = 2\n", ""),
                                  SAMPLE_LOG.replace("0.263", "n/a"),
                                  SAMPLE_LOG + "threshold_error_pct = 0.5\n"])
def test_a_sample_run_missing_or_garbling_a_figure_fails(tmp_path, text):
    write_sample(tmp_path, "tt", 1, 0, text)
    found, failed = sweep.collect_samples(str(tmp_path), ["tt"], 0)
    assert not found
    assert len(failed) == 2  # the garbled run and range 0's missing one


@pytest.mark.parametrize("first, second, worst", [("0.263", "0.91", "sample 2"), ("0.91", "0.263", "sample 1")])
def test_the_largest_row_figure_is_found_in_either_order(tmp_path, first, second, worst):
    write_sample(tmp_path, "ff_hot", 1, 1, SAMPLE_LOG.replace("0.263", first))
    write_sample(tmp_path, "ff_hot", 1, 2, SAMPLE_LOG.replace("0.263", second))
    found, _ = sweep.collect_samples(str(tmp_path), ["ff_hot"], 2)
    assert f"0.910% (ff_hot, range 1, {worst})" in sweep.sample_record(found, [], ["ff_hot"], 2, "abc1234")
