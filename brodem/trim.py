"""Trim procedure: two short transients at 1.2 V and 27 C, then the code whose predicted threshold is nearest 50%.

The first transient gives the differential ramp slopes of codes 0, 1, 2, 4 and 8, and the effective
dead time t_eff from the held value of a 50% symbol at code 8. The trim bits switch currents into
the virtual grounds of the integrator, so every other code's slope is code 0's plus the step of
each of its bits. The second gives the comparator offset from
the decisions of a sweep of symbols around the code-8 threshold that the first predicts. For code
c, with slopes S_up(c) > 0 and S_down(c) < 0 of outp - outn, a symbol of period T and high time
t_h is held at

    V_h = S_up t_h + S_down (T - t_h - t_eff)

and is decided a one where V_h exceeds the offset V_os, so its threshold in duty is

    theta(c) = (V_os - S_down(c) (T - t_eff)) / (T (S_up(c) - S_down(c)))
"""

import argparse
import os
import sys
from dataclasses import dataclass, field

import numpy as np

from . import deck, decode, stimulus
from .wave import WaveformError, crossings, slope

TRIM_VDD = 1.2
TRIM_TEMP = 27
CENTRE_CODE = 8
MEASURED_CODES = (0, 1, 2, 4, 8)  # code 0 and each bit alone
FIRST_MEASURED = 1  # the first symbol after the start has not settled, so it is not measured
SWEEP_STEP = 0.005  # duty between offset symbols, about 3 mV of held value
SWEEP_HALF = 6  # symbols on each side of the predicted threshold, about 18 mV of offset
START = 4e-6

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


def make_plan(range_):
    """A 50% symbol to settle, one for each measured code, then one more at code 8 for the dead time."""
    period = period_of(range_)
    symbols = [stimulus.Symbol(period, 0.5) for _ in range(len(MEASURED_CODES) + 2)]
    points, falls = stimulus.envelope_points(symbols, start=START)

    # a code changes 100 ns after the falling edge that opens its symbol, before the dump
    schedule = [(0.0, MEASURED_CODES[0])]
    for index, code in enumerate(MEASURED_CODES[1:], start=FIRST_MEASURED + 1):
        schedule.append((falls[index] + 100e-9, code))
    return Plan(range_, period, symbols, points, falls, schedule)


def every_code(measured):
    """Slopes of all sixteen codes from those of MEASURED_CODES, by adding each bit's step."""
    base = measured[0]
    steps = [measured[index] - base for index in range(1, 5)]
    return [base + sum(step for bit, step in enumerate(steps) if code >> bit & 1) for code in range(16)]


def sweep_duties(centre):
    """Duties of the offset sweep, on a fixed grid around the predicted code-8 threshold."""
    middle = round(centre / SWEEP_STEP) * SWEEP_STEP
    duties = [round(middle + SWEEP_STEP * step, 4) for step in range(-SWEEP_HALF, SWEEP_HALF + 1)]
    return [duty for duty in duties if 0.3 <= duty <= 0.7]


def make_sweep(range_, centre):
    """A 50% symbol to settle, then the offset sweep at code 8."""
    period = period_of(range_)
    duties = sweep_duties(centre)
    symbols = [stimulus.Symbol(period, 0.5)] + [stimulus.Symbol(period, duty) for duty in duties]
    points, falls = stimulus.envelope_points(symbols, start=START)
    return Plan(range_, period, symbols, points, falls, [(0.0, CENTRE_CODE)], duties)


@dataclass
class TrimResult:
    code: int
    predicted_pct: list  # threshold of every code, % duty
    slope_up: list  # V/s of outp - outn
    slope_down: list
    dead_time: float  # t_eff, s
    offset: float  # V_os, V

    def report(self):
        lines = [f"code = {self.code}", f"predicted_pct = {self.predicted_pct[self.code]:.4f}",
                 f"dead_time_ns = {self.dead_time * 1e9:.2f}", f"offset_mv = {self.offset * 1e3:.3f}"]
        for code, value in enumerate(self.predicted_pct):
            lines.append(f"code{code}_pct = {value:.4f}")
        return "\n".join(lines)


def predict(slope_up, slope_down, dead_time, offset, period):
    """Threshold in duty (fraction) for each code."""
    up = np.asarray(slope_up, dtype=float)
    down = np.asarray(slope_down, dtype=float)
    if np.any(up <= 0) or np.any(down >= 0):
        raise WaveformError("a ramp runs the wrong way: up slopes must be positive and down slopes negative")
    return (offset - down * (period - dead_time)) / (period * (up - down))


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


def analyse_slopes(waves, plan, vdd=TRIM_VDD):
    """Slopes of every code and the dead time, from the first transient."""
    falls, rises = check_waves(waves, plan)
    time = waves["time"]
    diff = waves["outp"] - waves["outn"]

    measured_up, measured_down = [], []
    for index in range(FIRST_MEASURED, FIRST_MEASURED + len(MEASURED_CODES)):
        measured_down.append(slope(time, diff, falls[index] + DOWN_START, rises[index]))
        measured_up.append(slope(time, diff, rises[index] + UP_START, falls[index + 1]))
    if min(measured_up) <= 0 or max(measured_down) >= 0:
        raise WaveformError("a ramp runs the wrong way: up slopes must be positive and down slopes negative")
    slope_up, slope_down = every_code(measured_up), every_code(measured_down)

    # dead time from the last 50% symbol at code 8, referred to the measured crossings
    last = len(plan.symbols) - 1
    held = decode.held_difference(waves, vdd, falls[last + 1], STROBE_WINDOW)
    high = falls[last + 1] - rises[last]
    period = falls[last + 1] - falls[last]
    centre = MEASURED_CODES.index(CENTRE_CODE)
    up, down = measured_up[centre], measured_down[centre]
    dead_time = period - high - (held - up * high) / down
    return slope_up, slope_down, dead_time


def analyse_offset(waves, plan, vdd=TRIM_VDD):
    """Comparator offset: the held value at which the sweep's decisions change."""
    falls, _ = check_waves(waves, plan)
    held, bits = [], []
    for fall, instant, bit in decode.strobes(waves, falls[2:], vdd, STROBE_WINDOW):
        if instant is None:
            raise WaveformError(f"no decision after the sweep symbol ending at {fall:.4g} s")
        held.append(decode.held_difference(waves, vdd, fall, STROBE_WINDOW))
        bits.append(bit)
    offset, _ = decode.threshold_from_trials(list(zip(held, bits)))
    return offset


def choose(slope_up, slope_down, dead_time, offset, period):
    theta = predict(slope_up, slope_down, dead_time, offset, period)
    code = int(np.argmin(np.abs(theta - 0.5)))
    return TrimResult(code, [float(value) * 100 for value in theta], slope_up, slope_down, dead_time, offset)


def analyse(slope_waves, slope_plan, sweep_waves, sweep_plan, vdd=TRIM_VDD):
    """The chosen code and every code's predicted threshold, from both transients."""
    slope_up, slope_down, dead_time = analyse_slopes(slope_waves, slope_plan, vdd)
    offset = analyse_offset(sweep_waves, sweep_plan, vdd)
    return choose(slope_up, slope_down, dead_time, offset, slope_plan.period)


def sweep_centre(slope_up, slope_down, dead_time, period):
    """The code-8 threshold with no offset, where the sweep is centred."""
    return float(predict(slope_up, slope_down, dead_time, 0.0, period)[CENTRE_CODE])


def transient_body(plan, vdd=TRIM_VDD):
    lines = [f"venv envs 0 pwl({stimulus.pwl_text(plan.points)})",
             f"vrange ranges 0 {plan.range_ * vdd}",
             "vpd pds 0 0"]
    lines += [deck.code_pwl(f"trim{bit}", plan.schedule, vdd) for bit in range(4)]
    return "\n".join(lines)


def run_trim(header_text, netlist_path, range_, folder):
    """Simulate both trim transients at 1.2 V and 27 C on this corner and sample, and analyse them."""
    header = deck.header_at(header_text, vdd=TRIM_VDD, temp=TRIM_TEMP)
    slope_plan = make_plan(range_)
    text = deck.transient_deck("* brodem trim slopes", header, netlist_path, transient_body(slope_plan),
                               slope_plan.stop, wrfile="slopes.txt")
    deck.run(text, folder, "slopes")
    slope_up, slope_down, dead_time = analyse_slopes(deck.read_probes(os.path.join(folder, "slopes.txt")), slope_plan)

    sweep_plan = make_sweep(range_, sweep_centre(slope_up, slope_down, dead_time, slope_plan.period))
    text = deck.transient_deck("* brodem trim offset", header, netlist_path, transient_body(sweep_plan),
                               sweep_plan.stop, wrfile="offset.txt")
    deck.run(text, folder, "offset")
    offset = analyse_offset(deck.read_probes(os.path.join(folder, "offset.txt")), sweep_plan)
    return choose(slope_up, slope_down, dead_time, offset, slope_plan.period)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pick the brodem trim code from two short transients.")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--range", type=int, default=int(float(os.environ.get("SIGNOFF_RANGE", "0"))))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--waves", nargs=2, metavar=("SLOPES", "OFFSET"),
                        help="analyse these wrdata files of the two transients instead of simulating")
    args = parser.parse_args(argv)
    try:
        if args.waves:
            slope_plan = make_plan(args.range)
            slope_up, slope_down, dead_time = analyse_slopes(deck.read_probes(args.waves[0]), slope_plan)
            sweep_plan = make_sweep(args.range, sweep_centre(slope_up, slope_down, dead_time, slope_plan.period))
            offset = analyse_offset(deck.read_probes(args.waves[1]), sweep_plan)
            result = choose(slope_up, slope_down, dead_time, offset, slope_plan.period)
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
