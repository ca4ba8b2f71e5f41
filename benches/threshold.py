"""Decision threshold after trim and at code 8, at this corner and mismatch sample."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from brodem import bench, confirm, decode, deck, search, stimulus, trim  # noqa: E402
from brodem.wave import WaveformError  # noqa: E402

HISTORIES = (0.4, 0.6)
UNTRIMMED_HISTORY = 0.4  # code 8 is printed only, so one history serves


# A later code switches this long after the falling edge that opens its first history symbol:
# after the previous trial's sample has fallen and its dump and capture are over (sample falls by
# 430 ns and the dump ends by 690 ns at the slowest crossing run, and valid, which rises as the dump
# ends, came by 684 ns at ss_cold in the CI run on 764f5e8), so the bits' switching kick falls on the
# history symbol's ramp, whose held value is not read, and the trim current has the rest of that
# symbol to settle before the first trial of the new code.
SWITCH_DELAY = 1e-6


def round_symbols(period, asked):
    """Symbols of one round: a 50% symbol to settle, then every trial after a 40% or a 60% symbol.

    Returns symbols, what each decides, and the trim switches as (index of the history symbol that
    opens the code, code); trim_schedule turns them into times.
    """
    symbols, kinds, switches = [stimulus.Symbol(period, 0.5)], [None], []
    codes = sorted({code for code, _ in asked})
    for code in codes:
        switches.append((0 if not switches else len(symbols), code))
        for history in HISTORIES:
            for duty in asked.get((code, history), []):
                symbols += [stimulus.Symbol(period, history), stimulus.Symbol(period, duty)]
                kinds += [None, (code, history, duty)]
    return symbols, kinds, switches


def trim_schedule(falls, switches):
    """(time, code) of the trim pins: the first code from the start, each later one SWITCH_DELAY
    after the falling edge that opens its symbol (falls[i] opens symbol i)."""
    return [(0.0, switches[0][1])] + [(falls[index] + SWITCH_DELAY, code) for index, code in switches[1:]]


class Rounds:
    """Runs each round of trials as one transient of the whole macro; each trial gives (duty, bit, held)."""

    def __init__(self, context, period):
        self.context = context
        self.period = period
        self.count = 0

    def __call__(self, asked):
        self.count += 1
        symbols, kinds, switches = round_symbols(self.period, asked)
        _, falls = stimulus.envelope_points(symbols, start=bench.START)
        schedule = trim_schedule(falls, switches)
        waves, falls = bench.sequence_run(self.context, f"round{self.count}", symbols, schedule)
        found = bench.decisions(waves, falls[1:], self.context.vdd)
        answers = {key: [] for key in asked}
        for kind, (fall, instant, bit) in zip(kinds, found):
            if kind is None:
                continue
            code, history, duty = kind
            if instant is None:
                raise WaveformError(f"no decision for the {duty:.4f} trial at code {code} ending at {fall:.4g} s")
            held = decode.held_difference(waves, self.context.vdd, fall, bench.STROBE_WINDOW)
            answers[(code, history)].append((duty, bit, held))
        return answers


def main():
    context = bench.Context()
    period = trim.period_of(context.range_)
    result = trim.run_trim(context.header, context.netlist, context.range_, os.path.join(context.folder, "trim"))
    print(result.report())

    trimmed = [(result.code, history) for history in HISTORIES]
    untrimmed = (trim.CENTRE_CODE, UNTRIMMED_HISTORY)
    predictions = {key: result.predicted_pct[key[0]] / 100 for key in trimmed}
    if untrimmed not in predictions:
        predictions[untrimmed] = result.predicted_pct[trim.CENTRE_CODE] / 100
    rounds = Rounds(context, period)
    # the trimmed code's two trials take one history each and share one interpolation
    found = confirm.measure(rounds, predictions, result.offset, confirm=trimmed, groups=[tuple(trimmed)])
    print(f"rounds = {rounds.count}")

    for (code, history), threshold in sorted(found.items()):
        tag = f"code{code}_after{int(history * 100)}"
        print(f"{tag}_interpolated_pct = {threshold.interpolated * 100:.3f}")
        if threshold.confirmed:
            print(f"{tag}_edge_pct = {threshold.far_edge() * 100:.3f}")
            print(f"{tag}_searched = {int(threshold.searched)}")
    print(f"trimmed_pct = {confirm.worst(found[key] for key in trimmed) * 100:.3f}")
    print(f"untrimmed_pct = {found[untrimmed].interpolated * 100:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (WaveformError, deck.SimulationError, search.SearchError, OSError, ValueError) as error:
        print(f"threshold: {error}", file=sys.stderr)
        sys.exit(1)
