"""Decisions read at the valid strobe, and the figures taken from them."""

import numpy as np

from .wave import WaveformError, crossings, value_at


def strobes(waves, falls, vdd, window):
    """For each falling edge of the envelope, the first rising edge of valid within window seconds.

    Returns a list of (fall, valid_time or None, data or None).
    """
    rises = crossings(waves["time"], waves["valid"], vdd / 2, "rise")
    result = []
    for fall in falls:
        after = rises[(rises > fall) & (rises <= fall + window)]
        if len(after) == 0:
            result.append((fall, None, None))
            continue
        instant = float(after[0])
        level = value_at(waves["time"], waves["data"], instant)
        result.append((fall, instant, 1 if level > vdd / 2 else 0))
    return result


def count_errors(decisions, expected):
    """Wrong or missing decisions; expected holds 0, 1 or None (not judged) for each decision."""
    if len(decisions) != len(expected):
        raise ValueError(f"{len(decisions)} decisions against {len(expected)} expected bits")
    errors = 0
    for (_, instant, bit), want in zip(decisions, expected):
        if want is None:
            continue
        if instant is None or bit != want:
            errors += 1
    return errors


def worst_valid_delay(decisions, expected):
    """Largest delay from a judged falling edge to valid; a missing strobe is an error, not a zero."""
    delays = []
    for (fall, instant, _), want in zip(decisions, expected):
        if want is None:
            continue
        if instant is None:
            raise WaveformError(f"no valid strobe after the falling edge at {fall:.4g} s")
        delays.append(instant - fall)
    if not delays:
        raise WaveformError("no judged strobe")
    return max(delays)


def average_power(waves, vdd, start, stop):
    """Supply power of the macro averaged from start to stop (vmeas carries its current)."""
    time = waves["time"]
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2 or start < time[0] or stop > time[-1]:
        raise WaveformError(f"the record does not cover {start:.4g} to {stop:.4g} s")
    current = np.trapezoid(waves["imacro"][window], time[window]) / (time[window][-1] - time[window][0])
    return vdd * abs(current)


def held_difference(waves, vdd, fall, window, settle=2e-9):
    """outp - outn as held, read on the hold nodes just after sample falls following fall."""
    drops = crossings(waves["time"], waves["sample"], vdd / 2, "fall")
    after = drops[(drops > fall) & (drops <= fall + window)]
    if len(after) == 0:
        raise WaveformError(f"no sample pulse ends after the falling edge at {fall:.4g} s")
    instant = float(after[0]) + settle
    return value_at(waves["time"], waves["holdp"], instant) - value_at(waves["time"], waves["holdn"], instant)


def threshold_from_trials(trials):
    """Decision threshold in duty from (duty, decision) trials of one kind.

    The threshold lies midway between the highest duty decided 0 and the lowest decided 1. Where
    those overlap (a noisy or history-dependent band) the midpoint of the band is returned with
    its width. A bracket that is not closed on both sides cannot give a threshold.
    """
    zeros = [duty for duty, bit in trials if bit == 0]
    ones = [duty for duty, bit in trials if bit == 1]
    if any(bit is None for _, bit in trials):
        raise WaveformError("a trial has no decision")
    if not zeros or not ones:
        raise WaveformError("the trials do not bracket the threshold")
    low = max(zeros)
    high = min(ones)
    if low < high:
        return (low + high) / 2, high - low
    band_low = min(d for d in ones if d < low)
    band_high = max(d for d in zeros if d > high)
    return (band_low + band_high) / 2, band_high - band_low
