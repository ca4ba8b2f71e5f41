import pytest

from benches.threshold import HISTORIES, round_symbols

PERIOD = 16e-6


def asked_of(*codes):
    """Two interpolation trials at each code, one after each history, as the threshold bench asks."""
    asked = {}
    for code in codes:
        asked[(code, HISTORIES[0])] = [0.494]
        asked[(code, HISTORIES[1])] = [0.506]
    return asked


def code_of_trial(kinds):
    return {index: kind[0] for index, kind in enumerate(kinds) if kind is not None}


@pytest.mark.parametrize("codes", [(7, 8), (8, 7), (3, 8, 12), (12, 3)])
def test_each_code_switch_lands_on_a_history_symbol(codes):
    # a switch at the edge that opens symbol j kicks the held value of symbol j - 1, which must not
    # be read; every trial from symbol j on is of the new code, and none before it is
    symbols, kinds, switches = round_symbols(PERIOD, asked_of(*codes))
    trials = code_of_trial(kinds)
    assert switches[0] == (0, min(codes))
    assert [code for _, code in switches] == sorted(codes)
    for index, code in switches[1:]:
        assert kinds[index - 1] is None
        assert kinds[index] is not None and kinds[index][0] == code
        assert all(trial_code < code for position, trial_code in trials.items() if position < index)
        assert all(trial_code >= code for position, trial_code in trials.items() if position >= index)


def test_a_round_opens_with_a_settling_symbol_and_pairs_each_trial_with_its_history():
    symbols, kinds, _ = round_symbols(PERIOD, asked_of(5, 8))
    assert kinds[0] is None and symbols[0].duty == 0.5
    assert len(symbols) == 1 + 2 * 4
    for index in code_of_trial(kinds):
        _, history, duty = kinds[index]
        assert symbols[index - 1].duty == history
        assert symbols[index].duty == duty


def test_one_code_switches_only_at_the_start():
    _, _, switches = round_symbols(PERIOD, asked_of(9))
    assert switches == [(0, 9)]
