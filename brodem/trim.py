"""Trim procedure: short transients at 1.2 V and 27 C, then the code whose predicted threshold is nearest 50%.

The first transient gives the differential ramp slopes of codes 0, 1, 2, 4 and 8, and the held
values of a 50% symbol at code 0 and at code 8. The trim bits switch currents into the virtual
grounds of the integrator, so every other code's slope is code 0's plus the step of each of its
bits. The second gives the comparator offset from the decisions of a sweep of symbols around the
code-8 threshold that the first predicts. For code c, with slopes S_up(c) > 0 and S_down(c) < 0 of
outp - outn, a symbol of period T and high time t_h is held at

    V_h = S_up (t_h - t_s) + S_down (T - t_h + t_s - t_d)

where t_s is the steering shift (time that the slicer's skew and any delay at the steering input
move from the up ramp to the down ramp, the same at every code) and t_d the dead time (down-ramp
time lost to the sample and dump, which weighs with the down slope). The two held values give both.
The symbol is decided a one where V_h exceeds the offset V_os, so its threshold in duty is

    theta(c) = t_s / T + (V_os - S_down(c) (T - t_d)) / (T (S_up(c) - S_down(c)))
"""

import argparse
import os
import sys
from dataclasses import dataclass, field

import numpy as np

from . import deck, decode, live, stimulus
from .wave import WaveformError, crossings, slope

TRIM_VDD = 1.2
TRIM_TEMP = 27
CENTRE_CODE = 8
MEASURED_CODES = (0, 1, 2, 4, 8)  # code 0 and each bit alone
# Symbol of the slope transient that measures each code. Symbol 0 has not settled.
MEASURED_AT = (1, 2, 3, 4, 5)
HELD_AT = {0: 1, 8: 6}  # 50% symbols whose held values give the steering shift and the dead time
# Code 8's first symbol, whose held value the code switch at its start leaves within about 0.1% of
# duty, places the offset sweep while its second symbol plays, so the sweep needs no symbol to settle.
EARLY_HELD_AT = {0: 1, 8: 5}
EARLY_PAUSE = 0.47e-6  # after the falling edge that ends the slope symbols, inside the dump
SLOPE_SYMBOLS = 7
SWEEP_STEP = 0.005  # duty between offset symbols, about 3 mV of held value
SWEEP_COUNT = 5  # offset symbols a sweep transient, centred on the prediction
SWEEP_WIDENINGS = 3  # further sweeps of as many symbols outward, where the decision did not change
START = 4e-6
CODE_DELAY = 100e-9  # a code changes this long after the falling edge that opens its symbol, before the dump
# After a symbol whose held value is read, the code waits for that symbol's sample (310 to 430 ns
# after the edge at 1.2 V and 27 C) and changes in the dump, 0.3 us ahead of the slope window.
HELD_CODE_DELAY = 0.7e-6
SAMPLE_MARGIN = 20e-9  # a held value's sample must fall this long before the next code switch


def code_delay(index):
    """Delay of the code switch that opens symbol index."""
    return HELD_CODE_DELAY if index - 1 in HELD_AT.values() else CODE_DELAY

# slope windows, after the falling and rising 50% crossings of env
DOWN_START = 1.0e-6
UP_START = 0.5e-6
STROBE_WINDOW = 1.5e-6


def period_of(range_):
    if range_ not in (0, 1):
        raise ValueError(f"range must be 0 or 1, not {range_!r}")
    return 16e-6 if range_ == 0 else 4e-6


@dataclass
class Plan:
    """Stimulus of the trim transient and where each measurement is taken."""

    range_: int
    period: float
    symbols: list
    points: list
    falls: list
    schedule: list  # (time, code) for the trim pins
    sweep: list = field(default_factory=list)  # duties of the offset symbols

    @property
    def stop(self):
        return self.falls[-1] + STROBE_WINDOW


def make_plan(range_, count=SLOPE_SYMBOLS):
    """50% symbols: one to settle, code 0 twice, codes 1, 2 and 4, then code 8 twice (count cuts it short)."""
    period = period_of(range_)
    symbols = [stimulus.Symbol(period, 0.5) for _ in range(count)]
    points, falls = stimulus.envelope_points(symbols, start=START)

    schedule = [(0.0, MEASURED_CODES[0])]
    for index, code in zip(MEASURED_AT[1:], MEASURED_CODES[1:]):
        if index < count:
            schedule.append((falls[index] + code_delay(index), code))
    return Plan(range_, period, symbols, points, falls, schedule)


def every_code(measured):
    """Slopes of all sixteen codes from those of MEASURED_CODES, by adding each bit's step."""
    base = measured[0]
    steps = [measured[index] - base for index in range(1, 5)]
    return [base + sum(step for bit, step in enumerate(steps) if code >> bit & 1) for code in range(16)]


def sweep_duties(centre, block=0):
    """Duties of one offset sweep on a fixed grid around the predicted code-8 threshold.

    Block 0 is centred on the prediction; block k > 0 lies next beyond block k - 1 above it, and
    block -k likewise below.
    """
    middle = round(centre / SWEEP_STEP) * SWEEP_STEP
    half = SWEEP_COUNT // 2
    if block == 0:
        steps = range(-half, half + 1)
    elif block > 0:
        first = half + 1 + (block - 1) * SWEEP_COUNT
        steps = range(first, first + SWEEP_COUNT)
    else:
        last = -half - 1 - (-block - 1) * SWEEP_COUNT
        steps = range(last - SWEEP_COUNT + 1, last + 1)
    duties = [round(middle + SWEEP_STEP * step, 4) for step in steps]
    return [duty for duty in duties if 0.3 <= duty <= 0.7]


def sweep_plan(range_, duties):
    """A 50% symbol to settle, then offset symbols of these duties at code 8."""
    period = period_of(range_)
    if not duties:
        raise WaveformError("an offset sweep needs at least one symbol")
    symbols = [stimulus.Symbol(period, 0.5)] + [stimulus.Symbol(period, duty) for duty in duties]
    points, falls = stimulus.envelope_points(symbols, start=START)
    return Plan(range_, period, symbols, points, falls, [(0.0, CENTRE_CODE)], list(duties))


def make_sweep(range_, centre, block=0):
    """A 50% symbol to settle, then one offset sweep at code 8."""
    duties = sweep_duties(centre, block)
    if not duties:
        raise WaveformError(f"the offset sweep runs out of the 30% to 70% range around {centre * 100:.2f}%")
    return sweep_plan(range_, duties)


@dataclass
class TrimResult:
    code: int
    predicted_pct: list  # threshold of every code, % duty
    slope_up: list  # V/s of outp - outn
    slope_down: list
    dead_time: float  # t_d, s
    offset: float  # V_os, V
    shift: float = 0.0  # t_s, s

    def report(self):
        lines = [f"code = {self.code}", f"predicted_pct = {self.predicted_pct[self.code]:.4f}",
                 f"dead_time_ns = {self.dead_time * 1e9:.2f}", f"shift_ns = {self.shift * 1e9:.2f}",
                 f"offset_mv = {self.offset * 1e3:.3f}"]
        for code, value in enumerate(self.predicted_pct):
            lines.append(f"code{code}_pct = {value:.4f}")
        return "\n".join(lines)


def predict(slope_up, slope_down, dead_time, offset, period, shift=0.0):
    """Threshold in duty (fraction) for each code."""
    up = np.asarray(slope_up, dtype=float)
    down = np.asarray(slope_down, dtype=float)
    if np.any(up <= 0) or np.any(down >= 0):
        raise WaveformError("a ramp runs the wrong way: up slopes must be positive and down slopes negative")
    return shift / period + (offset - down * (period - dead_time)) / (period * (up - down))


def edges(waves, plan):
    """The envelope's 50% crossings, checked against the plan."""
    level = (stimulus.LOW + stimulus.HIGH) / 2
    falls = crossings(waves["time"], waves["env"], level, "fall")
    rises = crossings(waves["time"], waves["env"], level, "rise")
    if len(falls) != len(plan.falls) or len(rises) != len(plan.symbols):
        raise WaveformError(f"the envelope has {len(falls)} falling and {len(rises)} rising edges, "
                            f"the plan {len(plan.falls)} and {len(plan.symbols)}")
    if np.max(np.abs(falls - np.array(plan.falls))) > 0.2 * plan.period:
        raise WaveformError("the envelope's falling edges are not where the plan put them")
    return falls, rises


def check_waves(waves, plan):
    for name in ("env", "outp", "outn", "sample", "holdp", "holdn", "data", "valid"):
        if name not in waves:
            raise WaveformError(f"the waveforms lack {name}")
    falls, rises = edges(waves, plan)
    if waves["time"][-1] < falls[-1] + STROBE_WINDOW * 0.9:
        raise WaveformError("the record ends before the last strobe")
    return falls, rises


def analyse_slopes(waves, plan, vdd=TRIM_VDD, held_at=None):
    """Slopes of every code, the dead time and the steering shift, from the first transient."""
    falls, rises = check_waves(waves, plan)
    time = waves["time"]
    diff = waves["outp"] - waves["outn"]

    measured_up, measured_down = [], []
    for index in MEASURED_AT:
        measured_down.append(slope(time, diff, falls[index] + DOWN_START, rises[index]))
        measured_up.append(slope(time, diff, rises[index] + UP_START, falls[index + 1]))
    if min(measured_up) <= 0 or max(measured_down) >= 0:
        raise WaveformError("a ramp runs the wrong way: up slopes must be positive and down slopes negative")
    slope_up, slope_down = every_code(measured_up), every_code(measured_down)

    # V_h - S_up t_h - S_down (T - t_h) = (S_down - S_up) t_s - S_down t_d, one row a code
    rows, sides = [], []
    switches = [time for time, _ in plan.schedule[1:]]
    for code, index in (held_at or HELD_AT).items():
        sample = decode.edge_after(waves, vdd, falls[index + 1], STROBE_WINDOW, "sample", "fall")
        if any(falls[index + 1] <= switch < sample + SAMPLE_MARGIN for switch in switches):
            raise WaveformError(f"the code switched before the sample of the symbol ending at {falls[index + 1]:.4g} s")
        measured = MEASURED_CODES.index(code)
        up, down = measured_up[measured], measured_down[measured]
        held = decode.held_difference(waves, vdd, falls[index + 1], STROBE_WINDOW)
        high = falls[index + 1] - rises[index]
        period = falls[index + 1] - falls[index]
        rows.append([down - up, -down])
        sides.append(held - up * high - down * (period - high))
    rows = np.array(rows)
    scale = np.abs(rows).max()
    if abs(np.linalg.det(rows / scale)) < 0.02:
        raise WaveformError("the two held codes' slopes are too alike to part the shift from the dead time")
    shift, dead_time = np.linalg.solve(rows, np.array(sides))
    return slope_up, slope_down, float(dead_time), float(shift)


def sweep_trials(waves, plan, vdd=TRIM_VDD):
    """(held value, decision) of every symbol of one offset sweep."""
    falls, _ = check_waves(waves, plan)
    trials = []
    for fall, instant, bit in decode.strobes(waves, falls[2:], vdd, STROBE_WINDOW):
        if instant is None:
            raise WaveformError(f"no decision after the sweep symbol ending at {fall:.4g} s")
        trials.append((decode.held_difference(waves, vdd, fall, STROBE_WINDOW), bit))
    return trials


def analyse_offset(waves, plan, vdd=TRIM_VDD):
    """Comparator offset: the held value at which one sweep's decisions change."""
    offset, _ = decode.threshold_from_trials(sweep_trials(waves, plan, vdd))
    return offset


def next_block(trials, block):
    """The sweep block to run next, or None once the decisions change within the trials."""
    bits = {bit for _, bit in trials}
    if bits == {0, 1}:
        return None
    # every symbol a one means the threshold lies lower
    step = -1 if bits == {1} else 1
    if block != 0 and (block > 0) != (step > 0):
        raise WaveformError("the offset sweep's decisions turned round between sweeps")
    return block + step


def choose(slope_up, slope_down, dead_time, offset, period, shift=0.0):
    theta = predict(slope_up, slope_down, dead_time, offset, period, shift)
    code = int(np.argmin(np.abs(theta - 0.5)))
    return TrimResult(code, [float(value) * 100 for value in theta], slope_up, slope_down, dead_time, offset, shift)


def sweep_centre(slope_up, slope_down, dead_time, period, shift=0.0):
    """The code-8 threshold with no offset, where the sweep is centred."""
    return float(predict(slope_up, slope_down, dead_time, 0.0, period, shift)[CENTRE_CODE])


def find_offset(run_sweep, centre):
    """Offset from sweeps centred on centre, widened outward until the decisions change.

    run_sweep takes the duties of one sweep and returns (held value, decision) for each.
    """
    trials, block = [], 0
    for _ in range(SWEEP_WIDENINGS + 1):
        duties = sweep_duties(centre, block)
        if not duties:
            raise WaveformError(f"the offset sweep runs out of the 30% to 70% range around {centre * 100:.2f}%")
        found = run_sweep(duties)
        if len(found) != len(duties):
            raise WaveformError(f"the offset sweep returned {len(found)} trials for {len(duties)} symbols")
        trials += found
        block = next_block(trials, block)
        if block is None:
            offset, _ = decode.threshold_from_trials(trials)
            return offset
    raise WaveformError(f"the offset sweep found no change of decision within {SWEEP_WIDENINGS} widenings")


def analyse(slope_waves, slope_plan, run_sweep, vdd=TRIM_VDD):
    """The chosen code and every code's predicted threshold, from the slope transient and the sweeps."""
    slope_up, slope_down, dead_time, shift = analyse_slopes(slope_waves, slope_plan, vdd)
    period = slope_plan.period
    offset = find_offset(run_sweep, sweep_centre(slope_up, slope_down, dead_time, period, shift))
    return choose(slope_up, slope_down, dead_time, offset, period, shift)


def truncated(waves, stop):
    keep = waves["time"] <= stop
    return {name: values[keep] for name, values in waves.items()}


def run_trim(header_text, netlist_path, range_, folder):
    """Simulate the trim transient at 1.2 V and 27 C on this corner and sample, and analyse it.

    The offset sweep plays on in the slope transient, after code 8's second symbol, which settles
    it as the separate sweep transient's own first symbol did.
    """
    header = deck.header_at(header_text, vdd=TRIM_VDD, temp=TRIM_TEMP)
    plan = make_plan(range_)
    early = make_plan(range_, SLOPE_SYMBOLS - 1)
    capacity = SLOPE_SYMBOLS + (SWEEP_WIDENINGS + 1) * (SWEEP_COUNT + 1)
    session = live.Session(folder, "trim", header, netlist_path, plan.period, range_, TRIM_VDD, capacity,
                           MEASURED_CODES[0], {index: code_delay(index) for index in MEASURED_AT[1:]}, start=START)
    for index, code in zip(MEASURED_AT, MEASURED_CODES):
        session.set(index, 0.5, code)

    # pause in the dump that ends code 8's second symbol, where the pause cannot move a held value
    # that is read, and place the sweep from its next symbol on; a later pause leaves that symbol to settle
    session.run_to(plan.falls[SLOPE_SYMBOLS] + EARLY_PAUSE)
    estimate = analyse_slopes(truncated(session.waves(), early.stop), early, held_at=EARLY_HELD_AT)
    first = [SLOPE_SYMBOLS if session.duty_open(SLOPE_SYMBOLS) else SLOPE_SYMBOLS + 1]

    def run_sweep(duties):
        start = first[0]
        for offset, duty in enumerate(duties):
            session.set(start + offset, duty, CENTRE_CODE)
        end = start + len(duties)
        session.run_to(session.falls[end] + STROBE_WINDOW)
        # the symbol after the sweep is already under way, so a wider sweep starts one later
        first[0] = end + 1
        waves = session.waves()
        trials = []
        for fall, instant, bit in decode.strobes(waves, session.falls[start + 1:end + 1], TRIM_VDD, STROBE_WINDOW):
            if instant is None:
                raise WaveformError(f"no decision after the sweep symbol ending at {fall:.4g} s")
            trials.append((decode.held_difference(waves, TRIM_VDD, fall, STROBE_WINDOW), bit))
        return trials

    offset = find_offset(run_sweep, sweep_centre(*estimate[:3], plan.period, estimate[3]))
    slope_up, slope_down, dead_time, shift = analyse_slopes(truncated(session.waves(), plan.stop), plan)
    return choose(slope_up, slope_down, dead_time, offset, plan.period, shift)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pick the brodem trim code from short transients.")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--range", type=int, default=int(float(os.environ.get("SIGNOFF_RANGE", "0"))))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--waves", nargs="+", metavar="FILE",
                        help="analyse these wrdata files (the slope transient, then each offset sweep) instead of simulating")
    args = parser.parse_args(argv)
    try:
        if args.waves:
            if len(args.waves) < 2:
                raise WaveformError("--waves needs the slope transient and at least one offset sweep")
            files = iter(args.waves[1:])

            def run_sweep(duties):
                try:
                    waves = deck.read_probes(next(files))
                except StopIteration:
                    raise WaveformError("the offset sweeps given do not reach a change of decision") from None
                return sweep_trials(waves, sweep_plan(args.range, duties))

            result = analyse(deck.read_probes(args.waves[0]), make_plan(args.range), run_sweep)
        else:
            if not args.header or not args.netlist:
                raise WaveformError("no header or netlist given")
            with open(args.header) as handle:
                header_text = handle.read()
            result = run_trim(header_text, args.netlist, args.range, os.path.join(args.folder, "trim"))
    except (WaveformError, deck.SimulationError, OSError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(result.report())
    return 0


if __name__ == "__main__":
    sys.exit(main())
