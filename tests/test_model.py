import dataclasses

import numpy as np
import pytest

from brodem import model

PERIOD = 4e-6
SLOPE = 80e3  # fast range, V/s of outp - outn


def params(**changes):
    values = dict(period_s=PERIOD, slope_up=[SLOPE] * 16, slope_down=[-SLOPE] * 16,
                  slicer_fall_s=100e-9, slicer_rise_s=60e-9, delay_fall_s=0.0, delay_rise_s=0.0, sample_fall_s=400e-9, dump_end_s=600e-9,
                  lag_s=100e-9, residue_v=0.0, settling_v=0.0, comparator_v=0.0, comparator_vref_v=0.0,
                  output_cm_error_v=0.0, noise_sigma_v=1e-3)
    values.update(changes)
    return model.Parameters(**values)


# HAND-WORKED THRESHOLD

def test_hand_worked_threshold():
    # 1/2 - (t_dd + tau) / 2T - dt / T = 0.5 - 300 ns / 8 us - 40 ns / 4 us
    assert model.threshold(params(), 8) == pytest.approx(0.4525, abs=1e-9)


def test_steering_delay_of_220_ns_raises_the_fast_range_by_five_and_a_half_percent():
    delayed = params(delay_rise_s=220e-9, delay_fall_s=5e-9)
    assert model.threshold(delayed, 8) - model.threshold(params(), 8) == pytest.approx(215e-9 / PERIOD, abs=1e-9)
    assert model.threshold_terms(delayed, 8)["delay"] == pytest.approx(0.05375, abs=1e-9)
    assert model.threshold_terms(delayed, 8)["slicer"] == model.threshold_terms(params(), 8)["slicer"]


def test_comparator_level_of_one_percent():
    # 2 T S_r = 0.64 V per unit of duty, so 6.4 mV is one percent
    assert model.threshold(params(comparator_v=6.4e-3, comparator_vref_v=6.4e-3), 8) == pytest.approx(0.4625, abs=1e-9)


def test_terms_add_up_to_the_closed_form():
    odd = params(slope_up=[95e3 - 2e3 * code for code in range(16)], slope_down=[-70e3] * 16, residue_v=1.5e-3,
                 settling_v=-4e-3, comparator_v=-2e-3, comparator_vref_v=-1.2e-3)
    for code in (0, 8, 15):
        assert sum(model.threshold_terms(odd, code).values()) == pytest.approx(model.threshold(odd, code), abs=1e-12)


def test_held_value_is_the_comparator_level_at_threshold():
    odd = params(slope_up=[95e3] * 16, comparator_v=3e-3)
    duty = model.threshold(odd, 8)
    assert model.held(odd, 8, duty) == pytest.approx(3e-3, abs=1e-12)
    assert model.held(odd, 8, duty + 0.01) > 3e-3


# SIGN OF EACH TERM, MOVED ALONE BOTH WAYS

@pytest.mark.parametrize("name, step, direction", [
    ("dump_end_s", 50e-9, -1),
    ("sample_fall_s", 50e-9, +1),
    ("lag_s", 50e-9, -1),
    ("slicer_fall_s", 20e-9, -1),
    ("slicer_rise_s", 20e-9, +1),
    ("delay_fall_s", 20e-9, -1),
    ("delay_rise_s", 20e-9, +1),
    ("comparator_v", 2e-3, +1),
    ("residue_v", 2e-3, -1),
    ("settling_v", 2e-3, -1),
])
def test_each_term_moves_the_threshold_its_own_way(name, step, direction):
    base = params()
    centre = model.threshold(base, 8)
    for sign in (+1, -1):
        moved = dataclasses.replace(base, **{name: getattr(base, name) + sign * step})
        shift = model.threshold(moved, 8) - centre
        assert np.sign(shift) == sign * direction


def test_a_stronger_up_ramp_lowers_the_threshold_and_a_stronger_down_ramp_raises_it():
    centre = model.threshold(params(), 8)
    assert model.threshold(params(slope_up=[1.1 * SLOPE] * 16), 8) < centre
    assert model.threshold(params(slope_down=[-1.1 * SLOPE] * 16), 8) > centre


def test_a_factor_of_two_in_one_current_is_caught():
    # the up ramp at twice its current: (-160e3 * 40 ns + 80e3 * 3.66 us) / (4 us * 240e3)
    doubled = params(slope_up=[2 * SLOPE] * 16)
    assert model.threshold(doubled, 8) == pytest.approx(0.298333, abs=1e-6)
    assert abs(model.threshold(doubled, 8) - model.threshold(params(), 8)) > 0.1


def test_cmfb_term_is_the_comparator_difference():
    terms = model.threshold_terms(params(comparator_v=3.2e-3, comparator_vref_v=0.0), 8)
    assert terms["cmfb"] == pytest.approx(0.005, abs=1e-9)
    assert terms["comparator"] == 0.0


def test_every_code_adds_the_bit_steps():
    measured = [10.0, 11.0, 12.0, 14.0, 18.0]
    codes = model.every_code(measured)
    assert codes[0] == 10.0 and codes[3] == 13.0 and codes[15] == 25.0
    with pytest.raises(model.ParameterError):
        model.every_code(measured[:4])


# ERROR PROBABILITY

def test_error_probability_at_one_sigma():
    base = params()
    sigma = model.sigma_duty(base, 8)
    assert sigma == pytest.approx(1e-3 / 0.64)
    duty = model.threshold(base, 8) + sigma
    assert model.error_probability(base, 8, duty) == pytest.approx(0.158655, abs=1e-5)
    assert model.error_probability(base, 8, model.threshold(base, 8) - sigma) == pytest.approx(0.158655, abs=1e-5)


def test_a_ramp_the_wrong_way_is_refused():
    with pytest.raises(model.ParameterError):
        model.threshold_terms(params(slope_down=[SLOPE] * 16), 8)


# PARAMETER FILES

def test_parameter_file_round_trip():
    odd = params(residue_v=1.25e-3, slope_up=[SLOPE + code for code in range(16)])
    again = model.loads(model.dumps(odd))
    assert model.threshold(again, 5) == pytest.approx(model.threshold(odd, 5))
    assert again.slope_up[15] == pytest.approx(SLOPE + 15)


def test_missing_parameter_file_is_refused(tmp_path):
    with pytest.raises(model.ParameterError):
        model.load(tmp_path / "absent.txt")


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("lag_s", "lag"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("residue_v")),
    lambda text: text.replace("residue_v = 0", "residue_v = zero"),
    lambda text: text + "lag_s = 1e-7\n",
    lambda text: text.replace("slope_up = ", "slope_up = 1 "),
    lambda text: text.replace("noise_sigma_v = 0.001", "noise_sigma_v = nan"),
    lambda text: text + "stray line\n",
])
def test_garbled_parameter_file_is_refused(damage):
    with pytest.raises(model.ParameterError):
        model.loads(damage(model.dumps(params())))


def test_settling_scales_with_the_turn():
    uneven = params(slope_up=[SLOPE * (1 + 0.01 * (8 - code)) for code in range(16)], settling_v=-4e-3)
    assert model.settling(uneven, 8) == pytest.approx(-4e-3)
    assert model.settling(uneven, 0) == pytest.approx(-4e-3 * (SLOPE * 2.08) / (SLOPE * 2))
