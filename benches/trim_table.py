"""Trim code of every corner, range and mismatch sample, with the thresholds before and after trim.

Reads the threshold bench's runs from a signoff run (--runs, the folder that holds spec/threshold),
or makes them with `signoff sim ... threshold --samples 8` for each corner. Writes doc/trim_table.csv,
doc/trim_table.png and doc/trim_table.md (the run's record).
"""

import argparse
import glob
import os
import re
import subprocess
import sys

CORNERS = ("tt", "ss_cold", "ff_hot")
SAMPLES = 8
FIGURES = ("code", "predicted_pct", "untrimmed_pct", "trimmed_pct")
FOLDER = re.compile(r"(?P<corner>[a-z_]+)_range_(?P<range>[01])(?:\.0)?_sample_(?P<sample>\d+)$")


def simulate(out, jobs):
    codes = {}
    for corner in CORNERS:
        with open(os.path.join(out, f"{corner}.log"), "w") as log:
            codes[corner] = subprocess.run(["signoff", "sim", "signoff/brodem.toml", "threshold", "--corner", corner,
                                            "--samples", str(SAMPLES), "-j", str(jobs), "--out",
                                            os.path.join(out, corner)], stdout=log, stderr=subprocess.STDOUT).returncode
    return codes


def read_log(path):
    """The trim's code and prediction and both searched thresholds, from one run's command.log."""
    with open(path) as handle:
        text = handle.read()
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if len(found) != 1:
            raise ValueError(f"{path}: {len(found)} lines of {name}")
        values[name] = int(found[0]) if name == "code" else float(found[0])
    if not 0 <= values["code"] <= 15:
        raise ValueError(f"{path}: code {values['code']} out of range")
    return values


def collect(roots):
    """Rows (corner, range, sample, figures or None) of every run folder found, and the missing ones."""
    rows, missing = [], []
    for root in roots:
        for folder in sorted(glob.glob(os.path.join(root, "**", "spec", "threshold", "*_sample_*"), recursive=True)
                             + sorted(glob.glob(os.path.join(root, "spec", "threshold", "*_sample_*")))):
            match = FOLDER.search(os.path.basename(folder))
            if not match:
                continue
            key = (match["corner"], int(match["range"]), int(match["sample"]))
            if any(row[:3] == key for row in rows):
                continue
            try:
                rows.append((*key, read_log(os.path.join(folder, "command.log"))))
            except (OSError, ValueError) as error:
                rows.append((*key, None))
                # the record names the run by its folder under the runs, never by this machine's path
                missing.append(f"{key}: {str(error).replace(root.rstrip(os.sep) + os.sep, '')}")
    for corner in CORNERS:
        for range_ in (0, 1):
            for sample in range(1, SAMPLES + 1):
                if not any(row[:3] == (corner, range_, sample) for row in rows):
                    missing.append(f"{(corner, range_, sample)}: no run")
    order = {corner: index for index, corner in enumerate(CORNERS)}
    rows.sort(key=lambda row: (order.get(row[0], 9), row[1], row[2]))
    return rows, missing


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colours = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:red"}
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner, range_, _, values in rows:
        if values is None:
            continue
        marker = "o" if range_ == 0 else "s"
        axis.plot(values["untrimmed_pct"], values["trimmed_pct"], marker, color=colours.get(corner, "k"),
                  fillstyle="none", markersize=5)
    for corner, colour in colours.items():
        axis.plot([], [], "o", color=colour, fillstyle="none", label=corner)
    axis.plot([], [], "s", color="grey", fillstyle="none", label="fast range (squares)")
    axis.axhspan(47, 53, color="green", alpha=0.1)
    axis.set_xlabel("threshold at code 8 (% duty)")
    axis.set_ylabel("threshold at the trimmed code (% duty)")
    axis.set_title("Every corner, range and mismatch sample")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", help="a signoff build folder that holds the threshold runs")
    parser.add_argument("--out", default="build/trim_table")
    parser.add_argument("--doc", default="doc")
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--source", default="", help="words naming the run, for the record")
    args = parser.parse_args(argv)

    if args.runs:
        roots, codes = [args.runs], {}
    else:
        os.makedirs(args.out, exist_ok=True)
        codes = simulate(args.out, args.jobs)
        roots = [os.path.join(args.out, corner) for corner in CORNERS]
    rows, missing = collect(roots)

    with open(os.path.join(args.doc, "trim_table.csv"), "w") as handle:
        handle.write("corner,range,sample," + ",".join(FIGURES) + "\n")
        for corner, range_, sample, values in rows:
            cells = [str(values[name]) if values else "" for name in FIGURES]
            handle.write(f"{corner},{range_},{sample}," + ",".join(cells) + "\n")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    measured = [values for *_, values in rows if values]
    lines = ["# Trim table", "",
             f"Made by benches/trim_table.py (run by `make trim-table`) on commit {commit or 'unknown'} from "
             + (args.source or ("the threshold runs of `signoff sim` at " + ", ".join(CORNERS) + f", {SAMPLES} samples")) + ".",
             "", f"{len(measured)} runs read, {len(missing)} missing or unreadable."]
    if measured:
        inside = sum(1 for values in measured if 47 <= values["trimmed_pct"] <= 53)
        lines.append(f"Trimmed threshold within 47% to 53% in {inside} of {len(measured)}; "
                     f"{min(v['trimmed_pct'] for v in measured):.2f}% to {max(v['trimmed_pct'] for v in measured):.2f}% "
                     f"after trim against {min(v['untrimmed_pct'] for v in measured):.2f}% to "
                     f"{max(v['untrimmed_pct'] for v in measured):.2f}% at code 8.")
    lines += [f"- {line}" for line in missing]
    lines += [f"- signoff sim at {corner} exited {code}" for corner, code in codes.items() if code]
    with open(os.path.join(args.doc, "trim_table.md"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    if measured:
        plot(rows, os.path.join(args.doc, "trim_table.png"))
    for line in missing:
        print(f"trim-table: {line}", file=sys.stderr)
    return 1 if missing or any(codes.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
