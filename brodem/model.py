"""Error-and-noise model of the decision threshold, built from the parts that block benches measure.

A symbol of period T and duty D starts at the envelope's falling edge. The slicer passes the rise
after t_r and the fall after t_f, and the delay stage before the steering cells adds d_r to the
rise and d_f to the fall, so the up ramp (slope S_u of outp - outn) lasts D T + dt with
dt = t_f + d_f - t_r - d_r. The integrator was released by the dump at t_de after the previous fall and is held
when sample falls at t_sf after this one, so the down ramps (slope S_d < 0) last
(1 - D) T - t_dd - dt with t_dd = t_de - t_sf. The OTA's output trails a ramp by its lag tau, the
dump leaves V_res behind, and the comparator decides a one above V_c. The held value is

    V_h(D) = V_res + V_s + S_u (D T + dt) + S_d ((1 - D) T - t_dd - dt - tau)

and the threshold, where V_h = V_c, is

    D_th = (V_c - V_res - V_s - S_u dt - S_d (T - t_dd - dt - tau)) / (T (S_u - S_d)),

where V_s is how far the output still lies from its settled line when sample falls, t_sf - t_f
after envd turned the ramp down. It grows with the turn S_u - S_d and is measured at code 8.

With S_r = (S_u - S_d) / 2 and S_t = (S_u + S_d) / 2 it splits into the terms of threshold_terms:
1/2, ramp ratio -S_t / (2 S_r), dead time and lag -(1 - S_t / S_r)(t_dd + tau) / (2 T), slicer
-(t_f - t_r) / T, delay stage -(d_f - d_r) / T, comparator V_c / (2 T S_r), residue -V_res / (2 T S_r) and settling -V_s / (2 T S_r). The comparator's level is
measured at the output common mode that the CMFB really holds; the CMFB term is its difference
from the level at vref. The OTA's finite gain scales both slopes alike (they are measured), so it
moves no threshold. Noise held with rms sigma_V gives a wrong decision at duty D with probability
Q(2 T S_r |D - D_th| / sigma_V).
"""

import math
from dataclasses import dataclass, fields

import numpy as np

MEASURED_CODES = (0, 1, 2, 4, 8)


class ParameterError(ValueError):
    """A parameter file is missing, garbled or incomplete."""


@dataclass
class Parameters:
    period_s: float
    slope_up: list  # V/s of outp - outn, every code
    slope_down: list
    slicer_fall_s: float
    slicer_rise_s: float
    delay_fall_s: float  # the steering input's fall after envd's
    delay_rise_s: float
    sample_fall_s: float  # after the envelope's falling crossing
    dump_end_s: float
    lag_s: float
    residue_v: float
    settling_v: float  # at code 8
    comparator_v: float  # at the output common mode the CMFB holds
    comparator_vref_v: float  # at vref
    output_cm_error_v: float
    noise_sigma_v: float

    @property
    def dead_time_s(self):
        return self.dump_end_s - self.sample_fall_s

    @property
    def slicer_skew_s(self):
        return self.slicer_fall_s - self.slicer_rise_s

    @property
    def steering_skew_s(self):
        """dt: fall less rise delay at the steering cells, from the envelope's crossings."""
        return self.slicer_skew_s + self.delay_fall_s - self.delay_rise_s


def every_code(measured):
    """Sixteen codes from MEASURED_CODES: code 0 plus the step of each set bit."""
    if len(measured) != len(MEASURED_CODES):
        raise ParameterError(f"{len(measured)} measured codes, expected {len(MEASURED_CODES)}")
    base = measured[0]
    steps = [measured[index] - base for index in range(1, 5)]
    return [base + sum(step for bit, step in enumerate(steps) if code >> bit & 1) for code in range(16)]


# THRESHOLD

def threshold_terms(params, code):
    """Each term of the threshold at one code, in duty (fraction); they add up to D_th."""
    period = params.period_s
    up, down = params.slope_up[code], params.slope_down[code]
    if up <= 0 or down >= 0:
        raise ParameterError(f"code {code}: up slope must be positive and down slope negative")
    mean = (up - down) / 2
    imbalance = (up + down) / 2
    scale = 1 - imbalance / mean
    return {
        "half": 0.5,
        "ramp_ratio": -imbalance / (2 * mean),
        "dead_time": -scale * params.dead_time_s / (2 * period),
        "lag": -scale * params.lag_s / (2 * period),
        "slicer": -params.slicer_skew_s / period,
        "delay": -(params.delay_fall_s - params.delay_rise_s) / period,
        "comparator": params.comparator_vref_v / (2 * period * mean),
        "cmfb": (params.comparator_v - params.comparator_vref_v) / (2 * period * mean),
        "residue": -params.residue_v / (2 * period * mean),
        "settling": -settling(params, code) / (2 * period * mean),
    }


def settling(params, code):
    """V_s at one code, scaled from code 8 by the size of the turn."""
    turn = params.slope_up[code] - params.slope_down[code]
    return params.settling_v * turn / (params.slope_up[8] - params.slope_down[8])


def threshold(params, code):
    """D_th at one code, in duty (fraction), from the closed form."""
    period = params.period_s
    up, down = params.slope_up[code], params.slope_down[code]
    dt = params.steering_skew_s
    numerator = (params.comparator_v - params.residue_v - settling(params, code) - up * dt
                 - down * (period - params.dead_time_s - dt - params.lag_s))
    return numerator / (period * (up - down))


def held(params, code, duty):
    """V_h at one code and duty."""
    period = params.period_s
    dt = params.steering_skew_s
    return (params.residue_v + settling(params, code) + params.slope_up[code] * (duty * period + dt)
            + params.slope_down[code] * ((1 - duty) * period - params.dead_time_s - dt - params.lag_s))


def sigma_duty(params, code):
    """Threshold noise in duty rms."""
    mean = (params.slope_up[code] - params.slope_down[code]) / 2
    return params.noise_sigma_v / (2 * params.period_s * mean)


def error_probability(params, code, duty):
    """Probability that a symbol of this duty is decided wrongly."""
    distance = abs(duty - threshold(params, code)) / sigma_duty(params, code)
    return 0.5 * math.erfc(distance / math.sqrt(2))


# PARAMETER FILES

LISTS = ("slope_up", "slope_down")


def dumps(params):
    lines = []
    for item in fields(Parameters):
        value = getattr(params, item.name)
        if item.name in LISTS:
            lines.append(f"{item.name} = " + " ".join(f"{entry:.9g}" for entry in value))
        else:
            lines.append(f"{item.name} = {value:.9g}")
    return "\n".join(lines) + "\n"


def loads(text):
    """Parameters from 'name = value' lines; every field once, every value finite."""
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        name, sep, value = line.partition("=")
        name = name.strip()
        if not sep or not name:
            raise ParameterError(f"line {number} is not 'name = value': {line!r}")
        if name in found:
            raise ParameterError(f"{name} is given twice")
        try:
            numbers = [float(entry) for entry in value.split()]
        except ValueError as error:
            raise ParameterError(f"line {number}: {error}") from error
        if not numbers or not all(np.isfinite(numbers)):
            raise ParameterError(f"line {number}: {name} has no finite value")
        found[name] = numbers
    names = [item.name for item in fields(Parameters)]
    unknown = sorted(set(found) - set(names))
    missing = [name for name in names if name not in found]
    if unknown or missing:
        raise ParameterError(f"unknown {unknown}, missing {missing}")
    values = {}
    for name in names:
        if name in LISTS:
            if len(found[name]) != 16:
                raise ParameterError(f"{name} holds {len(found[name])} codes, expected 16")
            values[name] = found[name]
        else:
            if len(found[name]) != 1:
                raise ParameterError(f"{name} holds {len(found[name])} values, expected one")
            values[name] = found[name][0]
    if values["period_s"] <= 0 or values["noise_sigma_v"] <= 0:
        raise ParameterError("the period and the noise must be positive")
    return Parameters(**values)


def load(path):
    try:
        with open(path) as handle:
            return loads(handle.read())
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error}") from error
