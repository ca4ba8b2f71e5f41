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


class SyntheticSweep:
    """Offset symbols of the ideal demodulator, each simulated after a 50% symbol as it is placed."""

    def __init__(self, run, placed):
        self.run, self.placed, self.queue = run, placed, []

    def place(self, duty):
        self.placed.append(duty)
        self.queue.append(duty)

    def result(self):
        plan = trim.sweep_plan(FAST, [self.queue.pop(0)])
        [trial] = trim.sweep_trials(self.run(plan), plan)
        return trial


def analyse(up, down, rise_delay=100e-9, fall_delay=100e-9, offset=0.0, placed=None, **timing):
    """The trim transients of the ideal demodulator, analysed as the procedure does."""
    def run(plan):
        return synthetic.waves(plan.points, plan.schedule, up, down, plan.stop, rise_delay, fall_delay, offset, **timing)

    slope_plan = trim.make_plan(FAST)
    player = SyntheticSweep(run, [] if placed is None else placed)
    return trim.analyse(run(slope_plan), slope_plan, player)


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


HELD_STEP = 2 * SLOPE * PERIOD * trim.SWEEP_STEP  # held value between neighbouring offset symbols, 3.2 mV


@pytest.mark.parametrize("offset", [0.5e-3, 6e-3, -6e-3, 15e-3, -15e-3])
def test_comparator_offset_of_either_sign_is_measured_and_predicted(offset):
    up, down = plan_slopes()
    placed = []
    shifted = analyse(up, down, offset=offset, placed=placed)
    assert shifted.offset == pytest.approx(offset, abs=1.7e-3)
    # two symbols bracket the prediction, then one a grid step further out towards the offset, and
    # the last placed is the one under way when the decisions change
    assert len(placed) <= 3 + int(np.ceil(abs(offset) / HELD_STEP))
    assert len(placed) >= 2 + int(abs(offset) / HELD_STEP) - 1
    assert all(abs(duty / trim.SWEEP_STEP - round(duty / trim.SWEEP_STEP)) < 1e-6 for duty in placed)
    outward = placed[2:]
    assert all((later - earlier) * offset > 0 for earlier, later in zip(outward, outward[1:]))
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
    sweep_plan = trim.sweep_plan(FAST, [0.47, 0.475, 0.48, 0.485, 0.49])
    waves = synthetic.waves(sweep_plan.points, sweep_plan.schedule, up, down, sweep_plan.stop)
    with pytest.raises(WaveformError):
        trim.analyse_offset(cut_short(waves, sweep_plan.falls[-1] + 300e-9), sweep_plan)


def test_garbled_sweep_fails():
    up, down = plan_slopes()
    plan = trim.sweep_plan(FAST, [0.47, 0.475, 0.48, 0.485, 0.49])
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


def test_offset_search_opens_on_the_grid_points_either_side_of_the_prediction():
    assert trim.first_duties(0.461) == [pytest.approx(0.46), pytest.approx(0.465)]
    assert trim.first_duties(0.465) == [pytest.approx(0.465), pytest.approx(0.47)]
    with pytest.raises(WaveformError):
        trim.first_duties(0.702)


def test_offset_search_steps_towards_the_threshold_in_both_directions():
    # every decision a one: below everything placed, the pending symbol included
    assert trim.next_duty([(0.46, 1e-3, 1)], [0.465]) == pytest.approx(0.455)
    assert trim.next_duty([(0.46, 1e-3, 1), (0.465, 4e-3, 1)], [0.455]) == pytest.approx(0.45)
    # every decision a zero: above everything placed
    assert trim.next_duty([(0.46, -1e-3, 0)], [0.465]) == pytest.approx(0.47)
    assert trim.next_duty([(0.465, -1e-3, 0), (0.46, -4e-3, 0)], [0.47]) == pytest.approx(0.475)
    # both, but a gap between them: halved, skipping a point already placed
    assert trim.next_duty([(0.45, -6e-3, 0), (0.47, 6e-3, 1)], []) == pytest.approx(0.46)
    assert trim.next_duty([(0.45, -6e-3, 0), (0.47, 6e-3, 1)], [0.46]) in (pytest.approx(0.455), pytest.approx(0.465))
    with pytest.raises(WaveformError):
        trim.next_duty([(0.3, 6e-3, 1)], [0.305])
    with pytest.raises(WaveformError):
        trim.next_duty([], [0.46, 0.465])


def test_offset_search_ends_on_neighbouring_points_or_an_overlap_and_not_before():
    assert not trim.search_done([(0.46, -1e-3, 0), (0.465, -0.5e-3, 0)])
    assert not trim.search_done([(0.45, -6e-3, 0), (0.47, 6e-3, 1)])
    assert trim.search_done([(0.46, -1e-3, 0), (0.465, 2e-3, 1)])
    assert trim.search_done([(0.465, 2e-3, 1), (0.46, -1e-3, 0)])
    # a one below a zero (a band that history moves) also closes it, and the offset lies in the band
    assert trim.search_done([(0.46, 1e-3, 1), (0.465, 2e-3, 0)])


class ScriptedSweep:
    """Decisions given in advance, to drive the search without a waveform."""

    def __init__(self, bits):
        self.bits, self.placed, self.taken = list(bits), [], 0

    def place(self, duty):
        self.placed.append(duty)

    def result(self):
        duty = self.placed[self.taken]
        self.taken += 1
        return (duty - 0.5) * 0.6, self.bits.pop(0)


def test_offset_search_fails_without_a_change_of_decision_or_with_a_garbled_one():
    with pytest.raises(WaveformError):
        trim.find_offset(ScriptedSweep([0] * 40), 0.5)
    with pytest.raises(WaveformError):
        trim.find_offset(ScriptedSweep([0, None]), 0.5)
    # decisions that change at once give the midpoint of the two held values
    assert trim.find_offset(ScriptedSweep([0, 1]), 0.501) == pytest.approx(0.0015, abs=1e-9)


@pytest.mark.parametrize("first", [trim.OFFSET_FIRST, trim.OFFSET_FIRST + 1])
def test_a_recorded_transient_replays_the_search_and_one_off_the_search_fails(first):
    up, down = plan_slopes()
    placed = []
    live = analyse(up, down, offset=6e-3, placed=placed)

    def record(duties):
        plan = trim.session_plan(FAST)
        # the offset symbols after code 8's second symbol, or one later after another 50% symbol
        symbols = plan.symbols + [trim.stimulus.Symbol(PERIOD, 0.5)] * (first - len(plan.symbols)) + \
            [trim.stimulus.Symbol(PERIOD, duty) for duty in duties]
        points, falls = trim.stimulus.envelope_points(symbols, start=trim.START)
        return synthetic.waves(points, plan.schedule, up, down, falls[-1] + trim.STROBE_WINDOW, offset=6e-3)

    replayed = trim.replay(record(placed), FAST)
    assert replayed.offset == pytest.approx(live.offset, abs=0.5e-3)
    assert replayed.code == live.code
    with pytest.raises(WaveformError):
        trim.replay(record([placed[0] + trim.SWEEP_STEP] + placed[1:]), FAST)
    with pytest.raises(WaveformError):
        trim.replay(record(placed[:-2]), FAST)


def test_a_code_switch_before_a_held_symbols_sample_fails():
    up, down = plan_slopes()
    plan = trim.make_plan(FAST)
    # code 1 follows code 0's held symbol, so it must wait for that symbol's sample
    assert plan.schedule[1][0] - plan.falls[2] == pytest.approx(trim.HELD_CODE_DELAY)
    plan.schedule[1] = (plan.falls[2] + trim.CODE_DELAY, plan.schedule[1][1])
    waves = synthetic.waves(plan.points, plan.schedule, up, down, plan.stop)
    with pytest.raises(WaveformError):
        trim.analyse_slopes(waves, plan)
