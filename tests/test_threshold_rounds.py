import pytest

from benches.threshold import HISTORIES, SWITCH_DELAY, round_symbols, trim_schedule
from brodem import stimulus

PERIOD = 16e-6
LATEST_STROBE = 0.69e-6  # the dump's end after env's fall at the slowest crossing run, later than valid at ss_cold


def asked_of(*codes):
    """Two interpolation trials at each code, one after each history, as the threshold bench asks."""
    asked = {}
    for code in codes:
        asked[(code, HISTORIES[0])] = [0.494]
        asked[(code, HISTORIES[1])] = [0.506]
    return asked


def trial_codes(kinds):
    return {index: kind[0] for index, kind in enumerate(kinds) if kind is not None}


@pytest.mark.parametrize("codes", [(7, 8), (8, 7), (3, 8, 12), (12, 3)])
def test_each_code_opens_on_a_history_symbol_with_every_trial_on_its_side(codes):
    symbols, kinds, switches = round_symbols(PERIOD, asked_of(*codes))
    trials = trial_codes(kinds)
    assert switches[0] == (0, min(codes))
    assert [code for _, code in switches] == sorted(codes)
    for index, code in switches[1:]:
        # symbol index is the new code's first history symbol, and the one before it a trial of the old code
        assert kinds[index] is None and kinds[index + 1][0] == code
        assert kinds[index - 1] is not None and kinds[index - 1][0] < code
        assert all(trial_code < code for position, trial_code in trials.items() if position < index)
        assert all(trial_code >= code for position, trial_code in trials.items() if position > index)


@pytest.mark.parametrize("period", [4e-6, 16e-6])
def test_a_switch_falls_after_the_last_strobe_and_inside_the_history_symbol(period):
    symbols, kinds, switches = round_symbols(period, asked_of(5, 8, 11))
    _, falls = stimulus.envelope_points(symbols, start=4e-6)
    schedule = trim_schedule(falls, switches)
    assert schedule[0] == (0.0, 5)
    assert [code for _, code in schedule] == [5, 8, 11]
    for (instant, _), (index, _) in zip(schedule[1:], switches[1:]):
        opened, closed = falls[index], falls[index + 1]
        assert opened + LATEST_STROBE < instant < closed - period / 2
        # the previous trial ended at the edge that opens the history symbol
        assert kinds[index - 1] is not None
    assert SWITCH_DELAY == pytest.approx(1e-6)


def test_a_round_opens_with_a_settling_symbol_and_pairs_each_trial_with_its_history():
    symbols, kinds, _ = round_symbols(PERIOD, asked_of(5, 8))
    assert kinds[0] is None and symbols[0].duty == 0.5
    assert len(symbols) == 1 + 2 * 4
    for index in trial_codes(kinds):
        _, history, duty = kinds[index]
        assert symbols[index - 1].duty == history
        assert symbols[index].duty == duty


def test_one_code_switches_only_at_the_start():
    symbols, _, switches = round_symbols(PERIOD, asked_of(9))
    _, falls = stimulus.envelope_points(symbols, start=4e-6)
    assert switches == [(0, 9)]
    assert trim_schedule(falls, switches) == [(0.0, 9)]
