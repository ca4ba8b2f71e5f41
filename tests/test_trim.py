import numpy as np
import pytest

from brodem import trim
from brodem.wave import WaveformError
from tests import synthetic

FAST = 1
PERIOD = 4e-6
SLOPE = 80e3  # I_r / C_f of the fast range, V/s
UNIT = 0.012  # trim unit over I_r
GAP = synthetic.DUMP[1] - synthetic.SAMPLE[1]  # dead time the strobes leave, 170 ns


def plan_slopes(up_scale=1.0, down_scale=1.0, weights=(1, 2, 4, 8)):
    up, down = [], []
    for code in range(16):
        steered = sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
        trim_current = UNIT * (16 - 2 * steered)
        up.append(up_scale * SLOPE * (1 + trim_current))
        down.append(-down_scale * SLOPE * (1 - trim_current))
    return up, down


def truth(up, down, offset=0.0, shift=0.0, dead=GAP):
    """Threshold of the ideal demodulator, from its own integration windows."""
    up, down = np.array(up), np.array(down)
    return shift / PERIOD + (offset - down * (PERIOD - dead)) / (PERIOD * (up - down))


def cut_short(waves, stop):
    keep = waves["time"] < stop
    return {name: values[keep] for name, values in waves.items()}


def analyse(up, down, rise_delay=100e-9, fall_delay=100e-9, offset=0.0, sweeps=None, **timing):
    """The trim transients of the ideal demodulator, analysed as the procedure does."""
    def run(plan):
        return synthetic.waves(plan.points, plan.schedule, up, down, plan.stop, rise_delay, fall_delay, offset, **timing)

    def run_sweep(duties):
        if sweeps is not None:
            sweeps.append(duties)
        plan = trim.sweep_plan(FAST, duties)
        return trim.sweep_trials(run(plan), plan)

    slope_plan = trim.make_plan(FAST)
    return trim.analyse(run(slope_plan), slope_plan, run_sweep)


def test_known_slopes_give_the_plan_threshold_and_code():
    up, down = plan_slopes()
    result = analyse(up, down)
    assert result.slope_up[8] == pytest.approx(SLOPE, rel=0.01)
    assert result.slope_down[0] == pytest.approx(-SLOPE * (1 - 16 * UNIT), rel=0.01)
    assert result.dead_time == pytest.approx(GAP, abs=15e-9)
    assert result.shift == pytest.approx(0.0, abs=10e-9)
    assert result.offset == pytest.approx(0.0, abs=2e-3)
    expected = truth(up, down) * 100
    assert np.allclose(result.predicted_pct, expected, atol=0.15)
    # the dead time pulls code 8 below 50%, so the next code up is nearest
    assert expected[8] < 50 and result.code == int(np.argmin(np.abs(expected - 50)))


def test_unequal_ramps_move_the_threshold_opposite_ways_in_both_orders():
    up_strong = analyse(*plan_slopes(up_scale=1.1))
    down_strong = analyse(*plan_slopes(down_scale=1.1))
    base = analyse(*plan_slopes())
    assert up_strong.predicted_pct[8] < base.predicted_pct[8] - 1.5
    assert down_strong.predicted_pct[8] > base.predicted_pct[8] + 1.5
    assert up_strong.code > base.code > down_strong.code or up_strong.code > down_strong.code


@pytest.mark.parametrize("weights", [(1, 2, 6, 8), (1, 2, 4, 12), (1.5, 2, 4, 8)])
def test_every_code_follows_from_the_bits_even_with_a_wrong_weight(weights):
    # a bit drawn 1.5 times too wide moves the codes that hold it and no others
    up, down = plan_slopes(weights=weights)
    predicted = np.array(analyse(up, down).predicted_pct)
    expected = truth(up, down) * 100
    assert np.allclose(predicted - predicted[0], expected - expected[0], atol=0.05)
    assert np.allclose(predicted, expected, atol=0.3)
    assert not np.allclose(expected, truth(*plan_slopes()) * 100, atol=0.3)


def test_swapped_slopes_fail():
    up, down = plan_slopes()
    with pytest.raises(WaveformError):
        analyse(down, up)


@pytest.mark.parametrize("skew, shift", [(60e-9, -1.5), (-60e-9, 1.5)])
def test_slicer_skew_moves_the_prediction_by_one_and_a_half_percent(skew, shift):
    up, down = plan_slopes()
    base = analyse(up, down)
    skewed = analyse(up, down, rise_delay=100e-9, fall_delay=100e-9 + skew)
    # a late fall moves time from the down ramp to the up ramp and leaves the dead time alone
    assert skewed.shift - base.shift == pytest.approx(-skew, abs=10e-9)
    assert skewed.dead_time == pytest.approx(base.dead_time, abs=15e-9)
    assert skewed.predicted_pct[8] - base.predicted_pct[8] == pytest.approx(shift, abs=0.2)


@pytest.mark.parametrize("steer, dump_end", [(300e-9, 650e-9), (40e-9, 650e-9), (120e-9, 900e-9), (250e-9, 550e-9)])
def test_steering_shift_and_dead_time_are_parted_in_both_orders_of_size(steer, dump_end):
    # a delay at the steering input moves every code alike, while the dead time weighs with the down slope
    up, down = plan_slopes()
    dead = dump_end - synthetic.SAMPLE[1]
    result = analyse(up, down, steer_delay=steer, dump_end=dump_end)
    assert result.shift == pytest.approx(steer, abs=10e-9)
    assert result.dead_time == pytest.approx(dead, abs=15e-9)
    # against the offset the sweep measured, which is known only to half its step
    expected = truth(up, down, offset=result.offset, shift=steer, dead=dead) * 100
    assert np.allclose(result.predicted_pct, expected, atol=0.1)
    assert abs(result.offset) < 1.7e-3  # the same bound as the offset test
    assert abs(expected[result.code] - 50) <= np.min(np.abs(expected - 50)) + 0.2

    # one dead time fitted at code 8 alone would miss the far codes by I_t/I_r of the shift
    lumped = dead - 2 * steer
    single = np.array(trim.predict(up, down, lumped, result.offset, PERIOD)) * 100
    assert abs(single[8] - expected[8]) < 0.1
    assert abs(single[15] - expected[15]) > 0.3 * steer / 300e-9


@pytest.mark.parametrize("offset", [6e-3, -6e-3, 15e-3, -15e-3])
def test_comparator_offset_of_either_sign_is_measured_and_predicted(offset):
    up, down = plan_slopes()
    sweeps = []
    shifted = analyse(up, down, offset=offset, sweeps=sweeps)
    assert shifted.offset == pytest.approx(offset, abs=1.7e-3)
    # 15 mV lies beyond the first five symbols, so the sweep widens once towards it
    assert len(sweeps) == 2 if abs(offset) > 10e-3 else len(sweeps) <= 2
    assert all(len(sweep) == trim.SWEEP_COUNT for sweep in sweeps)
    # V_os / (2 S T) in duty, against the ideal demodulator's own threshold
    expected = truth(up, down, offset) * 100
    assert expected[8] - truth(up, down)[8] * 100 == pytest.approx(offset / (2 * SLOPE * PERIOD) * 100, rel=0.05)
    assert shifted.predicted_pct[8] == pytest.approx(expected[8], abs=0.3)
    assert shifted.code == int(np.argmin(np.abs(expected - 50)))


def test_offset_beyond_the_sweep_fails():
    up, down = plan_slopes()
    with pytest.raises(WaveformError):
        analyse(up, down, offset=60e-3)


def test_truncated_records_fail():
    up, down = plan_slopes()
    slope_plan = trim.make_plan(FAST)
    waves = synthetic.waves(slope_plan.points, slope_plan.schedule, up, down, slope_plan.stop)
    with pytest.raises(WaveformError):
        trim.analyse_slopes(cut_short(waves, slope_plan.falls[-3]), slope_plan)
    sweep_plan = trim.make_sweep(FAST, 0.48)
    waves = synthetic.waves(sweep_plan.points, sweep_plan.schedule, up, down, sweep_plan.stop)
    with pytest.raises(WaveformError):
        trim.analyse_offset(cut_short(waves, sweep_plan.falls[-1] + 300e-9), sweep_plan)


def test_garbled_sweep_fails():
    up, down = plan_slopes()
    plan = trim.make_sweep(FAST, 0.48)
    waves = synthetic.waves(plan.points, plan.schedule, up, down, plan.stop)
    # a strobe that never comes leaves a symbol undecided
    waves["valid"] = np.zeros_like(waves["valid"])
    with pytest.raises(WaveformError):
        trim.analyse_offset(waves, plan)


def test_missing_probe_fails():
    up, down = plan_slopes()
    plan = trim.make_plan(FAST)
    waves = synthetic.waves(plan.points, plan.schedule, up, down, plan.stop)
    del waves["holdn"]
    with pytest.raises(WaveformError):
        trim.analyse_slopes(waves, plan)


def test_sweep_is_centred_on_the_prediction_and_widens_outward_in_reach():
    first = trim.sweep_duties(0.461)
    assert len(first) == trim.SWEEP_COUNT and first[trim.SWEEP_COUNT // 2] == pytest.approx(0.46)
    above, below = trim.sweep_duties(0.461, 1), trim.sweep_duties(0.461, -1)
    assert min(above) == pytest.approx(max(first) + trim.SWEEP_STEP)
    assert max(below) == pytest.approx(min(first) - trim.SWEEP_STEP)
    assert len(above) == len(below) == trim.SWEEP_COUNT
    assert min(trim.sweep_duties(0.31)) >= 0.3
    assert trim.sweep_duties(0.31, -2) == []


def test_sweep_that_turns_round_fails():
    assert trim.next_block([(1e-3, 0), (2e-3, 0)], 0) == 1
    assert trim.next_block([(1e-3, 1), (2e-3, 1)], 0) == -1
    assert trim.next_block([(1e-3, 0), (2e-3, 1)], 1) is None
    with pytest.raises(WaveformError):
        trim.next_block([(1e-3, 1), (2e-3, 1)], 1)


def test_a_code_switch_before_a_held_symbols_sample_fails():
    up, down = plan_slopes()
    plan = trim.make_plan(FAST)
    # code 1 follows code 0's held symbol, so it must wait for that symbol's sample
    assert plan.schedule[1][0] - plan.falls[2] == pytest.approx(trim.HELD_CODE_DELAY)
    plan.schedule[1] = (plan.falls[2] + trim.CODE_DELAY, plan.schedule[1][1])
    waves = synthetic.waves(plan.points, plan.schedule, up, down, plan.stop)
    with pytest.raises(WaveformError):
        trim.analyse_slopes(waves, plan)
