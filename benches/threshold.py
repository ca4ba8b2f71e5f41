"""Decision threshold after trim and at code 8, at this corner and mismatch sample."""

import os
import sys
from dataclasses import dataclass

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from brodem import bench, confirm, decode, deck, live, search, trim  # noqa: E402
from brodem.wave import WaveformError  # noqa: E402

HISTORIES = (0.4, 0.6)
CAPACITY = 40  # symbols a transient can hold; a round that does not fit starts another


# A later code switches this long after the falling edge that opens its first history symbol:
# after the previous trial's sample has fallen and its dump and capture are over (sample falls by
# 430 ns and the dump ends by 690 ns at the slowest crossing run, and valid, which rises as the dump
# ends, came by 684 ns at ss_cold in the CI run on 764f5e8), so the bits' switching kick falls on the
# history symbol's ramp, whose held value is not read, and the trim current has the rest of that
# symbol to settle before the first trial of the new code.
SWITCH_DELAY = 1e-6


@dataclass
class Slot:
    """One symbol of a round: its duty and code, and for a trial its key and duty."""

    duty: float
    code: int
    trial: tuple = None  # (code, history, duty)


def round_slots(asked):
    """Every trial of a round after a 40% or a 60% symbol of its own code, codes in rising order.

    A key whose history is None has no history symbol: its one trial opens the round and follows
    the symbol before it, which must be at its code.
    """
    slots = []
    follow = [(code, duties) for (code, history), duties in asked.items() if history is None]
    if len(follow) > 1 or any(len(duties) != 1 for _, duties in follow):
        raise search.SearchError("a round holds at most one trial without a history symbol")
    for code, duties in follow:
        slots.append(Slot(duties[0], code, (code, None, duties[0])))
    for code in sorted({code for code, history in asked if history is not None}):
        for history in HISTORIES:
            for duty in asked.get((code, history), []):
                slots += [Slot(history, code), Slot(duty, code, (code, history, duty))]
    return slots


class Rounds:
    """Plays each round of trials on in one transient of the whole macro; each trial gives (duty, bit, held).

    The first transient opens with a 50% symbol to settle. A round's last trial is decided during
    the symbol after it, which is already under way when the next round is known, so that symbol
    is played as lookahead (duty, code), the history that the next round most likely opens with;
    where the next round opens otherwise, it starts one symbol later.
    """

    def __init__(self, context, period, lookahead=None, capacity=CAPACITY, session=None, spare=None):
        self.context = context
        self.period = period
        self.lookahead = lookahead
        self.capacity = capacity
        self.count = 0
        # a transient already under way at this corner (the trim's, at 1.2 V and 27 C) may be given,
        # with its slot under way as the spare, so the first round needs no start of its own
        self.transients = 0 if session is None else 1
        self.session = session
        self.spare = spare  # the symbol after the last round
        self.trials = {}  # every (duty, bit, held) by key
        self.histories = {}  # held values of the history symbols by (code, duty)

    def _place(self, slots):
        """First symbol of the round, in this transient or a new one."""
        session = self.session
        follows = slots[0].trial is not None and slots[0].trial[1] is None
        if session is not None:
            start = self.spare
            if follows or (slots[0].duty, slots[0].code) != (session.duties[start], session.codes[start]):
                start += 1
            if start + len(slots) < session.capacity:
                if follows and session.codes[start - 1] != slots[0].code:
                    raise search.SearchError(f"the trial at code {slots[0].code} would follow a symbol of "
                                             f"code {session.codes[start - 1]}")
                return start
        self.transients += 1
        context = self.context
        self.session = live.Session(os.path.join(context.folder, f"rounds{self.transients}"), "rounds",
                                    context.header, context.netlist, self.period, context.range_, context.vdd,
                                    self.capacity, slots[0].code, SWITCH_DELAY, start=bench.START)
        if 1 + len(slots) >= self.capacity:
            raise search.SearchError(f"a round of {len(slots)} symbols does not fit one transient")
        return 1

    def __call__(self, asked):
        self.count += 1
        slots = round_slots(asked)
        if not slots:
            raise search.SearchError("a round with no trials")
        start = self._place(slots)
        session = self.session
        for offset, slot in enumerate(slots):
            session.set(start + offset, slot.duty, slot.code)
        end = start + len(slots)
        duty, code = self.lookahead or (0.5, slots[-1].code)
        session.set(end, duty, code)
        session.run_to(session.falls[end] + bench.STROBE_WINDOW)
        self.spare = end

        waves = session.waves()
        vdd = self.context.vdd
        answers = {key: [] for key in asked}
        for offset, slot in enumerate(slots):
            fall = session.falls[start + offset + 1]
            if slot.trial is None:
                held = decode.held_difference(waves, vdd, fall, bench.STROBE_WINDOW)
                self.histories.setdefault((slot.code, slot.duty), []).append(held)
                continue
            code, history, duty = slot.trial
            [(_, instant, bit)] = bench.decisions(waves, [fall], vdd)
            if instant is None:
                raise WaveformError(f"no decision for the {duty:.4f} trial at code {code} ending at {fall:.4g} s")
            held = decode.held_difference(waves, vdd, fall, bench.STROBE_WINDOW)
            answers[(code, history)].append((duty, bit, held))
            self.trials.setdefault((code, history), []).append((duty, bit, held))
        return answers


def main():
    context = bench.Context()
    period = trim.period_of(context.range_)
    folder = os.path.join(context.folder, "trim")
    # where the corner is the trim's own supply and temperature (tt), the rounds play on in the trim's transient
    at_trim = context.vdd == trim.TRIM_VDD and \
        deck.header_at(context.header, vdd=trim.TRIM_VDD, temp=trim.TRIM_TEMP) == context.header
    if at_trim:
        result, session, spare = trim.run_trim(context.header, context.netlist, context.range_, folder,
                                               follow=(CAPACITY, SWITCH_DELAY))
    else:
        result, session, spare = trim.run_trim(context.header, context.netlist, context.range_, folder), None, None
    print(result.report())
    print(f"rounds_in_trim_transient = {int(at_trim)}")

    trimmed = [(result.code, history) for history in HISTORIES]
    predictions = {key: result.predicted_pct[key[0]] / 100 for key in trimmed}
    # Code 8 takes one trial that opens the first round, right after a code-8 symbol near 50% (the
    # transient's settling symbol, or at tt the symbol under way after the offset search), and its
    # held value is interpolated with the slope in duty of the trimmed code's 40% and 60% history
    # symbols at this corner. The 20% between them keeps the 0.5 mV that a held value moves with the
    # solver's steps to under 1% of the slope, where two trials 0.5% apart let it move the slope by 15%.
    untrimmed = (trim.CENTRE_CODE, None)
    riders = {}
    if result.code != trim.CENTRE_CODE:
        riders[untrimmed] = [round(result.predicted_pct[trim.CENTRE_CODE] / 100, 6)]
    rounds = Rounds(context, period, lookahead=(HISTORIES[0], result.code), session=session, spare=spare)

    # the trimmed code's two trials take one history each and share one interpolation, and the
    # decision of each serves as one edge of its history's bracket
    found = confirm.measure(rounds, predictions, result.offset, confirm=trimmed, groups=[tuple(trimmed)],
                            riders=riders, reuse=True)
    print(f"rounds = {rounds.count}")
    print(f"transients = {rounds.transients}")

    for (code, history), threshold in sorted(found.items()):
        tag = f"code{code}_after{int(history * 100)}"
        print(f"{tag}_interpolated_pct = {threshold.interpolated * 100:.3f}")
        if threshold.confirmed:
            if threshold.limit is None:
                print(f"{tag}_low_pct = {threshold.low * 100:.3f}")
                print(f"{tag}_high_pct = {threshold.high * 100:.3f}")
            print(f"{tag}_edge_pct = {threshold.far_edge() * 100:.3f}")
            print(f"{tag}_searched = {int(threshold.searched)}")
    print(f"trimmed_pct = {confirm.worst(found[key] for key in trimmed) * 100:.3f}")
    print(f"trimmed_resolution_pct = {max(found[key].width for key in trimmed) * 100:.3f}")
    if not riders:
        untrimmed_value = found[(trim.CENTRE_CODE, HISTORIES[0])].interpolated
    else:
        [(duty, _, held)] = rounds.trials[untrimmed]
        span = [(history, held) for history in HISTORIES for held in rounds.histories[(result.code, history)]]
        untrimmed_value = confirm.borrowed((duty, held), span, result.offset)
    print(f"untrimmed_pct = {untrimmed_value * 100:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (WaveformError, deck.SimulationError, search.SearchError, OSError, ValueError) as error:
        print(f"threshold: {error}", file=sys.stderr)
        sys.exit(1)
