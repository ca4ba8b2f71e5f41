"""Pattern 1010110011100010 at the trimmed code, from a supply ramp: errors, valid delay and supply power.
Then the threshold of the first symbol after a settled carrier at the same code."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from brodem import bench, decode, deck, first, search, stimulus, trim  # noqa: E402
from brodem.wave import WaveformError  # noqa: E402

PATTERN = "1010110011100010"
RAMP = 10e-6
CARRIER = 20e-6


def pattern_symbols(period):
    """Two symbols of carrier, then the pattern; the last symbol ends with the closing falling edge."""
    symbols = [stimulus.Symbol(period, 0.5), stimulus.Symbol(period, 0.5)]
    symbols += [stimulus.Symbol(period, 0.6 if bit == "1" else 0.4) for bit in PATTERN]
    expected = [None, None, None] + [int(bit) for bit in PATTERN]
    return symbols, expected


def first_symbol(context, period, code):
    """simulate(duty) for brodem.first: one trial symbol after the operating point with env high."""
    count = 0

    def simulate(duty):
        nonlocal count
        count += 1
        waves, falls = bench.sequence_run(context, f"first{count}", [stimulus.Symbol(period, duty)], [(0.0, code)])
        return first.read_trial(waves, falls, context.vdd)
    return simulate


def main():
    context = bench.Context()
    period = trim.period_of(context.range_)
    result = trim.run_trim(context.header, context.netlist, context.range_, os.path.join(context.folder, "trim"))
    print(f"code = {result.code}")

    symbols, expected = pattern_symbols(period)
    waves, falls = bench.sequence_run(context, "pattern", symbols, [(0.0, result.code)], start=RAMP + CARRIER,
                                      ramp=RAMP)
    found = bench.decisions(waves, falls, context.vdd)
    decisions = decode.count_errors(found, expected)
    edges = decode.data_edge_errors(waves, context.vdd, start=falls[0])
    extra = decode.extra_strobes(waves, falls, context.vdd, bench.STROBE_WINDOW)
    carrier = decode.average_power(waves, context.vdd, RAMP, RAMP + CARRIER)
    running = decode.average_power(waves, context.vdd, falls[2], falls[-1])
    print(f"decision_errors = {decisions}")
    print(f"data_edge_errors = {edges}")
    print(f"extra_strobes = {extra}")
    print(f"errors = {decisions + edges + extra}")
    print(f"valid_delay_us = {decode.worst_valid_delay(found, expected) * 1e6:.4f}")
    print(f"carrier_power_uw = {carrier * 1e6:.4f}")
    print(f"pattern_power_uw = {running * 1e6:.4f}")
    print(f"power_uw = {max(carrier, running) * 1e6:.4f}")

    # FIRST SYMBOL AFTER A CARRIER
    threshold, trials = first.measure(first_symbol(context, period, result.code), result.predicted_pct[result.code] / 100,
                                      result.offset)
    for index, (duty, bit, held) in enumerate(trials.trials, start=1):
        print(f"first_trial{index}_duty_pct = {duty * 100:.3f}")
        print(f"first_trial{index}_held_mv = {held * 1e3:.3f}")
        print(f"first_trial{index}_bit = {bit}")
    print(f"first_symbol_trials = {len(trials.trials)}")
    print(f"first_symbol_interpolated_pct = {threshold.interpolated * 100:.3f}")
    print(f"first_symbol_searched = {int(threshold.searched)}")
    print(f"first_symbol_resolution_pct = {threshold.width * 100:.3f}")
    print(f"first_symbol_pct = {threshold.far_edge() * 100:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (WaveformError, deck.SimulationError, search.SearchError, OSError, ValueError) as error:
        print(f"pattern: {error}", file=sys.stderr)
        sys.exit(1)
