import argparse
import csv
import math
import os
import random
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "brodem_cal.sv")
BENCH = os.path.join(ROOT, "tb", "brodem_cal_tb.sv")
RESET_BENCH = os.path.join(ROOT, "tb", "brodem_cal_reset_tb.sv")
DEFAULT_SWEEP = os.path.join(ROOT, "doc", "threshold_sweep.csv")

HEADER = ["corner", "range", "code", "model_pct", "noise_rms_pct", "transistor_pct"]
CORNERS = ("tt", "ss_cold", "ff_hot")
RANGES = (0, 1)
CODES = 16
CENTRE_CODE = 8

OFFSET_SEED = 11
RANDOM_OFFSETS = 4
BEYOND_PCT = 2.0  # how far past either end of the trim's reach
RUN_SECONDS = 600

SUMMARY = re.compile(r"failures = (\d+)")
UNKNOWNS = re.compile(r"unknown_outputs = (\d+)")
CASE_LINE = re.compile(r"case \d+ \S+ .* (pass|FAIL)")


class BenchError(Exception):
    pass


@dataclass
class Curve:
    thresholds: list  # model threshold per code, % duty
    sigma: float  # largest noise of the curve's codes, % duty rms


@dataclass
class Case:
    label: str
    offset: float
    sigma: float
    seed: int
    thresholds: list


# SWEEP
def _number(text, what, line):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"line {line}: {what} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"line {line}: {what} is {text}")
    return value


def _integer(text, allowed, what, line):
    try:
        value = int(text)
    except ValueError:
        raise BenchError(f"line {line}: {what} '{text}' is not an integer") from None
    if value not in allowed:
        raise BenchError(f"line {line}: {what} {value} is out of range")
    return value


def read_sweep(path):
    """Model thresholds per (corner, range), with every corner, range and code present once."""
    if not os.path.isfile(path):
        raise BenchError(f"no threshold sweep at {path}")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))

    if not rows or [field.strip() for field in rows[0]] != HEADER:
        raise BenchError(f"{path}: header is not {','.join(HEADER)}")

    found = {}
    for line, row in enumerate(rows[1:], start=2):
        if not row or all(not field.strip() for field in row):
            continue
        if len(row) != len(HEADER):
            raise BenchError(f"{path} line {line}: {len(row)} fields, not {len(HEADER)}")
        corner, range_, code, model, noise, transistor = (field.strip() for field in row)
        if corner not in CORNERS:
            raise BenchError(f"{path} line {line}: unknown corner '{corner}'")
        range_ = _integer(range_, RANGES, "range", line)
        code = _integer(code, range(CODES), "code", line)
        model = _number(model, "model_pct", line)
        noise = _number(noise, "noise_rms_pct", line)
        if noise < 0:
            raise BenchError(f"{path} line {line}: negative noise")
        if transistor:
            _number(transistor, "transistor_pct", line)
        key = (corner, range_, code)
        if key in found:
            raise BenchError(f"{path} line {line}: {corner} range {range_} code {code} repeated")
        found[key] = (model, noise)

    curves = {}
    for corner in CORNERS:
        for range_ in RANGES:
            missing = [code for code in range(CODES) if (corner, range_, code) not in found]
            if missing:
                raise BenchError(f"{path}: {corner} range {range_} lacks codes {missing}")
            points = [found[(corner, range_, code)] for code in range(CODES)]
            curves[(corner, range_)] = Curve([model for model, _ in points], max(noise for _, noise in points))
    return curves


# CASES
def curve_offsets(curve, generator):
    """Offsets added to every code's threshold, by name."""
    low, high = min(curve.thresholds), max(curve.thresholds)
    first, second = curve.thresholds[0], curve.thresholds[1]
    last, before_last = curve.thresholds[-1], curve.thresholds[-2]
    offsets = {
        "model": 0.0,
        "centre_at_50": 50.0 - curve.thresholds[CENTRE_CODE],
        "code0": 50.0 - (first + second) / 2,
        "code15": 50.0 - last - (last - before_last) / 2,
        "below_reach": 50.0 - low + BEYOND_PCT,
        "above_reach": 50.0 - high - BEYOND_PCT,
    }
    for index in range(RANDOM_OFFSETS):
        offsets[f"random{index}"] = generator.uniform(50.0 - high - 1.0, 50.0 - low + 1.0)
    return offsets


def make_cases(curves):
    generator = random.Random(OFFSET_SEED)
    cases = []
    for (corner, range_), curve in sorted(curves.items(), key=lambda item: (CORNERS.index(item[0][0]), item[0][1])):
        for name, offset in curve_offsets(curve, generator).items():
            seed = len(cases) + 1
            cases.append(Case(f"{corner}_range{range_}_{name}", offset, curve.sigma, seed, curve.thresholds))
    return cases


def write_cases(cases, path):
    with open(path, "w") as handle:
        for case in cases:
            thresholds = " ".join(f"{value:.6f}" for value in case.thresholds)
            handle.write(f"{case.label} {case.offset:.6f} {case.sigma:.6f} {case.seed} {thresholds}\n")


# SIMULATOR OUTPUT
def parse_bench(text, cases):
    """Failures printed by the self-checking bench, held against its own case lines."""
    summaries = [line for line in text.splitlines() if line.startswith("failures")]
    if len(summaries) != 1:
        raise BenchError(f"{len(summaries)} failure summaries in the bench output, not one")
    match = SUMMARY.fullmatch(summaries[0].strip())
    if not match:
        raise BenchError(f"garbled summary '{summaries[0]}'")
    failures = int(match.group(1))

    results = []
    for line in text.splitlines():
        if line.startswith("case"):
            found = CASE_LINE.fullmatch(line.strip())
            if not found:
                raise BenchError(f"garbled case line '{line}'")
            results.append(found.group(1))
    if len(results) != cases:
        raise BenchError(f"{len(results)} case lines for {cases} cases")
    if results.count("FAIL") != failures:
        raise BenchError(f"summary says {failures} failures, case lines {results.count('FAIL')}")
    return failures


def parse_reset(text):
    lines = [line for line in text.splitlines() if line.startswith("unknown_outputs")]
    if len(lines) != 1:
        raise BenchError(f"{len(lines)} unknown_outputs lines in the reset test output, not one")
    match = UNKNOWNS.fullmatch(lines[0].strip())
    if not match:
        raise BenchError(f"garbled reset summary '{lines[0]}'")
    return int(match.group(1))


# RUNS
def check_tools(names=("iverilog", "vvp", "verilator")):
    missing = [name for name in names if shutil.which(name) is None]
    if missing:
        raise BenchError(f"missing tools: {', '.join(missing)}")


def run(command, log, cwd):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran past {RUN_SECONDS} s") from None
    with open(log, "w") as handle:
        handle.write(result.stdout)
        handle.write(result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}, see {log}")
    return result.stdout


def icarus(sources, top, folder, plusargs=()):
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, f"{top}.vvp")
    run(["iverilog", "-g2012", "-s", top, "-o", image, *sources], os.path.join(folder, "build.log"), folder)
    return run(["vvp", "-n", image, *plusargs], os.path.join(folder, "run.log"), folder)


def verilator(sources, top, folder, plusargs=()):
    os.makedirs(folder, exist_ok=True)
    objects = os.path.join(folder, "obj")
    command = ["verilator", "--binary", "-j", "2", "--timescale", "1ns/1ps", "--top-module", top, "--Mdir", objects, "-o", top, *sources]
    run(command, os.path.join(folder, "build.log"), folder)
    return run([os.path.join(objects, top), *plusargs], os.path.join(folder, "run.log"), folder)


def bench_failures(cases, folder, simulators=("icarus", "verilator")):
    case_path = os.path.join(folder, "cases.txt")
    write_cases(cases, case_path)
    runners = {"icarus": icarus, "verilator": verilator}
    total = 0
    for name in simulators:
        text = runners[name]([RTL, BENCH], "brodem_cal_tb", os.path.join(folder, name), [f"+cases={case_path}"])
        total += parse_bench(text, len(cases))
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description="calibration search bench in Icarus and Verilator")
    parser.add_argument("sweep", nargs="?", default=DEFAULT_SWEEP, help="threshold sweep CSV")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(os.getcwd(), "build", "calbench")
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)

    try:
        check_tools()
        cases = make_cases(read_sweep(args.sweep))
        failures = bench_failures(cases, folder)
        unknowns = parse_reset(icarus([RTL, RESET_BENCH], "brodem_cal_reset_tb", os.path.join(folder, "reset")))
    except BenchError as error:
        print(f"calbench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
