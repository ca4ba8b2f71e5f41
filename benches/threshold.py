"""Decision threshold after trim and at code 8, at this corner and mismatch sample."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from brodem import bench, decode, deck, stimulus, trim  # noqa: E402
from brodem.wave import WaveformError  # noqa: E402

# trial duties around the predicted threshold, and the widening when a bracket stays open
OFFSETS = [-0.03, -0.015, -0.0075, -0.0025, 0.0025, 0.0075, 0.015, 0.03]
WIDEN = [-0.08, -0.055, 0.055, 0.08]
CONDITIONS = (0.4, 0.6)


def trial_block(period, duties):
    """Each duty is tried once after a 40% symbol and once after a 60% symbol."""
    symbols, kinds = [], []
    for duty in duties:
        for condition in CONDITIONS:
            symbols += [stimulus.Symbol(period, condition), stimulus.Symbol(period, duty)]
            kinds += [None, (condition, duty)]
    return symbols, kinds


def run_trials(context, name, period, plan):
    """plan maps code to trial duties; one transient tries them all. Returns {code: {condition: trials}}."""
    symbols, kinds, schedule = [], [], [(0.0, 0)]
    for code, duties in plan.items():
        # one 50% symbol after each code change lets the trim current settle
        start = len(symbols)
        symbols.append(stimulus.Symbol(period, 0.5))
        kinds.append(("switch", code))
        block, block_kinds = trial_block(period, duties)
        symbols += block
        kinds += [None if kind is None else (code,) + kind for kind in block_kinds]
    codes = list(plan)
    _, falls = stimulus.envelope_points(symbols, start=4e-6)
    schedule = [(0.0, codes[0])]
    index = 0
    for position, kind in enumerate(kinds):
        if kind is not None and kind[0] == "switch":
            if index > 0:
                schedule.append((falls[position] + 100e-9, kind[1]))
            index += 1
    waves, falls = bench.sequence_run(context, name, symbols, schedule)
    found = bench.decisions(waves, falls[1:], context.vdd)
    results = {code: {condition: [] for condition in CONDITIONS} for code in plan}
    for kind, (fall, instant, bit) in zip(kinds, found):
        if kind is None or kind[0] == "switch":
            continue
        code, condition, duty = kind
        if instant is None:
            raise WaveformError(f"no decision for a {duty:.4f} trial at code {code}")
        results[code][condition].append((duty, bit))
    return results


def worst_threshold(trials_by_condition):
    """Threshold of each history; the one farthest from 50% stands for the code."""
    values = [decode.threshold_from_trials(trials)[0] for trials in trials_by_condition.values()]
    return max(values, key=lambda value: abs(value - 0.5)), values


def main():
    context = bench.Context()
    period = trim.period_of(context.range_)
    result = trim.run_trim(context.header, context.netlist, context.range_, os.path.join(context.folder, "trim"))
    print(result.report())

    codes = [result.code, trim.CENTRE_CODE] if result.code != trim.CENTRE_CODE else [trim.CENTRE_CODE]
    centre = {code: result.predicted_pct[code] / 100 for code in codes}
    plan = {code: [round(centre[code] + offset, 5) for offset in OFFSETS] for code in codes}
    trials = run_trials(context, "trials", period, plan)

    open_codes = []
    for code in codes:
        try:
            worst_threshold(trials[code])
        except WaveformError:
            open_codes.append(code)
    if open_codes:
        wider = {code: [round(centre[code] + offset, 5) for offset in WIDEN] for code in open_codes}
        extra = run_trials(context, "wider", period, wider)
        for code in open_codes:
            for condition in CONDITIONS:
                trials[code][condition] += extra[code][condition]

    for code in codes:
        worst, values = worst_threshold(trials[code])
        for condition, value in zip(CONDITIONS, values):
            print(f"code{code}_after{int(condition * 100)}_pct = {value * 100:.3f}")
        if code == result.code:
            print(f"trimmed_pct = {worst * 100:.3f}")
        if code == trim.CENTRE_CODE:
            print(f"untrimmed_pct = {worst * 100:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (WaveformError, deck.SimulationError, OSError, ValueError) as error:
        print(f"threshold: {error}", file=sys.stderr)
        sys.exit(1)
