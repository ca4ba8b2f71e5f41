import numpy as np
import pytest

from benches import threshold
from benches.threshold import HISTORIES, SWITCH_DELAY, Rounds, round_slots
from brodem import confirm, live, search
from brodem.wave import WaveformError
from tests import synthetic

FAST = 4e-6
LATEST_STROBE = 0.69e-6  # the dump's end after env's fall at the slowest crossing run, later than valid at ss_cold
SLOPE = 2e5  # V/s of outp - outn at code 8, either way
STEP = 4e3  # V/s a code moves both ramps


def asked_of(*codes):
    """Two interpolation trials at each code, one after each history, as the threshold bench asks."""
    asked = {}
    for code in codes:
        asked[(code, HISTORIES[0])] = [0.494]
        asked[(code, HISTORIES[1])] = [0.506]
    return asked


class Context:
    folder = "unused"
    header = ""
    netlist = "unused"
    range_ = 1
    vdd = synthetic.VDD


class IdealSession(live.Session):
    """A session whose transient is the ideal demodulator of tests/synthetic.py."""

    made = []

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        IdealSession.made.append(self)

    def run_to(self, time):
        if time > self.stop or (self.time is not None and time <= self.time):
            raise WaveformError("out of order")
        self.time = time

    def waves(self, probes=None):
        schedule = [(0.0, self.codes[0])]
        schedule += [(self.falls[index] + self.delays[index], code) for index, code in enumerate(self.codes)
                     if index and code != self.codes[index - 1]]
        up = [SLOPE + STEP * (code - 8) for code in range(16)]
        down = [-SLOPE + STEP * (code - 8) for code in range(16)]
        return synthetic.waves(self.envelope_points(), schedule, up, down, self.time + 1e-8)


@pytest.fixture
def ideal(monkeypatch):
    IdealSession.made = []
    monkeypatch.setattr(live, "Session", IdealSession)
    return IdealSession.made


@pytest.mark.parametrize("codes", [(7, 8), (8, 7), (3, 8, 12), (12, 3)])
def test_each_code_opens_on_a_history_symbol_with_every_trial_after_its_own_code(codes):
    slots = round_slots(asked_of(*codes))
    assert [slot.code for slot in slots] == sorted(slot.code for slot in slots)
    for index, slot in enumerate(slots):
        if slot.trial is None:
            assert slots[index + 1].trial is not None and slots[index + 1].code == slot.code
            assert slot.duty == slots[index + 1].trial[1]
        else:
            assert slots[index - 1].trial is None and slot.trial[0] == slot.code and slot.duty == slot.trial[2]
    assert len(slots) == 4 * len(codes)


@pytest.mark.parametrize("period", [4e-6, 16e-6])
def test_a_switch_falls_after_the_last_strobe_and_inside_the_history_symbol(period):
    session = live.Session("unused", "rounds", "", "unused", period, 0, 1.2, 6, 5, SWITCH_DELAY)
    for index, code in enumerate([5, 5, 8, 8, 11, 11]):
        session.set(index, 0.5, code)
    points = session.code_points(0)
    switches = [(time, level) for (time, level), (_, before) in zip(points[1:], points) if level != before]
    assert len(switches) == 2  # bit 0 goes 5 -> 8 -> 11: 1, 0, 1
    for time, _ in switches:
        index = max(i for i, fall in enumerate(session.falls) if fall < time)
        assert session.falls[index] + LATEST_STROBE < time < session.falls[index + 1] - period / 2
    assert SWITCH_DELAY == pytest.approx(1e-6)


def test_a_slot_that_has_begun_cannot_change():
    session = live.Session("unused", "rounds", "", "unused", FAST, 1, 1.2, 6, 8, SWITCH_DELAY)
    session.time = session.falls[2] + 0.6e-6
    with pytest.raises(WaveformError):
        session.set(2, duty=0.45)  # its falling edge is over
    session.set(2, code=9)  # its switch, 1 us after the edge, is still ahead
    session.time = session.falls[2] + 1.2e-6
    with pytest.raises(WaveformError):
        session.set(2, code=10)
    session.time = session.falls[2] + 0.4e-6
    session.set(2, duty=0.45, code=9)
    with pytest.raises(WaveformError):
        session.set(0, code=3)
    with pytest.raises(WaveformError):
        session.set(6, duty=0.5)


def test_rounds_play_on_in_one_transient_and_find_the_ideal_threshold(ideal):
    rounds = Rounds(Context(), FAST, lookahead=(HISTORIES[0], 8))
    keys = [(8, history) for history in HISTORIES]
    found = confirm.measure(rounds, {key: 0.49 for key in keys}, 0.0, groups=[tuple(keys)])
    assert rounds.transients == 1 and len(ideal) == 1
    session = ideal[0]
    # settle, two trials with their histories, then four confirming trials from the lookahead on
    assert session.duties[0] == 0.5
    assert session.duties[1] == 0.4 and session.duties[3] == 0.6 and session.duties[5] == 0.4
    assert rounds.spare == 13
    for key in keys:
        assert found[key].confirmed and not found[key].searched
        assert 0.45 < found[key].interpolated < 0.55
        assert found[key].high - found[key].low == pytest.approx(0.005)
    assert {key: len(trials) for key, trials in rounds.trials.items()} == {keys[0]: 3, keys[1]: 3}


def test_a_round_that_opens_otherwise_starts_after_the_lookahead_symbol(ideal):
    rounds = Rounds(Context(), FAST, lookahead=(HISTORIES[0], 8))
    rounds({(8, 0.4): [0.49]})
    assert rounds.spare == 3 and ideal[0].duties[3] == 0.4
    rounds({(8, 0.6): [0.51]})  # opens with a 60% symbol, so the 40% one is passed by
    session = ideal[0]
    assert session.duties[3:6] == [0.4, 0.6, 0.51]
    rounds({(8, 0.4): [0.5]})
    assert session.duties[6:8] == [0.4, 0.5]  # the lookahead served as its history
    rounds({(5, 0.4): [0.46]})
    assert session.codes[9:11] == [5, 5] and session.codes[8] == 8


@pytest.mark.parametrize("spare_duty, first", [(0.4, 5), (0.53, 6)])
def test_rounds_play_on_in_a_transient_already_under_way(ideal, spare_duty, first):
    # a transient of an earlier stage, paused with slot 5 under way: a 40% symbol at code 8 serves as
    # the first round's history, any other symbol is passed by
    session = IdealSession("unused", "trim", "", "unused", FAST, 1, synthetic.VDD, 30, 8, SWITCH_DELAY)
    session.set(5, spare_duty, 8)
    session.run_to(session.falls[5] + 1.5e-6)
    rounds = Rounds(Context(), FAST, lookahead=(HISTORIES[0], 8), session=session, spare=5)
    keys = [(8, history) for history in HISTORIES]
    found = confirm.measure(rounds, {key: 0.49 for key in keys}, 0.0, groups=[tuple(keys)])
    assert rounds.transients == 1 and len(ideal) == 1
    assert session.duties[first:first + 4] == [0.4, pytest.approx(0.484), 0.6, pytest.approx(0.496)]
    for key in keys:
        assert found[key].confirmed and 0.45 < found[key].interpolated < 0.55


def test_a_round_that_does_not_fit_opens_another_transient(ideal):
    rounds = Rounds(Context(), FAST, capacity=8)
    rounds({(8, 0.4): [0.48, 0.5]})
    rounds({(8, 0.4): [0.49, 0.51]})
    assert rounds.transients == 2 and len(ideal) == 2
    with pytest.raises(search.SearchError):
        rounds({(8, 0.4): [0.4, 0.45, 0.5, 0.55]})


def test_untrimmed_threshold_from_one_trial_and_another_codes_history_symbols(ideal):
    rounds = Rounds(Context(), FAST, lookahead=(HISTORIES[0], 7))
    [(duty, _, held)] = rounds({(8, 0.4): [0.5]})[(8, 0.4)]
    rounds({(7, 0.4): [0.48], (7, 0.6): [0.5]})
    span = [(history, held) for history in HISTORIES for held in rounds.histories[(7, history)]]
    assert len(span) == 2 and span[0][1] < 0 < span[1][1]
    gains = np.diff([held for _, held in span]) / np.diff([duty for duty, _ in span])
    borrowed = confirm.borrowed((duty, held), span, 0.0)
    # against code 8's own two-trial line
    rounds({(8, 0.4): [0.49, 0.51]})
    own = confirm.interpolate([(duty, held) for duty, _, held in rounds.trials[(8, 0.4)]], 0.0)
    assert borrowed == pytest.approx(own, abs=5e-4)  # the ideal transient keeps a 10 ns grid
    assert gains[0] > 0


# A TRIAL WITHOUT A HISTORY SYMBOL

def test_a_trial_without_history_opens_the_round_with_no_symbol_of_its_own():
    asked = asked_of(7)
    asked[(8, None)] = [0.503]
    slots = round_slots(asked)
    assert slots[0].trial == (8, None, 0.503) and slots[0].code == 8
    assert [slot.code for slot in slots[1:]] == [7, 7, 7, 7] and len(slots) == 5
    with pytest.raises(search.SearchError):
        round_slots({(8, None): [0.5, 0.51]})
    with pytest.raises(search.SearchError):
        round_slots({(8, None): [0.5], (9, None): [0.5]})


def test_a_trial_without_history_follows_the_settling_symbol_of_a_new_transient(ideal):
    rounds = Rounds(Context(), FAST, lookahead=(HISTORIES[0], 7))
    asked = asked_of(7)
    asked[(8, None)] = [0.503]
    rounds(asked)
    session = ideal[0]
    assert session.codes[:3] == [8, 8, 7] and session.duties[:3] == [0.5, 0.503, 0.4]
    assert [trial[0] for trial in rounds.trials[(8, None)]] == [0.503]


@pytest.mark.parametrize("spare_duty", [0.503, 0.47])
def test_a_trial_without_history_follows_the_symbol_under_way(ideal, spare_duty):
    # even a spare of the same duty is passed by, so the trial always has a symbol before it
    session = IdealSession("unused", "trim", "", "unused", FAST, 1, synthetic.VDD, 30, 8, SWITCH_DELAY)
    session.set(5, spare_duty, 8)
    session.run_to(session.falls[5] + 1.5e-6)
    rounds = Rounds(Context(), FAST, lookahead=(HISTORIES[0], 7), session=session, spare=5)
    asked = asked_of(7)
    asked[(8, None)] = [0.503]
    rounds(asked)
    assert session.duties[5:8] == [spare_duty, 0.503, 0.4] and session.codes[5:8] == [8, 8, 7]


def test_a_trial_without_history_after_another_code_fails(ideal):
    session = IdealSession("unused", "trim", "", "unused", FAST, 1, synthetic.VDD, 30, 8, SWITCH_DELAY)
    session.set(5, 0.5, 6)
    session.run_to(session.falls[5] + 1.5e-6)
    rounds = Rounds(Context(), FAST, session=session, spare=5)
    with pytest.raises(search.SearchError):
        rounds({(8, None): [0.503]})
