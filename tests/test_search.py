import pytest

from brodem import search


def oracle(thresholds, log=None):
    """A demodulator whose threshold per key is known: a duty above it decides 1."""

    def run_round(asked):
        if log is not None:
            log.append(asked)
        return {key: [(duty, int(duty > thresholds[key])) for duty in duties] for key, duties in asked.items()}

    return run_round


def test_threshold_inside_the_first_window():
    brackets = search.search(oracle({"a": 0.512}), {"a": 0.50})
    assert brackets["a"].value == pytest.approx(0.512, abs=search.FINEST)


def test_threshold_above_the_start_window_is_found():
    # prediction 50.3%, real threshold 54.0%: the first window ends at 51.5% and decides zero throughout
    brackets = search.search(oracle({"a": 0.540}), {"a": 0.503})
    assert brackets["a"].limit is None
    assert brackets["a"].value == pytest.approx(0.540, abs=search.FINEST)


def test_threshold_below_the_start_window_is_found():
    brackets = search.search(oracle({"a": 0.431}), {"a": 0.503})
    assert brackets["a"].value == pytest.approx(0.431, abs=search.FINEST)


def test_threshold_beyond_reach_prints_the_limit_on_each_side():
    high = search.search(oracle({"a": 0.90}), {"a": 0.50})
    low = search.search(oracle({"a": 0.10}), {"a": 0.50})
    assert high["a"].value == search.HIGHEST
    assert low["a"].value == search.LOWEST


def test_keys_are_searched_together_and_kept_apart():
    log = []
    brackets = search.search(oracle({"x": 0.47, "y": 0.56}, log), {"x": 0.50, "y": 0.50})
    assert brackets["x"].value == pytest.approx(0.47, abs=search.FINEST)
    assert brackets["y"].value == pytest.approx(0.56, abs=search.FINEST)
    assert set(log[0]) == {"x", "y"}
    assert len(log) < 8


def test_a_window_tries_both_ends_and_its_middle_first():
    log = []
    search.search(oracle({"a": 0.5}, log), {"a": 0.5})
    assert log[0]["a"] == [pytest.approx(0.5 - search.WINDOW / 2), pytest.approx(0.5), pytest.approx(0.5 + search.WINDOW / 2)]


def test_a_threshold_near_the_prediction_takes_two_rounds():
    # 0.55% off a 2.4% window: the middle and one end bracket it, three more trials split 1.2% into 0.3%
    log = []
    brackets = search.search(oracle({"a": 0.5055}, log), {"a": 0.50})
    assert len(log) == 2
    assert brackets["a"].high - brackets["a"].low <= search.FINEST + search.SLACK
    assert brackets["a"].value == pytest.approx(0.5055, abs=search.FINEST / 2)


def test_inverted_decisions_give_an_overlap_band_not_a_clean_threshold():
    # a demodulator that decides backwards makes the highest zero exceed the lowest one
    def backwards(asked):
        return {key: [(duty, int(duty < 0.5)) for duty in duties] for key, duties in asked.items()}

    brackets = search.search(backwards, {"a": 0.5})
    assert brackets["a"].band > 0


def test_missing_or_undecided_trials_fail():
    with pytest.raises(search.SearchError):
        search.search(lambda asked: {}, {"a": 0.5})
    with pytest.raises(search.SearchError):
        search.search(lambda asked: {key: [(duty, None) for duty in duties] for key, duties in asked.items()}, {"a": 0.5})
    with pytest.raises(search.SearchError):
        search.search(lambda asked: {key: [(0.1, 1)] for key in asked}, {"a": 0.5})


def test_a_coarser_key_stops_sooner_and_the_finer_one_is_unchanged():
    log = []
    brackets = search.search(oracle({"fine": 0.5055, "coarse": 0.5055}, log), {"fine": 0.50, "coarse": 0.50},
                             finest={"fine": search.FINEST, "coarse": 2 * search.WINDOW / 4})
    assert "coarse" not in log[1]
    assert brackets["coarse"].high - brackets["coarse"].low == pytest.approx(search.WINDOW / 2)
    assert brackets["fine"].value == pytest.approx(0.5055, abs=search.FINEST / 2)


def test_widths_for_other_keys_fail():
    with pytest.raises(search.SearchError):
        search.search(oracle({"a": 0.5}), {"a": 0.5}, finest={"b": 0.003})
