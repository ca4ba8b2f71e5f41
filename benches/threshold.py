"""Decision threshold after trim and at code 8, at this corner and mismatch sample."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from brodem import bench, deck, search, stimulus, trim  # noqa: E402
from brodem.wave import WaveformError  # noqa: E402

HISTORIES = (0.4, 0.6)
UNTRIMMED_FINEST = 0.012  # code 8 has no bound of its own, so its search stops after the first round


def round_symbols(period, asked):
    """Symbols of one round: per code a 50% symbol to settle its trim current, then every
    trial after a 40% and after a 60% symbol. Returns symbols, what each decides, and the
    trim schedule as indices of the symbols that open a code."""
    symbols, kinds, switches = [], [], []
    codes = sorted({code for code, _ in asked})
    for code in codes:
        switches.append((len(symbols), code))
        symbols.append(stimulus.Symbol(period, 0.5))
        kinds.append(None)
        for history in HISTORIES:
            for duty in asked.get((code, history), []):
                symbols += [stimulus.Symbol(period, history), stimulus.Symbol(period, duty)]
                kinds += [None, (code, history, duty)]
    return symbols, kinds, switches


class Rounds:
    """Runs each round of the search as one transient of the whole macro."""

    def __init__(self, context, period):
        self.context = context
        self.period = period
        self.count = 0

    def __call__(self, asked):
        self.count += 1
        symbols, kinds, switches = round_symbols(self.period, asked)
        _, falls = stimulus.envelope_points(symbols, start=bench.START)
        # a code changes 100 ns after the falling edge that opens its settling symbol
        schedule = [(0.0, switches[0][1])] + [(falls[index] + 100e-9, code) for index, code in switches[1:]]
        waves, falls = bench.sequence_run(self.context, f"round{self.count}", symbols, schedule)
        found = bench.decisions(waves, falls[1:], self.context.vdd)
        answers = {key: [] for key in asked}
        for kind, (fall, instant, bit) in zip(kinds, found):
            if kind is None:
                continue
            code, history, duty = kind
            if instant is None:
                raise WaveformError(f"no decision for the {duty:.4f} trial at code {code} ending at {fall:.4g} s")
            answers[(code, history)].append((duty, bit))
        return answers


def main():
    context = bench.Context()
    period = trim.period_of(context.range_)
    result = trim.run_trim(context.header, context.netlist, context.range_, os.path.join(context.folder, "trim"))
    print(result.report())

    codes = sorted({result.code, trim.CENTRE_CODE})
    starts = {(code, history): result.predicted_pct[code] / 100 for code in codes for history in HISTORIES}
    rounds = Rounds(context, period)
    finest = {key: search.FINEST if key[0] == result.code else UNTRIMMED_FINEST for key in starts}
    brackets = search.search(rounds, starts, finest=finest)
    print(f"search_rounds = {rounds.count}")

    for code in codes:
        values = []
        for history in HISTORIES:
            value = brackets[(code, history)].value
            values.append(value)
            print(f"code{code}_after{int(history * 100)}_pct = {value * 100:.3f}")
        worst = max(values, key=lambda value: abs(value - 0.5))
        if code == result.code:
            print(f"trimmed_pct = {worst * 100:.3f}")
        if code == trim.CENTRE_CODE:
            print(f"untrimmed_pct = {worst * 100:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (WaveformError, deck.SimulationError, search.SearchError, OSError, ValueError) as error:
        print(f"threshold: {error}", file=sys.stderr)
        sys.exit(1)
