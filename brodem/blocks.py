"""Block benches of the error-and-noise model and what each one measures.

Every deck includes the whole macro's leaf cells ($SIGNOFF_NETLIST), so each block is the one the
macro simulates at this corner, and drives only the pins that its neighbours would drive.
"""

import os
import re

import numpy as np

from . import deck, decode, stimulus
from .wave import WaveformError, crossings, slope, value_at

STROBE_WINDOW = 1.5e-6
CENTRE_CODE = 8
MEASURED_CODES = (0, 1, 2, 4, 8)  # code 0 and each bit alone; the others add up
assert MEASURED_CODES[-1] == CENTRE_CODE  # the code whose settling is read comes last (core_plan)
SETTLE = 4e-6  # first falling edge of envd in the core bench
EDGE = 5e-9  # driven strobe edges
SLICER_EDGE = 2.5e-9  # envd's edge at tt
FIT_FROM = 0.5  # slopes are fitted over the later half of each phase
FIT_GUARD = 20e-9  # and stop short of the next edge


def period_of(range_):
    if range_ not in (0, 1):
        raise ValueError(f"range must be 0 or 1, not {range_!r}")
    return 16e-6 if range_ == 0 else 4e-6


# SOURCES

def pwl_source(name, plus, minus, points):
    return f"{name} {plus} {minus} pwl({stimulus.pwl_text(points)})"


def logic_points(changes, vdd, start_level, edge=EDGE):
    """PWL points of a logic signal from (time, level) changes, levels 0 or 1."""
    points = [(0.0, start_level * vdd)]
    level = start_level
    for time, new in changes:
        if time <= points[-1][0]:
            raise ValueError("logic changes must be later than the one before")
        points += [(time, level * vdd), (time + edge, new * vdd)]
        level = new
    return points


def references(vdd):
    """Supply, vref and iref as the fixture gives them to the macro."""
    return f"""vdd vdd 0 {vdd}
{deck.REFERENCES}vpd pd 0 0
vpdb pdb 0 {vdd}
"""


# IDLE BLOCKS FOR A MISMATCH SAMPLE
# The kit draws each device's mismatch as the netlist is expanded, one draw after another, so a
# device's draw depends on every device before it. The macro places its blocks as bias, slicer,
# core, pulse generator, decision block and steering delay, after the fixture's reference mirror.
# With mismatch on, a block deck therefore places the blocks that the macro puts ahead of the ones
# it measures too, idle and on nets of their own, so that every measured block gets the draw it has
# in the macro; without mismatch nothing is drawn and the deck keeps only the blocks it measures.
BIAS = ("xbias iref range pd pdb ibp_ota ibn_ota ibp_ramp ibn_ramp ibp_trim ibn_trim ibp_sl ibp_cmp ibp_pg ibn_pg vdd 0 "
        "brodem_bias")
IDLE_SLICER = ["venvsl envsl 0 0.8", "xslicer envsl vref envd_idle ibp_sl pd pdb vdd 0 brodem_slicer"]


# the core with its steering input held and its outputs on nets of their own, at code 8, ahead of
# the pulse generator (whose dump lines it loads, as in the macro)
IDLE_CORE = ["venvdel envdel_idle 0 0", "vtrim0 trim0 0 0", "vtrim1 trim1 0 0", "vtrim2 trim2 0 0", "vtrim3 trim3 0 {vdd}",
             "xcore envdel_idle trim0 trim1 trim2 trim3 sump_idle sumn_idle outp_idle outn_idle outp_idle outn_idle vref "
             "dump dump_b pd pdb pd pdb ibp_ramp ibn_ramp ibp_trim ibn_trim ibp_ota ibn_ota vdd 0 brodem_core"]


def has_mismatch(header):
    """Whether the signoff header draws mismatch (MC_MM_SWITCH=1) or not (0); anything else fails."""
    found = re.findall(r"(?mi)^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)\s*$", header)
    if len(found) != 1 or found[0] not in ("0", "1"):
        raise WaveformError("the header has no single '.param MC_MM_SWITCH=0' or '=1' line")
    return found[0] == "1"


def block_deck(title, header, netlist, body, stop, probes, wrfile):
    vectors = " ".join(probes.values())
    return f"""{title}
{header}
.include {netlist}
{body}
{deck.save_line(probes)}
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 10n {stop:.9g} 0 10n
wrdata {wrfile} {vectors}
.endc
.end
"""


def read(folder, wrfile, probes):
    return deck.read_probes(os.path.join(folder, wrfile), probes)


# TIMING IN THE WHOLE MACRO

TIMING_PROBES = {
    "env": "v(env)",
    "envd": "v(xdut.envd)",
    "envdel": "v(xdut.envdel)",
    "sample": "v(xdut.sample)",
    "dump": "v(xdut.dump)",
    "outp": "v(xdut.outp)",
    "outn": "v(xdut.outn)",
    "vref": "v(vref)",
    "data": "v(data)",
    "valid": "v(valid)",
}
# what the whole macro's transient keeps for the timing and for the rounds of trials after it
MACRO_PROBES = dict(deck.PROBES, **TIMING_PROBES)
# 50% symbols at code 8 that open the whole macro's transient; the first one settles, and the
# model bench's rounds of trials play on after them
TIMING_SYMBOLS = 3
TIMING_START = 4e-6  # first falling edge of env


def timing_plan(range_):
    period = period_of(range_)
    symbols = [stimulus.Symbol(period, 0.5) for _ in range(TIMING_SYMBOLS)]
    points, falls = stimulus.envelope_points(symbols, start=TIMING_START)
    rises = [fall - period / 2 for fall in falls[1:]]
    return symbols, points, falls, rises


def first_after(times, instant, window):
    after = times[(times > instant) & (times <= instant + window)]
    if len(after) == 0:
        raise WaveformError(f"no edge within {window:.3g} s after {instant:.6g} s")
    return float(after[0])


def analyse_timing(waves, falls, rises, vdd, skip=1):
    """Slicer delays and strobe times, each averaged over the symbols after the first skip.

    falls and rises are the source's 50% crossings. Returns seconds: the slicer's fall and rise
    delays, the delay stage's fall and rise delays after envd's (envdel at the steering cells),
    sample's falling edge and dump's falling edge after the source's fall, and the output common
    mode less vref at sample's falling edge (volts).
    """
    decode.need(waves, *TIMING_PROBES)
    time = waves["time"]
    envd_falls = crossings(time, waves["envd"], vdd / 2, "fall")
    envd_rises = crossings(time, waves["envd"], vdd / 2, "rise")
    steer_falls = crossings(time, waves["envdel"], vdd / 2, "fall")
    steer_rises = crossings(time, waves["envdel"], vdd / 2, "rise")
    sample_falls = crossings(time, waves["sample"], vdd / 2, "fall")
    dump_falls = crossings(time, waves["dump"], vdd / 2, "fall")
    rows = []
    for index in range(skip, len(rises)):
        rise, fall = rises[index], falls[index + 1]
        envd_rise = first_after(envd_rises, rise - 0.1e-6, 1e-6)
        envd_fall = first_after(envd_falls, fall - 0.1e-6, 1e-6)
        steer_rise = first_after(steer_rises, envd_rise - 1e-9, 1e-6)
        steer_fall = first_after(steer_falls, envd_fall - 1e-9, 1e-6)
        sample_fall = first_after(sample_falls, fall, STROBE_WINDOW)
        dump_fall = first_after(dump_falls, sample_fall, STROBE_WINDOW)
        common = 0.5 * (value_at(time, waves["outp"], sample_fall) + value_at(time, waves["outn"], sample_fall))
        rows.append((envd_fall - fall, envd_rise - rise, steer_fall - envd_fall, steer_rise - envd_rise,
                     sample_fall - fall, dump_fall - fall, common - value_at(time, waves["vref"], sample_fall)))
    if not rows:
        raise WaveformError("no symbol left to measure the timing on")
    mean = np.mean(np.array(rows), axis=0)
    names = ("slicer_fall_s", "slicer_rise_s", "delay_fall_s", "delay_rise_s", "sample_fall_s", "dump_end_s",
             "output_cm_error_v")
    return dict(zip(names, (float(value) for value in mean)))


# INTEGRATOR CORE WITH ITS STROBES

CORE_PROBES = {"envd": "v(envd)", "envdel": "v(envdel)", "dump": "v(dump)", "sample": "v(sample)", "outp": "v(outp)", "outn": "v(outn)"}
CORE_SETTLE = 2  # 50% symbols before the first measured code


def core_plan(range_):
    """envd's falling edges and the code of each symbol: settling symbols, then one per measured code.

    The code changes 100 ns after the falling edge that opens its symbol, before the previous
    symbol is sampled, so the bits' switching kick lands on that sample. Only the last code's
    sample is read (code 8, for the settling at sample), and no switch follows it.
    """
    period = period_of(range_)
    codes = [MEASURED_CODES[0]] * CORE_SETTLE + list(MEASURED_CODES)
    falls = [SETTLE + period * index for index in range(len(codes) + 1)]
    return period, falls, codes


def core_deck(header, netlist, range_, vdd, whole=False):
    """Bias, core, pulse generator, decision block, steering delay and carrier timer, with envd driven
    as the slicer drives it; the core's steering cells see envd through the delay stage, as in the macro.
    With whole, the slicer sits idle in its place between the bias block and the core."""
    period, falls, codes = core_plan(range_)
    envd_changes = []
    for fall in falls:
        envd_changes += [(fall - period / 2, 1), (fall, 0)]
    envd_changes = [change for change in envd_changes if change[0] > 0]
    schedule = [(0.0, codes[0])] + [(fall + 100e-9, code) for fall, code in zip(falls[1:], codes[1:])]
    trims = [deck.code_pwl(f"trim{bit}", schedule, vdd).replace(f"trims{bit}", f"trim{bit}") for bit in range(4)]
    body = references(vdd) + "\n".join([
        f"vrange range 0 {range_ * vdd}",
        pwl_source("venvd", "envd", "0", logic_points(envd_changes, vdd, 1, edge=SLICER_EDGE)),
        *trims,
        BIAS,
        *(IDLE_SLICER if whole else []),
        "xcore envdel trim0 trim1 trim2 trim3 sump sumn outp outn outp outn vref dump dump_b pd pdb pd pdb "
        "ibp_ramp ibn_ramp ibp_trim ibn_trim ibp_ota ibn_ota vdd 0 brodem_core",
        "xpulse envd pd pdb hold_b ibp_pg ibn_pg sample sample_b dump dump_b capture capture_b valid resolve vdd 0 brodem_pulsegen",
        "xdecide outp outn sample sample_b capture capture_b resolve pd pdb ibp_cmp data vdd 0 brodem_decide",
        "xenvdelay envd range ibp_pg ibn_pg envdel vdd 0 brodem_envdelay",
        "xcarrier envd pd range iref hold_b vdd 0 brodem_carrier",
    ])
    return block_deck("* brodem model core", header, netlist, body, falls[-1] + STROBE_WINDOW, CORE_PROBES, "core.txt")


def line_fit(time, value, start, stop):
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 3:
        raise WaveformError(f"fewer than three samples between {start:.4g} and {stop:.4g} s")
    gradient, intercept = np.polyfit(time[window], value[window], 1)
    return float(gradient), float(intercept)


def analyse_core(waves, range_, vdd):
    """Ramp slopes of every code, the OTA's lag, the dump's residue and the settling at sample.

    Each symbol releases the integrator into a down ramp, turns it up at the steering input's rise
    (envdel, envd through the delay stage) and down again at its fall, and sample falls shortly
    after. Settled, a ramp of slope S that starts at t0
    follows S (t - t0 - tau), so the settled lines either side of the code-8 turn up give the lag
    tau, the settled down line after the release at t_r gives V_res = L_d(t_r) + S_d tau, and the
    output's distance at sample's fall from the settled line after the turn down is V_s.
    """
    decode.need(waves, *CORE_PROBES)
    period, falls, codes = core_plan(range_)
    time = waves["time"]
    diff = waves["outp"] - waves["outn"]
    envd_falls = crossings(time, waves["envd"], vdd / 2, "fall")
    steer_rises = crossings(time, waves["envdel"], vdd / 2, "rise")
    steer_falls = crossings(time, waves["envdel"], vdd / 2, "fall")
    releases = crossings(time, waves["dump"], vdd / 2, "fall")
    sample_falls = crossings(time, waves["sample"], vdd / 2, "fall")

    up, down, lines = {}, {}, {}
    for index in range(CORE_SETTLE, len(codes)):
        code = codes[index]
        opened = first_after(envd_falls, falls[index] - 50e-9, 0.2e-6)
        release = first_after(releases, opened, STROBE_WINDOW)
        rise = first_after(steer_rises, release, period)
        closed = first_after(steer_falls, rise, period)
        down_line = line_fit(time, diff, release + FIT_FROM * (rise - release), rise - FIT_GUARD)
        up_line = line_fit(time, diff, rise + FIT_FROM * (closed - rise), closed - FIT_GUARD)
        down[code], up[code] = down_line[0], up_line[0]
        lines[code] = (release, down_line, rise, up_line, closed)
    if min(up.values()) <= 0 or max(down.values()) >= 0:
        raise WaveformError("a ramp runs the wrong way: up slopes must be positive and down slopes negative")

    release, down_line, rise, up_line, closed = lines[CENTRE_CODE]
    at = lambda line, instant: line[0] * instant + line[1]  # noqa: E731
    slope_up, slope_down = up_line[0], down_line[0]
    lag = (at(down_line, rise) - at(up_line, rise)) / (slope_up - slope_down)
    residue = at(down_line, release) + slope_down * lag
    sample = first_after(sample_falls, closed, STROBE_WINDOW)
    settled = at(up_line, sample) + (slope_down - slope_up) * (sample - closed - lag)
    local, _ = line_fit(time, diff, sample - 20e-9, sample + 2e-9)
    return {
        "slope_up": [up[code] for code in MEASURED_CODES],
        "slope_down": [down[code] for code in MEASURED_CODES],
        "lag_s": lag,
        "residue_v": residue,
        "settling_v": value_at(time, diff, sample) - settled,
        "sample_slope": local,
    }


# SAMPLER, COMPARATOR AND LATCH BEHIND THE PULSE GENERATOR

DECIDE_PROBES = {"envd": "v(envd)", "sample": "v(sample)", "valid": "v(valid)", "data": "v(data)",
                 "outp": "v(outp)", "outn": "v(outn)"}
DECIDE_PERIOD = 4e-6
DECIDE_FIRST = 4e-6


def decide_plan(levels):
    """Falling edges of envd, one a trial; the first edge after the start is dropped like the macro's."""
    return [DECIDE_FIRST + DECIDE_PERIOD * (index + 1) for index in range(len(levels) + 1)]


def decide_deck(header, netlist, vdd, levels, ramp, common, sample_delay, name, whole=False):
    """Trials at differential input levels, each ramping at the down slope through sample's fall.

    levels are the differences at the expected fall of sample (sample_delay after envd's fall).
    With whole, the slicer and the core sit idle in their places between the bias block and the
    pulse generator.
    """
    falls = decide_plan(levels)
    envd_changes = []
    for fall in falls:
        envd_changes += [(fall - DECIDE_PERIOD / 2, 1), (fall, 0)]
    points = [(0.0, 0.0)]
    for fall, level in zip(falls[1:], levels):
        centre = fall + sample_delay
        for instant in (fall - 1.0e-6, centre + 0.3e-6):
            points.append((instant, level + ramp * (instant - centre)))
    plus = [(t, common + v / 2) for t, v in points]
    minus = [(t, common - v / 2) for t, v in points]
    body = references(vdd) + "\n".join([
        "vrange range 0 0",
        pwl_source("venvd", "envd", "0", logic_points(envd_changes, vdd, 1)),
        pwl_source("voutp", "outp", "0", plus),
        pwl_source("voutn", "outn", "0", minus),
        BIAS,
        *((IDLE_SLICER + IDLE_CORE) if whole else []),
        # hold_b on pdb: the deck's symbols never run long enough to time a carrier out
        "xpulse envd pd pdb pdb ibp_pg ibn_pg sample sample_b dump dump_b capture capture_b valid resolve vdd 0 "
        "brodem_pulsegen",
        "xdecide outp outn sample sample_b capture capture_b resolve pd pdb ibp_cmp data vdd 0 brodem_decide",
        "* output loads, one gate each",
        "xldp datab data vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26",
        "xldn datab data 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42",
        "xlvp validb valid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26",
        "xlvn validb valid 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42",
    ])
    return block_deck(f"* brodem model {name}", header, netlist, body, falls[-1] + STROBE_WINDOW, DECIDE_PROBES,
                      f"{name}.txt")


def analyse_decide(waves, levels, vdd):
    """The comparator's decision level, as outp - outn at sample's actual fall.

    Each trial's level is read on the driven inputs when sample falls, so the hold switches' lag
    and charge are inside the figure. Returns the level where decisions change and the band.
    """
    return decode.threshold_from_trials(decide_trials(waves, levels, vdd))


def decide_trials(waves, levels, vdd):
    """(level at sample's fall, decision) of every trial."""
    decode.need(waves, *DECIDE_PROBES)
    time = waves["time"]
    falls = decide_plan(levels)
    sample_falls = crossings(time, waves["sample"], vdd / 2, "fall")
    trials = []
    for fall, (_, instant, bit) in zip(falls[1:], decode.strobes(waves, falls[1:], vdd, STROBE_WINDOW)):
        if instant is None:
            raise WaveformError(f"no decision after the trial at {fall:.4g} s")
        sample_fall = first_after(sample_falls, fall, STROBE_WINDOW)
        level = value_at(time, waves["outp"], sample_fall) - value_at(time, waves["outn"], sample_fall)
        trials.append((level, bit))
    return trials


# NOISE

# the pulse generator with its strobes on nets of their own, ahead of the decision block
IDLE_PULSEGEN = ["xpulse envd pd pdb pdb ibp_pg ibn_pg sample_idle sample_b_idle dump_idle dump_b_idle capture_idle "
                 "capture_b_idle valid_idle resolve_idle vdd 0 brodem_pulsegen"]


def noise_deck(header, netlist, path=os.path.join(deck.ROOT, "benches", "noise.sp"), whole=False):
    """The noise bench's deck with the macro's own cells in place of its include. With whole, the
    slicer sits idle after the bias block and the pulse generator before the decision block."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    body = []
    for line in lines[1:]:
        if re.match(r"\s*\.include\s", line, re.I):
            continue
        if whole and line.startswith("xdecide "):
            body += IDLE_PULSEGEN
        body.append(line)
        if whole and line.startswith("xbias "):
            body += IDLE_SLICER
    if whole and not all(any(line.startswith(name) for line in body) for name in ("xslicer ", "xpulse ")):
        raise WaveformError(f"{path} has no xbias or no xdecide line to place the idle blocks by")
    return "\n".join([lines[0], header, f".include {netlist}", *body]) + "\n"


def analyse_noise(log):
    """sigma of the held value in volts from the noise deck's print."""
    found = re.findall(r"^\s*sigma_mv\s*=\s*(\S+)", log, re.M)
    if len(found) != 1:
        raise WaveformError("the noise run printed no single sigma_mv")
    value = float(found[0]) * 1e-3
    if not np.isfinite(value) or value <= 0:
        raise WaveformError(f"the noise run printed sigma_mv = {found[0]}")
    return value
