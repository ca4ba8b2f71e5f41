import os

import numpy as np
import pytest

from brodem import decode, trim
from brodem.wave import WaveformError, crossings, read_wrdata, slope, value_at

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_crossings_find_each_edge_in_its_own_direction():
    time = np.linspace(0, 4e-6, 401)
    value = np.where((time > 1e-6) & (time < 3e-6), 1.0, 0.0)
    rises = crossings(time, value, 0.5, "rise")
    falls = crossings(time, value, 0.5, "fall")
    assert len(rises) == 1 and len(falls) == 1
    assert rises[0] < 1.02e-6 and falls[0] > 2.99e-6


def test_slope_of_a_known_ramp():
    time = np.linspace(0, 10e-6, 1001)
    value = 0.5 + 20e3 * time
    assert slope(time, value, 2e-6, 8e-6) == pytest.approx(20e3, rel=1e-6)
    assert slope(time, -value, 2e-6, 8e-6) == pytest.approx(-20e3, rel=1e-6)


def test_value_outside_record_fails():
    with pytest.raises(WaveformError):
        value_at(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 2.0)


def test_truncated_and_garbled_files_fail(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(os.path.join(CASES, "truncated_wave.txt"), ["v(env)", "v(data)"])
    with pytest.raises(WaveformError):
        read_wrdata(os.path.join(CASES, "garbled_wave.txt"), ["v(env)", "v(data)"])
    with pytest.raises(WaveformError):
        read_wrdata(str(tmp_path / "missing.txt"), ["v(env)"])


def test_threshold_from_trials_brackets_and_fails_when_open():
    trials = [(0.46, 0), (0.48, 0), (0.50, 1), (0.52, 1)]
    assert decode.threshold_from_trials(trials)[0] == pytest.approx(0.49)
    assert decode.threshold_from_trials(list(reversed(trials)))[0] == pytest.approx(0.49)
    with pytest.raises(WaveformError):
        decode.threshold_from_trials([(0.46, 1), (0.48, 1)])


def test_worst_valid_delay_picks_the_largest_in_either_order():
    first = [(0.0, 0.4e-6, 1), (4e-6, 4.7e-6, 0)]
    second = list(reversed(first))
    assert decode.worst_valid_delay(first, [1, 0]) == pytest.approx(0.7e-6)
    assert decode.worst_valid_delay(second, [0, 1]) == pytest.approx(0.7e-6)
    with pytest.raises(WaveformError):
        decode.worst_valid_delay([(0.0, None, None)], [1])


def test_missing_strobe_is_an_error():
    assert decode.count_errors([(0.0, None, None), (4e-6, 4.5e-6, 1)], [1, 1]) == 1


def test_prediction_of_known_and_swapped_slopes():
    period = 4e-6
    up = [22e3] * 16
    down = [-22e3] * 16
    assert trim.predict(up, down, 0.0, 0.0, period)[0] == pytest.approx(0.5)
    stronger_up = trim.predict([24.2e3], [-22e3], 0.0, 0.0, period)[0]
    stronger_down = trim.predict([22e3], [-24.2e3], 0.0, 0.0, period)[0]
    assert stronger_up < 0.5 < stronger_down
    assert stronger_up - 0.5 == pytest.approx(-(stronger_down - 0.5), rel=0.1)
    with pytest.raises(WaveformError):
        trim.predict([-22e3], [22e3], 0.0, 0.0, period)


def test_slicer_skew_moves_the_prediction_by_one_and_a_half_percent():
    # a fall-minus-rise skew of 60 ns adds 120 ns to the dead time
    period = 4e-6
    base = trim.predict([22e3], [-22e3], 0.3e-6, 0.0, period)[0]
    late = trim.predict([22e3], [-22e3], 0.3e-6 + 120e-9, 0.0, period)[0]
    early = trim.predict([22e3], [-22e3], 0.3e-6 - 120e-9, 0.0, period)[0]
    assert late - base == pytest.approx(-0.015, abs=1e-4)
    assert early - base == pytest.approx(0.015, abs=1e-4)
