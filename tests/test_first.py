import pytest

from brodem import bench, first, search, stimulus
from brodem.wave import WaveformError
from tests import synthetic

FAST = 4e-6
SLOW = 16e-6
SLOPE = 2e5  # V/s of outp - outn, either way
FALL_DELAY = 100e-9
# The integrator starts at the dump's end after the carrier's falling edge and is held when sample
# falls after the trial's, so with equal slopes the held value crosses zero where the high time
# exceeds the low time by the dump's end less the sample's end.
DEAD = synthetic.DUMP[1] - synthetic.SAMPLE[1]


def trial_waves(period, duty, slope_up=SLOPE, slope_down=-SLOPE, rise_delay=FALL_DELAY, offset=0.0):
    points, falls = stimulus.envelope_points([stimulus.Symbol(period, duty)], start=bench.START)
    waves = synthetic.waves(points, [(0.0, 8)], [slope_up] * 16, [slope_down] * 16, falls[-1] + first.STROBE_WINDOW,
                            rise_delay=rise_delay, fall_delay=FALL_DELAY, offset=offset)
    return waves, falls


def ideal(period, log=None, **kwargs):
    def simulate(duty):
        if log is not None:
            log.append(duty)
        waves, falls = trial_waves(period, duty, **kwargs)
        return first.read_trial(waves, falls, synthetic.VDD)
    return simulate


@pytest.mark.parametrize("period", [FAST, SLOW])
def test_a_known_threshold_is_found_and_confirmed(period):
    expected = 0.5 - DEAD / (2 * period)  # 47.875% fast, 49.47% slow
    threshold, trials = first.measure(ideal(period), 0.5, 0.0)
    # the trials' own 10 ns grid leaves the interpolation within a few hundredths of a percent
    assert threshold.interpolated == pytest.approx(expected, abs=3e-4)
    assert threshold.low < expected < threshold.high
    assert not threshold.searched
    if period == SLOW:
        # the two interpolation trials at 49.4% and 50.6% fall either side and are the bracket
        assert len(trials.trials) == 2 and trials.rounds == 1
        assert (threshold.low, threshold.high) == (pytest.approx(0.494), pytest.approx(0.506))
    else:
        # both decide 1, and 49.4% lies 1.5% above the interpolation, beyond an edge's reach, so
        # both edges take a trial 0.25% either side
        assert len(trials.trials) == 4 and trials.rounds == 2
        assert threshold.low == pytest.approx(round(threshold.interpolated - 0.0025, 6))
        assert threshold.high == pytest.approx(round(threshold.interpolated + 0.0025, 6))
        # the far edge of a bracket below 50% is its low edge
        assert threshold.far_edge() == threshold.low


def test_the_held_value_follows_duty_with_its_sign():
    bit_low, held_low = first.read_trial(*trial_waves(FAST, 0.44), synthetic.VDD)
    bit_high, held_high = first.read_trial(*trial_waves(FAST, 0.52), synthetic.VDD)
    # 8% of a 4 us period at 2e5 V/s either way moves the held value by 128 mV
    assert (bit_low, bit_high) == (0, 1)
    assert held_high - held_low == pytest.approx(2 * SLOPE * 0.08 * FAST, rel=0.02)
    assert held_low == pytest.approx(SLOPE * FAST * (2 * 0.44 - 1) + SLOPE * DEAD, abs=2 * SLOPE * 10e-9)


def test_a_late_rising_edge_moves_the_threshold_up():
    # a steering delay takes time from the up ramp, so the threshold rises by the delay over the period
    early, _ = first.measure(ideal(FAST), 0.48, 0.0)
    late, _ = first.measure(ideal(FAST, rise_delay=FALL_DELAY + 200e-9), 0.48, 0.0)
    assert late.interpolated - early.interpolated == pytest.approx(200e-9 / FAST, abs=3e-4)


def test_a_bracket_above_half_gives_its_high_edge():
    # the held value moves 16 mV per 1% of duty, so a comparator level of +48 mV puts the threshold
    # 3% above the ideal one, at 50.875%
    threshold, _ = first.measure(ideal(FAST, offset=48e-3), 0.5, 48e-3)
    assert threshold.interpolated == pytest.approx(0.5 - DEAD / (2 * FAST) + 0.03, abs=3e-4)
    assert threshold.far_edge() == threshold.high


def test_decisions_that_contradict_the_held_values_hand_over_to_the_search():
    # the level given is 20 mV (1.25%) off the comparator's, so the confirming pair misses twice
    log = []
    threshold, trials = first.measure(ideal(FAST, log=log, offset=20e-3), 0.48, 0.0)
    assert threshold.searched
    assert threshold.low < 0.5 - DEAD / (2 * FAST) + 0.0125 < threshold.high
    assert len(log) > 6


def test_a_trial_with_no_strobe_fails():
    waves, falls = trial_waves(FAST, 0.5)
    waves["valid"] = waves["valid"] * 0
    with pytest.raises(WaveformError):
        first.read_trial(waves, falls, synthetic.VDD)


def test_a_trial_without_hold_nodes_fails():
    waves, falls = trial_waves(FAST, 0.5)
    del waves["holdp"]
    with pytest.raises(WaveformError):
        first.read_trial(waves, falls, synthetic.VDD)


def test_a_trial_record_cut_before_its_strobe_fails():
    waves, falls = trial_waves(FAST, 0.5)
    cut = waves["time"] < falls[1] + 200e-9
    waves = {name: values[cut] for name, values in waves.items()}
    with pytest.raises(WaveformError):
        first.read_trial(waves, falls, synthetic.VDD)


def test_a_trial_with_the_wrong_falling_edges_fails():
    waves, falls = trial_waves(FAST, 0.5)
    with pytest.raises(WaveformError):
        first.read_trial(waves, falls[:1], synthetic.VDD)


def test_a_round_for_another_key_fails():
    with pytest.raises(WaveformError):
        first.Trials(ideal(FAST))({"other": [0.5]})


def test_a_garbled_held_value_fails():
    with pytest.raises((WaveformError, search.SearchError)):
        first.measure(lambda duty: (1 if duty > 0.5 else 0, float("nan")), 0.5, 0.0)
