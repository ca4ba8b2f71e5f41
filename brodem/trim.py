"""Trim procedure: one short transient at 1.2 V and 27 C, then the code whose predicted threshold is nearest 50%.

The transient first gives the differential ramp slopes of codes 0, 1, 2, 4 and 8, and the held
values of a 50% symbol at code 0 and at code 8. The trim bits switch currents into the virtual
grounds of the integrator, so every other code's slope is code 0's plus the step of each of its
bits. The same transient then gives the comparator offset from the decisions of symbols at code 8
around the code-8 threshold that the slopes predict, placed one at a time as decisions come in.
For code c, with slopes S_up(c) > 0 and S_down(c) < 0 of outp - outn, a symbol of period T and high
time t_h is held at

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
# 50% symbols whose held values give the steering shift and the dead time. No pause falls in them:
# taken from the first offset symbol, with the early pause in its dump, code 8's held value moved the
# fitted dead time by up to 259 ns (tt, fast range, sample 6), because the two rows are nearly parallel.
HELD_AT = {0: 1, 8: 6}
# Code 8's first symbol, whose held value the code switch at its start leaves within about 0.1% of
# duty, places the offset symbols while its second symbol plays, so they need no symbol to settle.
EARLY_HELD_AT = {0: 1, 8: 5}
EARLY_PAUSE = 0.47e-6  # after the falling edge that ends the slope symbols, inside the dump
SLOPE_SYMBOLS = 7
OFFSET_FIRST = SLOPE_SYMBOLS  # first offset symbol; one later where the pause came too late for it
SWEEP_STEP = 0.005  # grid of the offset symbols' duties, about 3 mV of held value
# Most offset symbols: the first two bracket the prediction, and each later one steps 3 mV further
# out, so 16 reach offsets of about 40 mV (the largest seen on the eight samples was 12 mV).
SWEEP_TRIALS = 16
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


def first_duties(centre):
    """The two offset symbols that open the search: the grid points either side of centre."""
    lower = round(np.floor(round(centre / SWEEP_STEP, 6)) * SWEEP_STEP, 4)
    duties = [float(lower), float(round(lower + SWEEP_STEP, 4))]
    if not all(0.3 <= duty <= 0.7 for duty in duties):
        raise WaveformError(f"the offset search starts outside the 30% to 70% range at {centre * 100:.2f}%")
    return duties


def search_done(decided):
    """Whether the decisions change between neighbouring grid points (or overlap in a band)."""
    zeros = [duty for duty, _, bit in decided if bit == 0]
    ones = [duty for duty, _, bit in decided if bit == 1]
    return bool(zeros) and bool(ones) and min(ones) - max(zeros) <= SWEEP_STEP * 1.001


def next_duty(decided, pending):
    """The offset symbol to place next, from the decided (duty, held, bit) and the duties still pending.

    Where every decision so far is a one the threshold lies below every symbol placed, and the next
    steps one grid point below them; every decision a zero steps above. Where both came but not on
    neighbouring points, the next halves the gap. A symbol is placed before the decision of the one
    ahead of it is known, so pending duties count as placed.
    """
    zeros = [duty for duty, _, bit in decided if bit == 0]
    ones = [duty for duty, _, bit in decided if bit == 1]
    placed = [duty for duty, _, _ in decided] + list(pending)
    if not zeros and not ones:
        raise WaveformError("the offset search has no decision to go on")
    if not zeros:
        duty = min(placed) - SWEEP_STEP
    elif not ones:
        duty = max(placed) + SWEEP_STEP
    else:
        low, high = max(zeros), min(ones)
        inside = [round(low + SWEEP_STEP * step, 4) for step in range(1, int(round((high - low) / SWEEP_STEP)))]
        free = [duty for duty in inside if all(abs(duty - other) > 1e-6 for other in placed)]
        # nothing free: the pending symbol between them will close the bracket, and this one is not read
        duty = free[len(free) // 2] if free else pending[-1]
    duty = float(round(duty, 4))
    if not 0.3 <= duty <= 0.7:
        raise WaveformError(f"the offset search runs out of the 30% to 70% range at {duty * 100:.2f}%")
    return duty


def sweep_plan(range_, duties):
    """A 50% symbol to settle, then offset symbols of these duties at code 8 (a transient of its own)."""
    period = period_of(range_)
    if not duties:
        raise WaveformError("an offset sweep needs at least one symbol")
    symbols = [stimulus.Symbol(period, 0.5)] + [stimulus.Symbol(period, duty) for duty in duties]
    points, falls = stimulus.envelope_points(symbols, start=START)
    return Plan(range_, period, symbols, points, falls, [(0.0, CENTRE_CODE)], list(duties))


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


def choose(slope_up, slope_down, dead_time, offset, period, shift=0.0):
    theta = predict(slope_up, slope_down, dead_time, offset, period, shift)
    code = int(np.argmin(np.abs(theta - 0.5)))
    return TrimResult(code, [float(value) * 100 for value in theta], slope_up, slope_down, dead_time, offset, shift)


def sweep_centre(slope_up, slope_down, dead_time, period, shift=0.0):
    """The code-8 threshold with no offset, where the sweep is centred."""
    return float(predict(slope_up, slope_down, dead_time, 0.0, period, shift)[CENTRE_CODE])


def find_offset(player, centre):
    """Offset from offset symbols placed one at a time around centre until the decisions change.

    player.place(duty) places the next symbol at code 8; player.result() gives (held value,
    decision) of the oldest placed symbol not yet decided. A decision comes only during the symbol
    after its own, so one symbol is always placed ahead of the last decision.
    """
    pending = first_duties(centre)
    for duty in pending:
        player.place(duty)
    decided = []
    while True:
        duty = pending.pop(0)
        held, bit = player.result()
        if bit not in (0, 1):
            raise WaveformError(f"the offset symbol at {duty * 100:.2f}% has no decision")
        decided.append((duty, held, bit))
        if search_done(decided):
            offset, _ = decode.threshold_from_trials([(held, bit) for _, held, bit in decided])
            return offset
        if len(decided) + len(pending) >= SWEEP_TRIALS:
            raise WaveformError(f"the offset search found no change of decision in {SWEEP_TRIALS} symbols")
        duty = next_duty(decided, pending)
        player.place(duty)
        pending.append(duty)


class SessionSweep:
    """Offset symbols played on in a paused transient, from slot first on, at code 8."""

    def __init__(self, session, first, vdd=TRIM_VDD):
        self.session, self.slot, self.vdd = session, first, vdd
        self.falls = session.falls
        self.queue = []

    def place(self, duty):
        self.session.set(self.slot, duty, CENTRE_CODE)
        self.queue.append(self.slot)
        self.slot += 1

    def result(self):
        if not self.queue:
            raise WaveformError("no offset symbol is placed")
        fall = self.falls[self.queue.pop(0) + 1]
        self.run_to(fall + STROBE_WINDOW)
        return strobe_trial(self.waves(), fall, self.vdd)

    def run_to(self, time):
        self.session.run_to(time)

    def waves(self):
        return self.session.waves()


class RecordedSweep(SessionSweep):
    """The same symbols read back from a recorded trim transient; each placed duty must be the one recorded."""

    def __init__(self, waves, plan, first, vdd=TRIM_VDD):
        self.recorded, self.falls = waves, plan.falls
        self.slot, self.vdd, self.queue = first, vdd, []

    def place(self, duty):
        falls = self.falls
        if self.slot + 1 >= len(falls):
            raise WaveformError("the recorded transient has no slot left for the offset search")
        time, env = self.recorded["time"], self.recorded["env"]
        level = (stimulus.LOW + stimulus.HIGH) / 2
        rises = crossings(time, env, level, "rise")
        inside = rises[(rises > falls[self.slot]) & (rises < falls[self.slot + 1])]
        period = falls[self.slot + 1] - falls[self.slot]
        if len(inside) != 1 or abs((falls[self.slot + 1] - inside[0]) / period - duty) > 2e-3:
            raise WaveformError(f"the recorded symbol in slot {self.slot} is not the {duty * 100:.2f}% one the search places")
        self.queue.append(self.slot)
        self.slot += 1

    def run_to(self, time):
        if self.recorded["time"][-1] < time:
            raise WaveformError(f"the recorded transient ends before {time:.4g} s")

    def waves(self):
        return self.recorded


def strobe_trial(waves, fall, vdd=TRIM_VDD):
    """(held value, decision) of the symbol that ends at fall."""
    [(_, instant, bit)] = decode.strobes(waves, [fall], vdd, STROBE_WINDOW)
    if instant is None:
        raise WaveformError(f"no decision after the offset symbol ending at {fall:.4g} s")
    return decode.held_difference(waves, vdd, fall, STROBE_WINDOW), bit


def analyse(slope_waves, slope_plan, player, vdd=TRIM_VDD):
    """The chosen code and every code's predicted threshold, from the slope transient and the offset search."""
    slope_up, slope_down, dead_time, shift = analyse_slopes(slope_waves, slope_plan, vdd)
    period = slope_plan.period
    offset = find_offset(player, sweep_centre(slope_up, slope_down, dead_time, period, shift))
    return choose(slope_up, slope_down, dead_time, offset, period, shift)


def truncated(waves, stop):
    keep = waves["time"] <= stop
    return {name: values[keep] for name, values in waves.items()}


def run_trim(header_text, netlist_path, range_, folder, follow=None):
    """Simulate the trim transient at 1.2 V and 27 C on this corner and sample, and analyse it.

    The offset symbols play on in the slope transient after code 8's second symbol, which settles
    them as a separate transient's own first symbol would. With follow = (slots,
    switch_delay) the transient keeps that many slots more, each of which may switch code
    switch_delay after its falling edge, and (result, session, slot under way) is returned, so that
    a bench at 1.2 V and 27 C plays on in it.
    """
    header = deck.header_at(header_text, vdd=TRIM_VDD, temp=TRIM_TEMP)
    plan = make_plan(range_)
    capacity = OFFSET_FIRST + SWEEP_TRIALS + 3
    delays = {index: code_delay(index) for index in MEASURED_AT[1:]}
    if follow is not None:
        slots, switch_delay = follow
        delays.update({index: switch_delay for index in range(OFFSET_FIRST + 1, capacity + slots)})
        capacity += slots
    session = live.Session(folder, "trim", header, netlist_path, plan.period, range_, TRIM_VDD, capacity,
                           MEASURED_CODES[0], delays, start=START)
    for index, code in zip(MEASURED_AT, MEASURED_CODES):
        session.set(index, 0.5, code)
    for index in range(OFFSET_FIRST + 1, capacity):
        session.set(index, code=CENTRE_CODE)  # slots with a switch of their own hold code 8 until set

    # pause in the dump that ends code 8's second symbol, where the pause cannot move a held value
    # that is read, and place the offset symbols from the next symbol on (one later where the pause
    # overran that symbol's falling edge)
    session.run_to(session.falls[OFFSET_FIRST] + EARLY_PAUSE)
    early_waves = session.waves()
    first = OFFSET_FIRST if session.duty_open(OFFSET_FIRST) else OFFSET_FIRST + 1
    player = SessionSweep(session, first)
    result = analyse_session(early_waves, plan, player, session.waves)
    return result if follow is None else (result, session, player.slot - 1)


def analyse_session(early_waves, plan, player, final_waves):
    """The trim from one transient: the early slopes centre the offset search, and the final record
    (taken once the search is over) gives the slopes, the dead time and the shift."""
    early = make_plan(plan.range_, SLOPE_SYMBOLS - 1)
    estimate = analyse_slopes(truncated(early_waves, early.stop), early, held_at=EARLY_HELD_AT)
    offset = find_offset(player, sweep_centre(*estimate[:3], plan.period, estimate[3]))
    slope_up, slope_down, dead_time, shift = analyse_slopes(truncated(final_waves(), plan.stop), plan)
    return choose(slope_up, slope_down, dead_time, offset, plan.period, shift)


def session_plan(range_):
    """The slope plan with the falling edges of every slot the trim transient can hold."""
    plan = make_plan(range_)
    plan.falls = [START + index * plan.period for index in range(OFFSET_FIRST + SWEEP_TRIALS + 4)]
    return plan


def replay(waves, range_):
    """The trim from a recorded trim transient, whose offset symbols start in either slot the live
    procedure can start them in; the record must follow the search."""
    failures = []
    for first in (OFFSET_FIRST, OFFSET_FIRST + 1):
        try:
            player = RecordedSweep(waves, session_plan(range_), first)
            return analyse_session(waves, make_plan(range_), player, lambda: waves)
        except WaveformError as error:
            failures.append(f"from slot {first}: {error}")
    raise WaveformError("the record does not follow the offset search (" + "; ".join(failures) + ")")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pick the brodem trim code from one short transient.")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--range", type=int, default=int(float(os.environ.get("SIGNOFF_RANGE", "0"))))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--waves", metavar="FILE",
                        help="analyse the wrdata file of a trim transient (its wave.txt) instead of simulating")
    args = parser.parse_args(argv)
    try:
        if args.waves:
            result = replay(deck.read_probes(args.waves), args.range)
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
