"""Held differential value against duty at code 8, tt, both ranges: doc/held_vs_duty.csv and .png.

Run by 'make plots'; the CSV and PNG in doc/ are written by this script and name its run.
"""

import csv
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from brodem import deck, decode, models, stimulus, trim  # noqa: E402

DUTIES = [0.30, 0.35, 0.40, 0.45, 0.48, 0.50, 0.52, 0.55, 0.60, 0.65, 0.70]
OUT = os.path.join(deck.ROOT, "doc")
RUNS = os.path.join(deck.ROOT, "build", "held_sweep")


def sweep(range_):
    period = trim.period_of(range_)
    symbols = [stimulus.Symbol(period, 0.5)] + [stimulus.Symbol(period, duty) for duty in DUTIES]
    points, falls = stimulus.envelope_points(symbols, start=4e-6)
    body = "\n".join([f"venv envs 0 pwl({stimulus.pwl_text(points)})", f"vrange ranges 0 {range_ * 1.2}", "vpd pds 0 0"]
                     + [deck.code_pwl(f"trim{bit}", [(0.0, trim.CENTRE_CODE)], 1.2) for bit in range(4)])
    folder = os.path.join(RUNS, f"range{range_}")
    text = deck.transient_deck("* brodem held value against duty", models.typical_header(), models.leaf_netlist(folder),
                               body, falls[-1] + 1.5e-6)
    deck.run(text, folder, "sweep")
    waves = deck.read_probes(os.path.join(folder, "wave.txt"))
    rows = []
    for duty, (fall, instant, bit) in zip(DUTIES, decode.strobes(waves, falls[2:], 1.2, 1.5e-6)):
        held = decode.held_difference(waves, 1.2, fall, 1.5e-6)
        rows.append((range_, duty, held, bit))
    return rows


def main():
    rows = sweep(0) + sweep(1)
    with open(os.path.join(OUT, "held_vs_duty.csv"), "w", newline="") as handle:
        handle.write("# written by benches/held_sweep.py (make plots), tt, code 8, schematic\n")
        writer = csv.writer(handle)
        writer.writerow(["range", "duty_pct", "held_mv", "decision"])
        for range_, duty, held, bit in rows:
            writer.writerow([range_, f"{duty * 100:.1f}", f"{held * 1e3:.3f}", "" if bit is None else bit])

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axis = pyplot.subplots(figsize=(5.5, 3.6), dpi=100)
    for range_, label in ((0, "slow range, 16 us"), (1, "fast range, 4 us")):
        points = [(duty * 100, held * 1e3) for r, duty, held, _ in rows if r == range_]
        axis.plot(*zip(*points), marker="o", label=label)
    axis.axhline(0, color="gray", linewidth=0.8)
    axis.axvline(50, color="gray", linewidth=0.8, linestyle=":")
    axis.set_xlabel("high time, % of period")
    axis.set_ylabel("held outp - outn, mV")
    axis.set_title("brodem at tt, code 8, schematic (make plots)", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "held_vs_duty.png"))
    for range_, duty, held, bit in rows:
        print(f"range {range_} duty {duty * 100:.1f}% held {held * 1e3:+.2f} mV decision {bit}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (deck.SimulationError, deck.WaveformError, OSError) as error:
        print(f"held_sweep: {error}", file=sys.stderr)
        sys.exit(1)
