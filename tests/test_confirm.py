import math

import pytest

from brodem import confirm, search
from brodem.wave import WaveformError

GAIN = 0.64  # V of held value per unit duty, 6.4 mV per 1%


def macro(thresholds, level=0.0, log=None, broken=None):
    """Rounds of an ideal demodulator whose held value crosses level at each key's threshold."""
    def run(asked):
        if log is not None:
            log.append(asked)
        answers = {}
        for key, duties in asked.items():
            trials = []
            for duty in duties:
                held = GAIN * (duty - thresholds[key]) + level
                trials.append((duty, 1 if held > level else 0, held))
            answers[key] = trials
        return broken(answers) if broken else answers
    return run


def test_interpolation_finds_a_known_crossing():
    trials = [(0.46, -6.4e-3), (0.48, 6.4e-3)]
    assert confirm.interpolate(trials, 0.0) == pytest.approx(0.47, abs=1e-9)
    # half a percent above at 3.2 mV, whatever the order of the trials
    assert confirm.interpolate(trials[::-1], 3.2e-3) == pytest.approx(0.475, abs=1e-9)
    assert confirm.interpolate(trials, -3.2e-3) == pytest.approx(0.465, abs=1e-9)


def test_held_value_falling_with_duty_fails():
    with pytest.raises(WaveformError):
        confirm.interpolate([(0.46, 6.4e-3), (0.48, -6.4e-3)], 0.0)


@pytest.mark.parametrize("trials", [[(0.46, 1e-3)], [(0.46, 1e-3), (0.46, 2e-3)], [(0.46, math.nan), (0.48, 1e-3)],
                                    [(0.46, None), (0.48, 1e-3)]])
def test_missing_or_garbled_trials_fail(trials):
    with pytest.raises(WaveformError):
        confirm.interpolate(trials, 0.0)


def test_right_level_confirms_in_two_rounds():
    log = []
    results = confirm.measure(macro({"a": 0.4712}, log=log), {"a": 0.475}, 0.0)
    found = results["a"]
    assert found.interpolated == pytest.approx(0.4712, abs=1e-6)
    assert (found.low, found.high) == (pytest.approx(0.4687), pytest.approx(0.4737))
    assert found.far_edge() == pytest.approx(0.4687)
    assert len(log) == 2 and not found.searched
    assert log[0]["a"] == [pytest.approx(0.469), pytest.approx(0.481)]


def test_level_off_by_half_a_sweep_step_moves_the_pair_once():
    # the comparator sits 3.2 mV above the level the interpolation uses
    log = []
    results = confirm.measure(macro({"a": 0.52}, level=3.2e-3, log=log), {"a": 0.51}, 0.0)
    found = results["a"]
    assert found.interpolated == pytest.approx(0.515, abs=1e-6)
    assert len(log) == 3 and not found.searched
    assert found.low < 0.52 < found.high
    assert found.far_edge() == pytest.approx(found.high)


def test_level_off_the_other_way_moves_the_pair_down():
    results = confirm.measure(macro({"a": 0.48}, level=-3.2e-3), {"a": 0.49}, 0.0)
    assert results["a"].low < 0.48 < results["a"].high
    assert not results["a"].searched


def test_second_miss_falls_back_to_the_search():
    log = []
    results = confirm.measure(macro({"a": 0.47}, level=9e-3, log=log), {"a": 0.47}, 0.0)
    found = results["a"]
    assert found.searched
    assert found.low <= 0.47 <= found.high
    assert found.high - found.low <= search.FINEST + search.SLACK
    assert len(log) > 3


def test_threshold_beyond_reach_prints_the_search_limit():
    results = confirm.measure(macro({"a": 0.20}), {"a": 0.33}, 0.0)
    assert results["a"].limit == search.LOWEST
    assert results["a"].far_edge() == search.LOWEST


@pytest.mark.parametrize("first, second", [(0.47, 0.49), (0.49, 0.47), (0.53, 0.51), (0.51, 0.53)])
def test_worst_history_is_picked_in_both_orders(first, second):
    truth = {(8, 0.4): first, (8, 0.6): second}
    results = confirm.measure(macro(truth), {key: 0.5 for key in truth}, 0.0)
    farther = max(truth.values(), key=lambda value: abs(value - 0.5))
    edge = confirm.worst(results.values())
    assert abs(edge - farther) <= confirm.CONFIRM + 1e-9
    assert abs(edge - 0.5) >= abs(farther - 0.5)


def test_unconfirmed_keys_keep_the_interpolation_only():
    log = []
    truth = {"trimmed": 0.505, "untrimmed": 0.445}
    results = confirm.measure(macro(truth, log=log), {"trimmed": 0.50, "untrimmed": 0.45}, 0.0, confirm=["trimmed"])
    assert results["untrimmed"].interpolated == pytest.approx(0.445, abs=1e-6)
    assert "untrimmed" not in log[1]
    with pytest.raises(search.SearchError):
        results["untrimmed"].far_edge()


def test_round_that_drops_a_trial_fails():
    def drop(answers):
        return {key: trials[:1] for key, trials in answers.items()}
    with pytest.raises(search.SearchError):
        confirm.measure(macro({"a": 0.5}, broken=drop), {"a": 0.5}, 0.0)


def test_round_with_an_undecided_trial_fails():
    def undecided(answers):
        return {key: [(duty, None, held) for duty, _, held in trials] for key, trials in answers.items()}
    with pytest.raises(search.SearchError):
        confirm.measure(macro({"a": 0.5}, broken=undecided), {"a": 0.5}, 0.0)


def test_no_thresholds_fail():
    with pytest.raises(search.SearchError):
        confirm.worst([])


def test_two_histories_share_one_interpolation():
    # the lower trial follows a 40% symbol and the upper a 60% symbol; each history is confirmed
    log = []
    truth = {(8, 0.4): 0.471, (8, 0.6): 0.472}
    groups = [((8, 0.4), (8, 0.6))]
    results = confirm.measure(macro(truth, log=log), {key: 0.475 for key in truth}, 0.0, groups=groups)
    assert log[0] == {(8, 0.4): [pytest.approx(0.469)], (8, 0.6): [pytest.approx(0.481)]}
    # the line through (0.469, held after 40%) and (0.481, held after 60%)
    held_low, held_high = GAIN * (0.469 - 0.471), GAIN * (0.481 - 0.472)
    expected = 0.469 - held_low * 0.012 / (held_high - held_low)
    assert results[(8, 0.4)].interpolated == results[(8, 0.6)].interpolated == pytest.approx(expected, abs=1e-9)
    assert len(log) == 2 and set(log[1]) == set(truth)
    for key, value in truth.items():
        assert results[key].low < value < results[key].high


@pytest.mark.parametrize("groups", [[("a",)], [("a", "b"), ("b", "c")], [("a", "z")]])
def test_garbled_groups_fail(groups):
    with pytest.raises(search.SearchError):
        confirm.measure(macro({"a": 0.5, "b": 0.5, "c": 0.5}), {"a": 0.5, "b": 0.5, "c": 0.5}, 0.0, groups=groups)


def test_group_with_two_predictions_fails():
    with pytest.raises(search.SearchError):
        confirm.measure(macro({"a": 0.5, "b": 0.5}), {"a": 0.5, "b": 0.51}, 0.0, groups=[("a", "b")])


def test_one_trial_takes_the_slope_of_another_codes_trials():
    line = [(0.46, -6.4e-3), (0.48, 6.4e-3)]  # 0.64 V per unit duty
    # 3.2 mV below the level at 50% means half a percent above it
    assert confirm.borrowed((0.5, -3.2e-3), line, 0.0) == pytest.approx(0.505, abs=1e-9)
    assert confirm.borrowed((0.5, -3.2e-3), line[::-1], 3.2e-3) == pytest.approx(0.51, abs=1e-9)
    assert confirm.borrowed((0.5, 6.4e-3), line, 0.0) == pytest.approx(0.49, abs=1e-9)


@pytest.mark.parametrize("trial, line", [((0.5, 1e-3), [(0.46, 6.4e-3), (0.48, -6.4e-3)]),
                                         ((0.5, 1e-3), [(0.46, 1e-3)]),
                                         ((0.5, math.nan), [(0.46, -6.4e-3), (0.48, 6.4e-3)]),
                                         ((None, 1e-3), [(0.46, -6.4e-3), (0.48, 6.4e-3)])])
def test_borrowed_slope_that_falls_or_is_missing_or_garbled_fails(trial, line):
    with pytest.raises(WaveformError):
        confirm.borrowed(trial, line, 0.0)


def test_a_rider_plays_once_in_the_first_round():
    log = []
    thresholds = {"a": 0.4712, "b": 0.52}
    results = confirm.measure(macro(thresholds, log=log), {"a": 0.475}, 0.0, riders={"b": [0.515]})
    assert log[0]["b"] == [0.515] and log[0]["a"] == [pytest.approx(0.469), pytest.approx(0.481)]
    assert all("b" not in asked for asked in log[1:])
    assert set(results) == {"a"}
    with pytest.raises(search.SearchError):
        confirm.measure(macro(thresholds), {"a": 0.475}, 0.0, riders={"a": [0.5]})


# EDGES FROM THE INTERPOLATION TRIALS

def test_reuse_takes_the_interpolation_decisions_as_edges():
    # after a 40% symbol the lower trial decides 0, after a 60% symbol the upper decides 1, so each
    # history lacks one edge only
    log = []
    truth = {(8, 0.4): 0.503, (8, 0.6): 0.504}
    groups = [tuple(truth)]
    results = confirm.measure(macro(truth, log=log), {key: 0.502 for key in truth}, 0.0, groups=groups, reuse=True)
    threshold = results[(8, 0.4)].interpolated
    assert log[0] == {(8, 0.4): [pytest.approx(0.496)], (8, 0.6): [pytest.approx(0.508)]}
    assert log[1] == {(8, 0.4): [pytest.approx(threshold + 0.0025, abs=1e-6)],
                      (8, 0.6): [pytest.approx(threshold - 0.0025, abs=1e-6)]}
    assert len(log) == 2
    assert (results[(8, 0.4)].low, results[(8, 0.6)].high) == (pytest.approx(0.496), pytest.approx(0.508))
    for key, value in truth.items():
        assert results[key].low < value < results[key].high
    # the 60% history's 50.8% sets the figure; the 40% history's bracket is the wider
    assert confirm.worst(results.values()) == pytest.approx(0.508)
    assert results[(8, 0.4)].width == pytest.approx(threshold + 0.0025 - 0.496, abs=1e-6)
    assert results[(8, 0.6)].width == pytest.approx(0.508 - threshold + 0.0025, abs=1e-6)


def test_reuse_with_both_decisions_alike_confirms_the_other_side():
    # the threshold lies 1% under the prediction, so both interpolation trials decide 1
    log = []
    truth = {(8, 0.4): 0.480, (8, 0.6): 0.481}
    results = confirm.measure(macro(truth, log=log), {key: 0.49 for key in truth}, 0.0, groups=[tuple(truth)],
                              reuse=True)
    threshold = results[(8, 0.4)].interpolated
    below, above = pytest.approx(threshold - 0.0025, abs=1e-6), pytest.approx(threshold + 0.0025, abs=1e-6)
    # 48.4% after a 40% symbol is an upper edge; 49.6% after a 60% symbol lies 1.6% above and is not
    assert log[1] == {(8, 0.4): [below], (8, 0.6): [below, above]}
    assert results[(8, 0.4)].high == pytest.approx(0.484) and results[(8, 0.6)].high == above
    assert confirm.worst(results.values()) == below


def test_reuse_leaves_out_a_decision_beyond_reach():
    # a single key whose upper trial lies 1.5% above the interpolation: that edge is confirmed again
    log = []
    results = confirm.measure(macro({"a": 0.477}, log=log), {"a": 0.48}, 0.0, reuse=True)
    found = results["a"]
    assert log[0]["a"] == [pytest.approx(0.474), pytest.approx(0.486)]
    assert len(log) == 1 and (found.low, found.high) == (pytest.approx(0.474), pytest.approx(0.486))
    log = []
    results = confirm.measure(macro({"a": 0.4720}, log=log), {"a": 0.4855}, 0.0, reuse=True)
    found = results["a"]
    # 47.95% and 49.15% both decide 1; 49.15% lies 1.95% above the threshold and is not an edge
    assert log[1]["a"] == [pytest.approx(round(0.472 - 0.0025, 6))]
    assert found.high == pytest.approx(0.4795) and found.low == pytest.approx(0.4695)


def test_reuse_misses_move_once_then_search():
    log = []
    results = confirm.measure(macro({"a": 0.52}, level=3.2e-3, log=log), {"a": 0.51}, 0.0, reuse=True)
    found = results["a"]
    assert found.interpolated == pytest.approx(0.515, abs=1e-6)
    # 51.6% decided 0, 51.85% decided 0 (a miss), then 52.35% decided 1
    assert [asked["a"] for asked in log[1:]] == [[pytest.approx(0.5185)], [pytest.approx(0.5235)]]
    assert (found.low, found.high) == (pytest.approx(0.5185), pytest.approx(0.5235)) and not found.searched
    log = []
    results = confirm.measure(macro({"a": 0.47}, level=9e-3, log=log), {"a": 0.47}, 0.0, reuse=True)
    found = results["a"]
    assert found.searched and found.low <= 0.47 <= found.high
    assert found.high - found.low <= search.FINEST + search.SLACK


@pytest.mark.parametrize("first, second", [(0.47, 0.49), (0.49, 0.47), (0.53, 0.51), (0.51, 0.53)])
def test_reuse_picks_the_worst_history_in_both_orders(first, second):
    truth = {(8, 0.4): first, (8, 0.6): second}
    results = confirm.measure(macro(truth), {key: 0.5 for key in truth}, 0.0, reuse=True)
    for key, value in truth.items():
        assert results[key].low <= value <= results[key].high
    farther = max(truth.values(), key=lambda value: abs(value - 0.5))
    assert abs(confirm.worst(results.values()) - 0.5) >= abs(farther - 0.5)


def test_reuse_contradicting_decisions_go_to_the_search():
    # a demodulator that decides 1 at 49.6% but 0 at 50.8% is not monotonic
    log = []

    def contrary(answers):
        return {key: [(duty, 1 if duty < 0.5 else 0, held) for duty, _, held in trials]
                for key, trials in answers.items()}
    results = confirm.measure(macro({"a": 0.5}, log=log, broken=contrary), {"a": 0.502}, 0.0, reuse=True)
    assert results["a"].searched and len(log) >= 2


def test_reuse_rider_plays_in_the_first_round_where_nothing_is_left_to_confirm():
    log = []
    results = confirm.measure(macro({"a": 0.477, "b": 0.52}, log=log), {"a": 0.48}, 0.0, riders={"b": [0.515]},
                              reuse=True)
    assert len(log) == 1 and log[0]["b"] == [0.515]
    assert results["a"].width == pytest.approx(0.012)


def test_reuse_round_that_drops_a_trial_fails():
    def drop(answers):
        return {key: trials[:1] for key, trials in answers.items()}
    with pytest.raises(search.SearchError):
        confirm.measure(macro({"a": 0.5}, broken=drop), {"a": 0.5}, 0.0, reuse=True)


def test_width_of_an_unconfirmed_threshold_fails():
    with pytest.raises(search.SearchError):
        confirm.Threshold(0.5).width
