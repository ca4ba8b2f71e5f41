import os

import pytest

from benches import calbench
from benches.calbench import BenchError

SWEEP = os.path.join(os.path.dirname(__file__), "cases", "calbench_sweep.csv")


def sweep_lines():
    with open(SWEEP) as handle:
        return handle.read().splitlines()


def write_sweep(folder, lines):
    path = folder / "sweep.csv"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def bench_text(results, failures=None):
    lines = [f"case {index} tt_range0_random{index} offset 0.1 code 8 accepted 8 {result}"
             for index, result in enumerate(results, start=1)]
    lines.append(f"failures = {results.count('FAIL') if failures is None else failures}")
    return "\n".join(lines) + "\n"


# SWEEP READER
def test_sweep_thresholds():
    curves = calbench.read_sweep(SWEEP)
    assert sorted(curves) == [(corner, range_) for corner in ("ff_hot", "ss_cold", "tt") for range_ in (0, 1)]
    tt_slow = curves[("tt", 0)].thresholds
    assert len(tt_slow) == 16
    assert tt_slow[0] == pytest.approx(38.4)
    assert tt_slow[8] == pytest.approx(48.0)
    assert tt_slow[15] == pytest.approx(56.4)
    centres = {key: curve.thresholds[8] for key, curve in curves.items()}
    assert centres == pytest.approx({("tt", 0): 48.0, ("tt", 1): 44.6, ("ss_cold", 0): 49.0,
                                     ("ss_cold", 1): 46.0, ("ff_hot", 0): 47.0, ("ff_hot", 1): 43.5})


def test_sweep_sigma_is_worst_code_in_either_order():
    curves = calbench.read_sweep(SWEEP)
    assert curves[("tt", 0)].sigma == pytest.approx(0.25)  # worst at code 3
    assert curves[("tt", 1)].sigma == pytest.approx(0.30)  # worst at code 13
    assert curves[("ss_cold", 0)].sigma == pytest.approx(0.10)


def test_sweep_rows_in_any_order(tmp_path):
    lines = sweep_lines()
    path = write_sweep(tmp_path, [lines[0]] + lines[:0:-1])
    assert calbench.read_sweep(path)[("tt", 0)].thresholds[3] == pytest.approx(42.0)


def test_missing_sweep_raises(tmp_path):
    with pytest.raises(BenchError):
        calbench.read_sweep(str(tmp_path / "absent.csv"))


def drop(lines, prefix):
    return [line for line in lines if not line.startswith(prefix)]


def swap_field(lines, row, field, text):
    lines = list(lines)
    fields = lines[row].split(",")
    fields[field] = text
    lines[row] = ",".join(fields)
    return lines


GARBLED = {
    "empty": lambda lines: [],
    "header": lambda lines: ["corner,range,code,model,noise_rms_pct,transistor_pct"] + lines[1:],
    "no_corner": lambda lines: drop(lines, "ff_hot,"),
    "no_range": lambda lines: drop(lines, "ss_cold,1,"),
    "no_code": lambda lines: drop(lines, "tt,1,15,"),
    "repeated": lambda lines: lines + [lines[5]],
    "unknown_corner": lambda lines: swap_field(lines, 1, 0, "sf_cold"),
    "range_2": lambda lines: swap_field(lines, 1, 1, "2"),
    "code_16": lambda lines: swap_field(lines, 16, 2, "16"),
    "text_threshold": lambda lines: swap_field(lines, 3, 3, "fast"),
    "nan_threshold": lambda lines: swap_field(lines, 3, 3, "nan"),
    "empty_threshold": lambda lines: swap_field(lines, 3, 3, ""),
    "negative_noise": lambda lines: swap_field(lines, 4, 4, "-0.1"),
    "text_transistor": lambda lines: swap_field(lines, 9, 5, "n/a"),
    "extra_field": lambda lines: lines[:2] + [lines[2] + ",1"] + lines[3:],
    "short_row": lambda lines: lines[:2] + [",".join(lines[2].split(",")[:4])] + lines[3:],
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_sweep_raises(tmp_path, name):
    path = write_sweep(tmp_path, GARBLED[name](sweep_lines()))
    with pytest.raises(BenchError):
        calbench.read_sweep(path)


# CASES
def offsets_of(cases, corner, range_):
    prefix = f"{corner}_range{range_}_"
    return {case.label[len(prefix):]: case for case in cases if case.label.startswith(prefix)}


def test_case_offsets_reach_both_ends():
    cases = calbench.make_cases(calbench.read_sweep(SWEEP))
    assert len(cases) == 6 * (6 + calbench.RANDOM_OFFSETS)
    tt_slow = offsets_of(cases, "tt", 0)
    assert tt_slow["model"].offset == 0.0
    assert tt_slow["centre_at_50"].offset == pytest.approx(2.0)
    assert tt_slow["code0"].offset == pytest.approx(11.0)  # between 38.4 and 39.6
    assert tt_slow["code15"].offset == pytest.approx(-7.0)  # 56.4 lands at 49.4
    assert tt_slow["below_reach"].offset == pytest.approx(13.6)
    assert tt_slow["above_reach"].offset == pytest.approx(-8.4)
    assert tt_slow["code0"].sigma == pytest.approx(0.25)
    for curve_cases in (offsets_of(cases, corner, range_) for corner in calbench.CORNERS for range_ in (0, 1)):
        code0, code15 = curve_cases["code0"], curve_cases["code15"]
        assert code0.thresholds[0] + code0.offset < 50.0 < code0.thresholds[1] + code0.offset
        assert code15.thresholds[15] + code15.offset < 50.0
        assert min(curve_cases["below_reach"].thresholds) + curve_cases["below_reach"].offset > 50.0
        assert max(curve_cases["above_reach"].thresholds) + curve_cases["above_reach"].offset < 50.0


def test_cases_repeat_and_seeds_differ():
    curves = calbench.read_sweep(SWEEP)
    first, second = calbench.make_cases(curves), calbench.make_cases(curves)
    assert [case.offset for case in first] == [case.offset for case in second]
    assert len({case.seed for case in first}) == len(first)


def test_case_file_fields(tmp_path):
    cases = calbench.make_cases(calbench.read_sweep(SWEEP))
    path = tmp_path / "cases.txt"
    calbench.write_cases(cases, str(path))
    lines = path.read_text().splitlines()
    assert len(lines) == len(cases)
    fields = lines[1].split()
    assert len(fields) == 4 + 16
    assert fields[0] == cases[1].label
    assert float(fields[1]) == pytest.approx(cases[1].offset, abs=1e-6)
    assert float(fields[2]) == pytest.approx(0.25)
    assert [float(value) for value in fields[4:]] == pytest.approx(cases[1].thresholds)


# SIMULATOR OUTPUT
def test_bench_summary():
    assert calbench.parse_bench(bench_text(["pass", "FAIL", "pass", "FAIL"]), 4) == 2
    assert calbench.parse_bench("- V e r i l a t i o n\n" + bench_text(["pass", "pass"]), 2) == 0


@pytest.mark.parametrize("text", [
    "case 1 tt_range0_model offset 0 code 8 accepted 8 pass\n",
    bench_text(["pass"]).replace("failures = 0", "failures = none"),
    bench_text(["pass"]).replace("failures = 0", "failures = 0 cases"),
    bench_text(["pass"]) + "failures = 0\n",
    bench_text(["pass"], failures=1),
    bench_text(["pass"]).replace("pass", "passed"),
])
def test_garbled_bench_summary_raises(text):
    with pytest.raises(BenchError):
        calbench.parse_bench(text, 1)


def test_bench_summary_case_count():
    with pytest.raises(BenchError):
        calbench.parse_bench(bench_text(["pass", "pass"]), 3)


def test_reset_summary():
    assert calbench.parse_reset("after reset: trim 1000 done 0\nunknown_outputs = 3\n") == 3


@pytest.mark.parametrize("text", ["", "unknown_outputs = x\n", "unknown_outputs = 1\nunknown_outputs = 0\n"])
def test_garbled_reset_summary_raises(text):
    with pytest.raises(BenchError):
        calbench.parse_reset(text)


# COMMAND
def test_missing_tool_raises():
    with pytest.raises(BenchError):
        calbench.check_tools(("iverilog", "no_such_simulator"))


def test_missing_sweep_fails_the_command(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert calbench.main([str(tmp_path / "absent.csv")]) != 0


def test_icarus_bench_passes(tmp_path):
    cases = calbench.make_cases(calbench.read_sweep(SWEEP))
    assert calbench.bench_failures(cases, str(tmp_path), simulators=("icarus",)) == 0
    assert "failures = 0" in (tmp_path / "icarus" / "run.log").read_text().splitlines()
