"""Envelope stimulus: PWL text for a run of PWM symbols."""

from dataclasses import dataclass

LOW = 0.2
HIGH = 0.8
EDGE = 1e-6


@dataclass
class Symbol:
    """One period of the envelope: low first, high for duty of the period, ending at a falling edge."""

    period: float
    duty: float


def envelope_points(symbols, start=2e-6, edge=EDGE, low=LOW, high=HIGH):
    """PWL points of an envelope that idles high, falls at start, then plays the symbols.

    Every edge is a straight ramp of length edge whose midpoint is the 50% crossing, so a symbol's
    high time measured at the 50% crossings is exactly duty * period. Returns (points, falls), falls
    being the 50% crossing times of every falling edge, the first one included.
    """
    points = [(0.0, high), (start - edge / 2, high), (start + edge / 2, low)]
    falls = [start]
    now = start
    for symbol in symbols:
        high_time = symbol.duty * symbol.period
        low_time = symbol.period - high_time
        if min(high_time, low_time) < edge:
            raise ValueError(f"duty {symbol.duty} leaves an edge shorter than {edge} s")
        rise = now + low_time
        fall = now + symbol.period
        points += [(rise - edge / 2, low), (rise + edge / 2, high), (fall - edge / 2, high), (fall + edge / 2, low)]
        falls.append(fall)
        now = fall
    return points, falls


def pwl_text(points):
    """PWL argument text, times in seconds."""
    return " ".join(f"{time:.9g} {value:.6g}" for time, value in points)
