import numpy as np
import pytest

from brodem import blocks
from brodem.wave import WaveformError

VDD = 1.2
STEP = 2e-9


def logic(time, edges, start):
    """0/VDD levels from a start level and the times at which it toggles."""
    level = np.full_like(time, start * VDD)
    for instant in edges:
        level[time >= instant] = VDD - level[time >= instant]
    return level


# TIMING

def timing_waves(fall_delay, rise_delay, sample_delay, dump_delay, common, range_=1, stage=(4e-9, 4e-9)):
    _, points, falls, rises = blocks.timing_plan(range_)
    time = np.arange(0.0, falls[-1] + 2e-6, STEP)
    envd_edges = sorted([fall + fall_delay for fall in falls] + [rise + rise_delay for rise in rises])
    steer_edges = sorted([fall + fall_delay + stage[0] for fall in falls] + [rise + rise_delay + stage[1] for rise in rises])
    sample = np.zeros_like(time)
    dump = np.zeros_like(time)
    for fall in falls:
        sample[(time > fall + sample_delay - 200e-9) & (time < fall + sample_delay)] = VDD
        dump[(time > fall + dump_delay - 150e-9) & (time < fall + dump_delay)] = VDD
    waves = {"time": time, "env": np.interp(time, *zip(*points)), "envd": logic(time, envd_edges, 1),
             "envdel": logic(time, steer_edges, 1), "sample": sample, "dump": dump, "outp": np.full_like(time, 0.5 + common + 0.01),
             "outn": np.full_like(time, 0.5 + common - 0.01), "vref": np.full_like(time, 0.5),
             "data": np.zeros_like(time), "valid": np.zeros_like(time)}
    return waves, falls, rises


def test_timing_gives_known_delays():
    waves, falls, rises = timing_waves(180e-9, 120e-9, 380e-9, 580e-9, -3e-3)
    found = blocks.analyse_timing(waves, falls, rises, VDD)
    assert found["slicer_fall_s"] == pytest.approx(180e-9, abs=3e-9)
    assert found["slicer_rise_s"] == pytest.approx(120e-9, abs=3e-9)
    assert found["sample_fall_s"] == pytest.approx(380e-9, abs=3e-9)
    assert found["dump_end_s"] == pytest.approx(580e-9, abs=3e-9)
    assert found["output_cm_error_v"] == pytest.approx(-3e-3, abs=1e-6)


@pytest.mark.parametrize("stage", [(5e-9, 220e-9), (220e-9, 5e-9)])
def test_timing_gives_the_delay_stage_apart_from_the_slicer(stage):
    waves, falls, rises = timing_waves(180e-9, 120e-9, 380e-9, 580e-9, 0.0, stage=stage)
    found = blocks.analyse_timing(waves, falls, rises, VDD)
    assert found["delay_fall_s"] == pytest.approx(stage[0], abs=3e-9)
    assert found["delay_rise_s"] == pytest.approx(stage[1], abs=3e-9)
    assert found["slicer_fall_s"] == pytest.approx(180e-9, abs=3e-9)
    assert found["slicer_rise_s"] == pytest.approx(120e-9, abs=3e-9)


def test_timing_swapped_slicer_edges_swap_the_delays():
    waves, falls, rises = timing_waves(120e-9, 180e-9, 380e-9, 580e-9, 0.0)
    found = blocks.analyse_timing(waves, falls, rises, VDD)
    assert found["slicer_fall_s"] - found["slicer_rise_s"] == pytest.approx(-60e-9, abs=4e-9)


def test_timing_without_a_probe_fails():
    waves, falls, rises = timing_waves(180e-9, 120e-9, 380e-9, 580e-9, 0.0)
    del waves["dump"]
    with pytest.raises(WaveformError):
        blocks.analyse_timing(waves, falls, rises, VDD)


def test_timing_without_a_strobe_fails():
    waves, falls, rises = timing_waves(180e-9, 120e-9, 380e-9, 580e-9, 0.0)
    waves["sample"][:] = 0.0
    with pytest.raises(WaveformError):
        blocks.analyse_timing(waves, falls, rises, VDD)


# CORE

SAMPLE_AFTER = 190e-9
DUMP_AFTER = (400e-9, 580e-9)


def core_waves(range_, slopes, lag, residue, settle=40e-9, steer_delay=0.0):
    """A linear integrator whose ramp response trails by lag and settles with time constant settle.

    The steering input (envdel) follows envd, its rise steer_delay later.
    """
    period, falls, codes = blocks.core_plan(range_)
    time = np.arange(0.0, falls[-1] + blocks.STROBE_WINDOW, STEP)
    diff = np.zeros_like(time)
    dump = np.zeros_like(time)
    sample = np.zeros_like(time)
    envd_edges, steer_edges = [], []
    for index, fall in enumerate(falls):
        envd_edges += [fall - period / 2, fall] if index else [fall]
        steer_edges += [fall - period / 2 + steer_delay, fall] if index else [fall]
        dump[(time >= fall + DUMP_AFTER[0]) & (time < fall + DUMP_AFTER[1])] = VDD
        sample[(time >= fall + SAMPLE_AFTER - 200e-9) & (time < fall + SAMPLE_AFTER)] = VDD
        if index + 1 == len(falls):
            break
        release, rise, closed = fall + DUMP_AFTER[1], falls[index + 1] - period / 2 + steer_delay, falls[index + 1]
        stop = closed + DUMP_AFTER[0]
        window = (time >= release) & (time < stop)
        x = time[window]
        value = np.full_like(x, residue)
        previous = 0.0
        for start, gradient in ((release, slopes[0][codes[index]]), (rise, slopes[1][codes[index]]),
                                (closed, slopes[0][codes[index]])):
            elapsed = np.clip(x - start, 0.0, None)
            value += (gradient - previous) * (elapsed - lag * (1 - np.exp(-elapsed / settle)))
            previous = gradient
        diff[window] = value
    envd = logic(time, sorted(envd_edges), 1)
    return {"time": time, "envd": envd, "envdel": logic(time, sorted(steer_edges), 1), "dump": dump, "sample": sample, "outp": 0.5 + diff / 2,
            "outn": 0.5 - diff / 2}


def slope_table(up, down):
    return {1: {code: up * (1 + 0.01 * (8 - code)) for code in range(16)},
            0: {code: down * (1 - 0.01 * (8 - code)) for code in range(16)}}


def test_core_gives_slopes_lag_residue_and_settling():
    slopes = slope_table(80e3, -76e3)
    found = blocks.analyse_core(core_waves(1, slopes, 300e-9, 1.5e-3), 1, VDD)
    assert found["slope_up"] == pytest.approx([slopes[1][code] for code in blocks.MEASURED_CODES], rel=1e-3)
    assert found["slope_down"] == pytest.approx([slopes[0][code] for code in blocks.MEASURED_CODES], rel=1e-3)
    assert found["lag_s"] == pytest.approx(300e-9, rel=0.02)
    assert found["residue_v"] == pytest.approx(1.5e-3, abs=0.1e-3)
    turn = slopes[0][8] - slopes[1][8]
    assert found["settling_v"] == pytest.approx(turn * 300e-9 * np.exp(-SAMPLE_AFTER / 40e-9), abs=0.2e-3)


def test_core_lag_is_taken_at_the_steering_input():
    # a 200 ns delay before the steering cells is not lag: the turn is read where the ramp turns
    slopes = slope_table(80e3, -76e3)
    found = blocks.analyse_core(core_waves(1, slopes, 300e-9, 1.5e-3, steer_delay=200e-9), 1, VDD)
    assert found["lag_s"] == pytest.approx(300e-9, rel=0.02)
    assert found["slope_up"] == pytest.approx([slopes[1][code] for code in blocks.MEASURED_CODES], rel=2e-3)


def test_core_lag_and_residue_keep_their_signs():
    slopes = slope_table(80e3, -76e3)
    found = blocks.analyse_core(core_waves(1, slopes, 100e-9, -2e-3), 1, VDD)
    assert found["lag_s"] == pytest.approx(100e-9, rel=0.05)
    assert found["residue_v"] == pytest.approx(-2e-3, abs=0.1e-3)


def test_core_settling_follows_a_slow_loop():
    slopes = slope_table(80e3, -76e3)
    found = blocks.analyse_core(core_waves(1, slopes, 300e-9, 0.0, settle=120e-9), 1, VDD)
    turn = slopes[0][8] - slopes[1][8]
    assert found["settling_v"] == pytest.approx(turn * 300e-9 * np.exp(-SAMPLE_AFTER / 120e-9), rel=0.05)


def test_core_with_ramps_the_wrong_way_fails():
    slopes = slope_table(-80e3, 76e3)
    with pytest.raises(WaveformError):
        blocks.analyse_core(core_waves(1, slopes, 100e-9, 0.0), 1, VDD)


def test_core_cut_short_fails():
    slopes = slope_table(80e3, -76e3)
    waves = core_waves(1, slopes, 100e-9, 0.0)
    keep = waves["time"] < waves["time"][-1] * 0.7
    with pytest.raises(WaveformError):
        blocks.analyse_core({name: value[keep] for name, value in waves.items()}, 1, VDD)


# DECIDE

def decide_waves(levels, threshold, sample_delay=190e-9):
    falls = blocks.decide_plan(levels)
    time = np.arange(0.0, falls[-1] + 2e-6, STEP)
    sample = np.zeros_like(time)
    valid = np.zeros_like(time)
    data = np.zeros_like(time)
    diff = np.zeros_like(time)
    for index, fall in enumerate(falls):
        sample[(time > fall + sample_delay - 200e-9) & (time < fall + sample_delay)] = VDD
        valid[(time > fall + 600e-9) & (time < fall + 750e-9)] = VDD
        if index:
            level = levels[index - 1]
            diff[(time > fall - 1e-6) & (time < fall + 1e-6)] = level
            data[time > fall + 550e-9] = VDD if level > threshold else 0.0
    return {"time": time, "envd": np.zeros_like(time), "sample": sample, "valid": valid, "data": data,
            "outp": 0.5 + diff / 2, "outn": 0.5 - diff / 2}


def test_decide_finds_the_level():
    levels = [step * 0.5e-3 for step in range(-6, 7)]
    level, band = blocks.analyse_decide(decide_waves(levels, 1.1e-3), levels, VDD)
    assert level == pytest.approx(1.25e-3, abs=1e-9)
    assert band == pytest.approx(0.5e-3, abs=1e-9)


def test_decide_finds_a_negative_level_in_a_falling_sweep():
    levels = [step * -0.5e-3 for step in range(-6, 7)]
    level, _ = blocks.analyse_decide(decide_waves(levels, -2.2e-3), levels, VDD)
    assert level == pytest.approx(-2.25e-3, abs=1e-9)


def test_decide_without_a_strobe_fails():
    levels = [step * 0.5e-3 for step in range(-6, 7)]
    waves = decide_waves(levels, 0.0)
    waves["valid"][:] = 0.0
    with pytest.raises(WaveformError):
        blocks.analyse_decide(waves, levels, VDD)


def test_decide_not_bracketed_fails():
    levels = [step * 0.5e-3 for step in range(-6, 7)]
    with pytest.raises(WaveformError):
        blocks.analyse_decide(decide_waves(levels, 10e-3), levels, VDD)


# NOISE

def test_noise_reads_sigma():
    assert blocks.analyse_noise("sigma_mv = 9.154e-01\nthreshold_rms_pct = 1.43e-01\n") == pytest.approx(0.9154e-3)


@pytest.mark.parametrize("log", ["", "sigma_mv = nan\n", "sigma_mv = -1\n", "sigma_mv = 1\nsigma_mv = 2\n",
                                 "sigma_mv = one\n"])
def test_noise_without_a_good_sigma_fails(log):
    with pytest.raises((WaveformError, ValueError)):
        blocks.analyse_noise(log)


# IDLE BLOCKS ON A MISMATCH SAMPLE

MACRO_ORDER = ["xbias", "xslicer", "xcore", "xpulse", "xdecide", "xenvdelay", "xcarrier"]


def instances(text):
    return [line.split()[0] for line in text.splitlines() if line[:1] == "x" and not line.startswith(("xref", "xl"))]


def test_mismatch_is_read_from_the_header_and_a_missing_or_garbled_switch_fails():
    assert blocks.has_mismatch("* tt\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n")
    assert not blocks.has_mismatch("* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=1\n")
    for header in ("* tt\n.param MC_PR_SWITCH=1\n", ".param MC_MM_SWITCH=on\n",
                   ".param MC_MM_SWITCH=1\n.param MC_MM_SWITCH=0\n"):
        with pytest.raises(WaveformError):
            blocks.has_mismatch(header)


def test_block_decks_on_a_sample_place_the_macros_blocks_in_its_order():
    # the kit draws mismatch device after device, so a measured block draws its die in the macro
    # only behind the same blocks in the same order
    decks = [blocks.core_deck("", "n", 1, VDD, whole=True),
             blocks.decide_deck("", "n", VDD, [0.0, 1e-3], 1e5, 0.5, 3e-7, "d", whole=True),
             blocks.noise_deck("", "n", whole=True)]
    for text in decks:
        found = instances(text)
        assert found == MACRO_ORDER[:len(found)] and len(found) >= 5
    # without mismatch nothing is drawn, and the decks keep only the blocks they measure
    assert instances(blocks.core_deck("", "n", 1, VDD)) == ["xbias", "xcore", "xpulse", "xdecide", "xenvdelay",
                                                           "xcarrier"]
    assert instances(blocks.decide_deck("", "n", VDD, [0.0], 1e5, 0.5, 3e-7, "d")) == ["xbias", "xpulse", "xdecide"]
    assert instances(blocks.noise_deck("", "n")) == ["xbias", "xcore", "xdecide"]


def test_idle_blocks_keep_off_the_measured_nets():
    text = blocks.decide_deck("", "n", VDD, [0.0], 1e5, 0.5, 3e-7, "d", whole=True)
    core = next(line for line in text.splitlines() if line.startswith("xcore "))
    slicer = next(line for line in text.splitlines() if line.startswith("xslicer "))
    # the decision block's inputs outp and outn are driven by the deck, not by the idle core
    assert " outp " not in core and " outn " not in core and " envd " not in slicer


def test_a_noise_deck_without_the_blocks_to_place_by_fails(tmp_path):
    path = tmp_path / "noise.sp"
    path.write_text("* noise\nxbias a b brodem_bias\nxcore c d brodem_core\n.end\n")
    assert instances(blocks.noise_deck("", "n", path=str(path))) == ["xbias", "xcore"]
    with pytest.raises(WaveformError):
        blocks.noise_deck("", "n", path=str(path), whole=True)
