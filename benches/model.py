"""Model bench: block benches at this corner, the model's threshold, and the transistors' at code 8."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from benches.threshold import CAPACITY, HISTORIES, SWITCH_DELAY, Rounds  # noqa: E402
from brodem import bench, blocks, confirm, decode, deck, live, model, search  # noqa: E402
from brodem.wave import WaveformError  # noqa: E402

COARSE = [level * 4e-3 for level in range(-5, 6)]  # comparator levels, V
FINE_STEP = 0.4e-3


def run(context, name, text):
    folder = os.path.join(context.folder, name)
    return folder, deck.run(text, folder, name)


def comparator_level(context, common, ramp, sample_delay, name, whole=False):
    """Decision level of the comparator: a coarse sweep, then a fine one around its result.

    Where the fine sweep's decisions all come out alike (the level moved with the trials before
    it), the level is taken from the trials of both sweeps together.
    """
    trials = []
    level = None
    for sweep, levels in (("coarse", COARSE), ("fine", None)):
        if levels is None:
            levels = [level + FINE_STEP * (step - 5) for step in range(11)]
        tag = f"{name}_{sweep}"
        folder, _ = run(context, tag, blocks.decide_deck(context.header, context.netlist, context.vdd, levels, ramp,
                                                         common, sample_delay, tag, whole))
        found = blocks.decide_trials(blocks.read(folder, f"{tag}.txt", blocks.DECIDE_PROBES), levels, context.vdd)
        trials += found
        if sweep == "coarse":
            level, _ = decode.threshold_from_trials(found)
    if len({bit for _, bit in found}) == 2:
        return decode.threshold_from_trials(found)
    print(f"{name}_fine_bracketed = 0")
    return decode.threshold_from_trials(trials)


def macro_session(context):
    """The whole macro's transient: 50% symbols at code 8 for the slicer and strobe timing, paused
    after the strobe of the last, with room for the rounds of trials to play on in it."""
    _, _, falls, _ = blocks.timing_plan(context.range_)
    count = blocks.TIMING_SYMBOLS
    # the slot under way at the pause is already the first round's first history symbol, and codes
    # switch from the one after it
    delays = {index: SWITCH_DELAY for index in range(count + 1, count + 1 + CAPACITY)}
    session = live.Session(os.path.join(context.folder, "macro"), "macro", context.header, context.netlist,
                           blocks.period_of(context.range_), context.range_, context.vdd, count + 1 + CAPACITY,
                           blocks.CENTRE_CODE, delays, start=blocks.TIMING_START, probes=blocks.MACRO_PROBES)
    session.set(count, HISTORIES[0], blocks.CENTRE_CODE)
    for index in range(count + 1, session.capacity):
        session.set(index, code=blocks.CENTRE_CODE)  # slots with a switch of their own hold code 8 until set
    session.run_to(falls[-1] + blocks.STROBE_WINDOW)
    return session


def measure(context):
    """Parameters of the model at this corner and range, each from its block bench, and the whole
    macro's transient, paused after the timing symbols, in which the transistors' thresholds are
    measured after."""
    range_ = context.range_
    period = blocks.period_of(range_)

    # on a mismatch sample the block decks carry the macro's earlier blocks, so they draw its die
    whole = blocks.has_mismatch(context.header)
    _, _, falls, rises = blocks.timing_plan(range_)
    session = macro_session(context)
    timing = blocks.analyse_timing(session.waves(), falls, rises, context.vdd)
    delay = timing["sample_fall_s"] - timing["slicer_fall_s"]
    folder, _ = run(context, "core", blocks.core_deck(context.header, context.netlist, range_, context.vdd, whole))
    core = blocks.analyse_core(blocks.read(folder, "core.txt", blocks.CORE_PROBES), range_, context.vdd)

    ramp = core["sample_slope"]
    common = 0.5 + timing["output_cm_error_v"]
    comparator, band = comparator_level(context, common, ramp, delay, "decide_cm", whole)
    comparator_vref, _ = comparator_level(context, 0.5, ramp, delay, "decide_vref", whole)
    print(f"comparator_band_mv = {band * 1e3:.3f}")

    folder, log = run(context, "noise", blocks.noise_deck(context.header, context.netlist, whole=whole))
    sigma = blocks.analyse_noise(log)

    return model.Parameters(
        period_s=period,
        slope_up=model.every_code(core["slope_up"]),
        slope_down=model.every_code(core["slope_down"]),
        slicer_fall_s=timing["slicer_fall_s"],
        slicer_rise_s=timing["slicer_rise_s"],
        delay_fall_s=timing["delay_fall_s"],
        delay_rise_s=timing["delay_rise_s"],
        sample_fall_s=timing["sample_fall_s"],
        dump_end_s=timing["dump_end_s"],
        lag_s=core["lag_s"],
        residue_v=core["residue_v"],
        settling_v=core["settling_v"],
        comparator_v=comparator,
        comparator_vref_v=comparator_vref,
        output_cm_error_v=timing["output_cm_error_v"],
        noise_sigma_v=sigma,
    ), session


def report(params):
    print(f"slicer_skew_ns = {params.slicer_skew_s * 1e9:.2f}")
    print(f"delay_rise_ns = {params.delay_rise_s * 1e9:.2f}")
    print(f"delay_fall_ns = {params.delay_fall_s * 1e9:.2f}")
    print(f"dead_time_ns = {params.dead_time_s * 1e9:.2f}")
    print(f"lag_ns = {params.lag_s * 1e9:.2f}")
    print(f"residue_mv = {params.residue_v * 1e3:.3f}")
    print(f"settling_mv = {params.settling_v * 1e3:.3f}")
    print(f"comparator_mv = {params.comparator_v * 1e3:.3f}")
    print(f"output_cm_error_mv = {params.output_cm_error_v * 1e3:.2f}")
    print(f"noise_sigma_mv = {params.noise_sigma_v * 1e3:.4f}")
    for name, value in model.threshold_terms(params, blocks.CENTRE_CODE).items():
        print(f"term_{name}_pct = {value * 100:.4f}")
    for code in range(16):
        print(f"model_code{code}_pct = {model.threshold(params, code) * 100:.4f}")
    print(f"model_noise_pct = {model.sigma_duty(params, blocks.CENTRE_CODE) * 100:.4f}")


def transistor_thresholds(context, params, codes, session=None):
    """Threshold of the whole macro at each code after a 40% and a 60% symbol, interpolated from
    held values to the comparator's level and confirmed by a decision either side; the rounds play
    on in the macro's transient where it is given."""
    period = blocks.period_of(context.range_)
    predictions = {(code, history): model.threshold(params, code) for code in codes for history in HISTORIES}
    spare = None if session is None else blocks.TIMING_SYMBOLS  # the slot under way at the pause
    rounds = Rounds(context, period, lookahead=(HISTORIES[0], min(codes)), session=session, spare=spare)
    groups = [tuple((code, history) for history in HISTORIES) for code in codes]
    found = confirm.measure(rounds, predictions, params.comparator_v, groups=groups)
    print(f"rounds = {rounds.count}")
    return found


def main():
    context = bench.Context()
    params, session = measure(context)
    with open(os.path.join(context.folder, "model_params.txt"), "w") as handle:
        handle.write(model.dumps(params))
    report(params)

    codes = sorted({blocks.CENTRE_CODE} | {int(code) for code in os.environ.get("MODEL_CODES", "8").split(",")})
    found = transistor_thresholds(context, params, codes, session)
    with open(os.path.join(context.folder, "transistor.txt"), "w") as handle:
        for (code, history), threshold in sorted(found.items()):
            tag = f"transistor_code{code}_after{int(history * 100)}"
            print(f"{tag}_pct = {threshold.interpolated * 100:.3f}")
            print(f"{tag}_bracket_pct = {threshold.low * 100:.3f} {threshold.high * 100:.3f}"
                  if threshold.limit is None else f"{tag}_limit_pct = {threshold.limit * 100:.3f}")
            handle.write(f"{code} {history} {threshold.interpolated:.6f}\n")

    # the bracket's edge farther from the model, so that the figure holds for every threshold inside it
    predicted = model.threshold(params, blocks.CENTRE_CODE)
    keys = [(blocks.CENTRE_CODE, history) for history in HISTORIES]
    interpolated = max(abs(predicted - found[key].interpolated) for key in keys)
    error = max(abs(predicted - found[key].far_edge(predicted)) for key in keys)
    print(f"interpolated_error_pct = {interpolated * 100:.3f}")
    print(f"threshold_error_pct = {error * 100:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (WaveformError, deck.SimulationError, search.SearchError, model.ParameterError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
