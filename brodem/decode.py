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


def edge_after(waves, vdd, fall, window, vector, edge):
    """Time of the first edge of vector that follows fall within window."""
    need(waves, "time", vector)
    edges = crossings(waves["time"], waves[vector], vdd / 2, edge)
    after = edges[(edges > fall) & (edges <= fall + window)]
    if len(after) == 0:
        raise WaveformError(f"no {edge} of {vector} after the falling edge at {fall:.4g} s")
    return float(after[0])


def difference_after(waves, vdd, fall, window, vector, edge, plus, minus, settle):
    """plus - minus, settle seconds after the first edge of vector that follows fall within window."""
    need(waves, "time", plus, minus)
    instant = edge_after(waves, vdd, fall, window, vector, edge) + settle
    return value_at(waves["time"], waves[plus], instant) - value_at(waves["time"], waves[minus], instant)


def held_difference(waves, vdd, fall, window, settle=2e-9):
    """outp - outn as held, read on the hold nodes just after sample falls following fall."""
    return difference_after(waves, vdd, fall, window, "sample", "fall", "holdp", "holdn", settle)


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


def need(waves, *names):
    missing = [name for name in names if name not in waves]
    if missing:
        raise WaveformError(f"the waveforms lack {', '.join(missing)}")


def largest(values):
    """The value of largest magnitude, with its sign."""
    if len(values) == 0:
        raise WaveformError("no values to pick from")
    return max(values, key=abs)


def data_edge_errors(waves, vdd, start=0.0, margin=20e-9, shortest=100e-9):
    """Edges of data after start that lie outside the capture slot, or end a pulse shorter than shortest.

    Each such edge counts once. An edge within margin of a capture pulse counts as inside it.
    """
    need(waves, "time", "data", "capture")
    time = waves["time"]
    edges = np.sort(np.concatenate([crossings(time, waves["data"], vdd / 2, "rise"),
                                    crossings(time, waves["data"], vdd / 2, "fall")]))
    edges = edges[edges >= start]
    opens = crossings(time, waves["capture"], vdd / 2, "rise")
    closes = crossings(time, waves["capture"], vdd / 2, "fall")
    if waves["capture"][0] > vdd / 2:
        opens = np.concatenate([[time[0]], opens])
    if waves["capture"][-1] > vdd / 2:
        closes = np.concatenate([closes, [time[-1]]])
    if len(opens) != len(closes) or np.any(closes < opens):
        raise WaveformError("the capture pulses do not pair into slots")
    errors = 0
    for index, edge in enumerate(edges):
        inside = np.any((edge >= opens - margin) & (edge <= closes + margin))
        short = index > 0 and edge - edges[index - 1] < shortest
        if not inside or short:
            errors += 1
    return errors


def extra_strobes(waves, falls, vdd, window):
    """Rising edges of valid with no falling edge of env in the window before them."""
    need(waves, "time", "valid")
    falls = np.asarray(falls)
    extra = 0
    for rise in crossings(waves["time"], waves["valid"], vdd / 2, "rise"):
        if not np.any((falls < rise) & (falls >= rise - window)):
            extra += 1
    return extra


def residue_after_dump(waves, vdd, fall, window, settle=150e-9):
    """outp - outn settle seconds after the dump that follows fall ends."""
    return difference_after(waves, vdd, fall, window, "dump", "fall", "outp", "outn", settle)


def regenerated_at_capture(waves, vdd, fall, window):
    """cmpp - cmpn as capture rises after fall: how far the comparator has regenerated."""
    return difference_after(waves, vdd, fall, window, "capture", "rise", "cmpp", "cmpn", 0.0)
