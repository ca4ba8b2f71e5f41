"""Threshold against trim code from the model at every corner and range, with transistor spot checks.

Runs the model bench through `signoff sim` with the spot codes, then writes doc/threshold_sweep.csv,
doc/threshold_vs_code.png, doc/error_probability.png and doc/threshold_sweep.md (the run's record).
With --samples N it runs the bench at code 8 on N mismatch samples of every corner and range
instead, and writes the model's agreement with the transistors per sample to doc/model_samples.csv
and doc/model_samples.md.
"""

import argparse
import glob
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from brodem import model  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
SPOT_CODES = (0, 8, 15)
HEADER = "corner,range,code,model_pct,noise_rms_pct,transistor_pct"


def simulate(out, corners, jobs, samples=0):
    """One signoff sim of the model bench for each corner, run side by side; returns their exit codes.

    With samples, the bench runs at code 8 alone on that many mismatch samples.
    """
    codes = (8,) if samples else SPOT_CODES
    env = dict(os.environ, MODEL_CODES=",".join(str(code) for code in codes))
    extra = ["--samples", str(samples), "--at", "range=0,1"] if samples else []
    running = {}
    for corner in corners:
        folder = os.path.join(out, corner)
        log = open(os.path.join(out, f"{corner}.log"), "w")
        running[corner] = (subprocess.Popen(["signoff", "sim", "signoff/brodem.toml", "model", "--corner", corner,
                                             "-j", str(jobs), "--out", folder, *extra], stdout=log,
                                            stderr=subprocess.STDOUT, env=env), log)
    codes = {}
    for corner, (process, log) in running.items():
        codes[corner] = process.wait()
        log.close()
    return codes


def run_folder(out, corner, range_):
    found = sorted(glob.glob(os.path.join(out, corner, "spec", "model", f"{corner}_range_{range_}*")))
    if len(found) != 1:
        raise FileNotFoundError(f"no single model run of {corner}, range {range_} under {out}")
    return found[0]


def read_transistor(path):
    """{(code, history): duty} from the bench's transistor.txt."""
    values = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) != 3:
                raise ValueError(f"{path}: garbled line {line!r}")
            values[(int(fields[0]), float(fields[1]))] = float(fields[2])
    if not values:
        raise ValueError(f"{path} is empty")
    return values


def collect(out, corners):
    """Rows of the sweep and the parameters of each corner and range."""
    rows, runs = [], {}
    for corner in corners:
        for range_ in (0, 1):
            folder = run_folder(out, corner, range_)
            params = model.load(os.path.join(folder, "model_params.txt"))
            transistor = read_transistor(os.path.join(folder, "transistor.txt"))
            runs[(corner, range_)] = (params, transistor)
            for code in range(16):
                spots = [value for (spot, _), value in transistor.items() if spot == code]
                measured = f"{100 * sum(spots) / len(spots):.3f}" if spots else ""
                rows.append(f"{corner},{range_},{code},{100 * model.threshold(params, code):.3f},"
                            f"{100 * model.sigma_duty(params, code):.4f},{measured}")
    return rows, runs


def plot(runs, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    colours = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:red"}
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for (corner, range_), (params, transistor) in sorted(runs.items()):
        style = "-" if range_ == 0 else "--"
        codes = np.arange(16)
        axis.plot(codes, [100 * model.threshold(params, code) for code in codes], style, color=colours[corner],
                  label=f"{corner}, {'slow' if range_ == 0 else 'fast'} range")
        spot_codes = sorted({code for code, _ in transistor})
        for code in spot_codes:
            for (spot, _), value in transistor.items():
                if spot == code:
                    axis.plot(code, 100 * value, "o", color=colours[corner], markersize=4, fillstyle="none")
    axis.axhline(50, color="grey", linewidth=0.8)
    axis.set_xlabel("trim code")
    axis.set_ylabel("threshold (% duty)")
    axis.set_title("Model (lines) and transistors (circles), nominal die")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "threshold_vs_code.png"))
    plt.close(figure)

    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for (corner, range_), (params, _) in sorted(runs.items()):
        code = min(range(16), key=lambda c: abs(model.threshold(params, c) - 0.5))
        centre = model.threshold(params, code)
        duty = np.linspace(centre - 0.01, centre + 0.01, 201)
        probability = [max(model.error_probability(params, code, value), 1e-12) for value in duty]
        axis.semilogy(100 * duty, probability, "-" if range_ == 0 else "--", color=colours[corner],
                      label=f"{corner}, {'slow' if range_ == 0 else 'fast'} range, code {code}")
    axis.set_ylim(1e-9, 1)
    axis.set_xlabel("duty (%)")
    axis.set_ylabel("probability of a wrong decision")
    axis.set_title("Model, nominal die, at the code nearest 50%")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "error_probability.png"))
    plt.close(figure)


def record(out, corners, codes, runs, commit):
    lines = ["# Threshold sweep", "",
             f"Made by benches/sweep.py (run by `make sweep`), simulated on commit {commit}: `signoff sim signoff/brodem.toml model`",
             f"at {', '.join(corners)} in both ranges, nominal die, with transistor searches at codes "
             f"{', '.join(str(code) for code in SPOT_CODES)}.", "",
             "| corner | range | signoff sim exit | code 0 model / transistors (%) | code 8 | code 15 |",
             "|---|---|---|---|---|---|"]
    for corner in corners:
        for range_ in (0, 1):
            if (corner, range_) not in runs:
                lines.append(f"| {corner} | {range_} | exit {codes.get(corner)}, no result | | | |")
                continue
            params, transistor = runs[(corner, range_)]
            cells = []
            for code in SPOT_CODES:
                spots = "/".join(f"{100 * value:.2f}" for (spot, _), value in sorted(transistor.items()) if spot == code)
                cells.append(f"{100 * model.threshold(params, code):.2f} / {spots or 'none'}")
            lines.append(f"| {corner} | {range_} | {codes.get(corner)} | " + " | ".join(cells) + " |")
    lines += ["", "Transistor figures are given after a 40% and after a 60% symbol.", "",
              "Terms of the model's threshold at code 8, in % duty:", ""]
    names = None
    for corner in corners:
        for range_ in (0, 1):
            if (corner, range_) not in runs:
                continue
            terms = model.threshold_terms(runs[(corner, range_)][0], 8)
            if names is None:
                names = list(terms)
                lines += ["| corner | range | " + " | ".join(names) + " | sum |", "|---|---|" + "---|" * (len(names) + 1)]
            lines.append(f"| {corner} | {range_} | " + " | ".join(f"{100 * terms[name]:.2f}" for name in names)
                         + f" | {100 * sum(terms.values()):.2f} |")
    return "\n".join(lines) + "\n"


SAMPLE_HEADER = ("corner,range,sample,model_pct,transistor_pct,interpolated_error_pct,threshold_error_pct,"
                 "comparator_mv,rounds")
SAMPLE_FIELDS = {"model_pct": "model_code8_pct", "transistor_pct": "transistor_code8_after40_pct",
                 "interpolated_error_pct": "interpolated_error_pct", "threshold_error_pct": "threshold_error_pct",
                 "comparator_mv": "comparator_mv", "rounds": "rounds"}


def read_sample(path):
    """The printed figures of one sample's model run; a missing or garbled figure fails."""
    with open(path) as handle:
        text = handle.read()
    found = {}
    for field, printed in SAMPLE_FIELDS.items():
        values = re.findall(rf"(?m)^{printed} = (\S+)$", text)
        if len(values) != 1:
            raise ValueError(f"{path}: no single line '{printed} = ...'")
        found[field] = float(values[0])
    return found


def collect_samples(out, corners, samples):
    """{(corner, range, sample): figures} of every run, and the runs missing or unreadable.

    `signoff sim --samples N` runs the nominal die (sample 0 here) and samples 1 to N.
    """
    found, failed = {}, []
    for corner in corners:
        for range_ in (0, 1):
            for sample in range(samples + 1):
                suffix = f"_sample_{sample}" if sample else ""
                runs = [run for run in glob.glob(os.path.join(out, corner, "spec", "model", f"{corner}_range_{range_}*"))
                        if re.fullmatch(rf"{corner}_range_{range_}(\.0)?{suffix}", os.path.basename(run))]
                try:
                    if len(runs) != 1:
                        raise FileNotFoundError(f"no single model run of {corner}, range {range_}, sample {sample}")
                    found[(corner, range_, sample)] = read_sample(os.path.join(runs[0], "command.log"))
                except (OSError, ValueError) as error:
                    failed.append(str(error))
    return found, failed


def sample_record(found, failed, corners, samples, commit):
    lines = ["# Model against transistors on mismatch samples", "",
             f"Made by benches/sweep.py (`make sweep SAMPLES={samples} CORNERS=\"{' '.join(corners)}\"`), simulated on "
             f"commit {commit}: "
             f"`signoff sim signoff/brodem.toml model --samples {samples} --at range=0,1` at {', '.join(corners)}, "
             "code 8, extracted core; sample 0 is the nominal die. On a sample the model's block decks place the macro's earlier blocks, idle, "
             "in its order, so each measured block draws the die it has in the macro.", "",
             "| corner | range | sample | model (%) | transistors, interpolated (%) | difference (%) | "
             "row figure (%) | comparator (mV) | rounds |", "|---|---|---|---|---|---|---|---|---|"]
    for (corner, range_, sample), row in sorted(found.items()):
        lines.append(f"| {corner} | {range_} | {sample} | {row['model_pct']:.3f} | {row['transistor_pct']:.3f} | "
                     f"{row['interpolated_error_pct']:.3f} | {row['threshold_error_pct']:.3f} | "
                     f"{row['comparator_mv']:.3f} | {row['rounds']:.0f} |")
    if found:
        worst = max(found.items(), key=lambda item: item[1]["threshold_error_pct"])
        (corner, range_, sample), row = worst
        lines += ["", f"{len(found)} runs read; the largest row figure is {row['threshold_error_pct']:.3f}% "
                      f"({corner}, range {range_}, sample {sample}) against model_agreement's 1%."]
    lines += [f"Failed: {line}" for line in failed]
    return "\n".join(lines) + "\n"


def main_samples(args, commit, codes):
    found, failed = collect_samples(args.out, args.corners, args.samples)
    rows = [f"{corner},{range_},{sample}," + ",".join(f"{row[field]:g}" for field in SAMPLE_FIELDS)
            for (corner, range_, sample), row in sorted(found.items())]
    with open(os.path.join(args.doc, "model_samples.csv"), "w") as handle:
        handle.write(SAMPLE_HEADER + "\n" + "\n".join(rows) + "\n")
    with open(os.path.join(args.doc, "model_samples.md"), "w") as handle:
        handle.write(sample_record(found, failed, args.corners, args.samples, commit or "unknown"))
    for line in failed:
        print(f"sweep: {line}", file=sys.stderr)
    bad = [corner for corner, code in codes.items() if code != 0 and not args.reuse]
    return 1 if failed or bad else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/sweep")
    parser.add_argument("--doc", default="doc")
    parser.add_argument("--jobs", type=int, default=2, help="signoff sim jobs for each corner, the corners side by side")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--reuse", action="store_true", help="collect the runs already under --out")
    parser.add_argument("--samples", type=int, default=0, help="code 8 on this many mismatch samples instead")
    args = parser.parse_args(argv)
    if args.samples < 0:
        parser.error("--samples must be 0 or more")
    os.makedirs(args.out, exist_ok=True)
    stamp = os.path.join(args.out, "commit.txt")
    if args.reuse:
        codes = {corner: "not rerun, collected again" for corner in args.corners}
        with open(stamp) as handle:
            commit = handle.read().strip()
    else:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
        with open(stamp, "w") as handle:
            handle.write(commit + "\n")
        codes = simulate(args.out, args.corners, args.jobs, args.samples)
    if args.samples:
        return main_samples(args, commit, codes)

    rows, runs, failed = [], {}, []
    for corner in args.corners:
        try:
            corner_rows, corner_runs = collect(args.out, [corner])
        except (OSError, ValueError) as error:
            failed.append(f"{corner}: {error}")
            continue
        rows += corner_rows
        runs.update(corner_runs)
    with open(os.path.join(args.doc, "threshold_sweep.csv"), "w") as handle:
        handle.write(HEADER + "\n" + "\n".join(rows) + "\n")
    with open(os.path.join(args.doc, "threshold_sweep.md"), "w") as handle:
        handle.write(record(args.out, args.corners, codes, runs, commit or "unknown"))
        for line in failed:
            handle.write(f"\nFailed: {line}\n")
    if runs:
        plot(runs, args.doc)
    for line in failed:
        print(f"sweep: {line}", file=sys.stderr)
    bad = [corner for corner, code in codes.items() if code != 0 and not args.reuse]
    return 1 if failed or bad else 0


if __name__ == "__main__":
    sys.exit(main())
