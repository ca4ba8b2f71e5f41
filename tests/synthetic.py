"""An ideal demodulator's waveforms, with known slopes, delays and offset, for the measurement tests."""

import numpy as np

from brodem import stimulus
from brodem.wave import crossings

VDD = 1.2
STEP = 10e-9

# strobe timing after envd falls, as in the plan's timing table
SAMPLE = (280e-9, 480e-9)
DUMP = (500e-9, 650e-9)
CAPTURE = (600e-9, 650e-9)
VALID = (700e-9, 850e-9)


def waves(points, schedule, slope_up, slope_down, stop, rise_delay=100e-9, fall_delay=100e-9, offset=0.0,
          steer_delay=0.0, dump_end=DUMP[1]):
    """Waveforms under the probe names, from the envelope's PWL points and a trim schedule.

    slope_up and slope_down give the differential slope of outp - outn for each code while envd is
    high and low. envd follows env's 50% crossings after rise_delay and fall_delay, and its rising
    edge reaches the steering steer_delay later still (the strobes keep envd). The dump ends
    dump_end after envd falls. The integrator is exact between events; the decision is a one where
    the held difference exceeds offset.
    """
    time = np.arange(0.0, stop, STEP)
    fine = np.arange(0.0, stop, STEP / 10)
    env_fine = np.interp(fine, [p[0] for p in points], [p[1] for p in points])
    middle = (stimulus.LOW + stimulus.HIGH) / 2
    envd_rises = crossings(fine, env_fine, middle, "rise") + rise_delay
    envd_falls = crossings(fine, env_fine, middle, "fall") + fall_delay

    # events: (time, kind, argument), in time order
    events = [(t + steer_delay, "high", True) for t in envd_rises] + [(t, "high", False) for t in envd_falls]
    events += [(t + DUMP[0], "dump", True) for t in envd_falls] + [(t + dump_end, "dump", False) for t in envd_falls]
    events += [(t + SAMPLE[1], "hold", None) for t in envd_falls]
    events += [(t + CAPTURE[0], "decide", None) for t in envd_falls]
    events += [(t, "code", code) for t, code in schedule[1:]]
    events.append((stop + 1.0, "end", None))
    events.sort(key=lambda event: event[0])

    diff = np.zeros_like(time)
    held_at = np.zeros_like(time)
    bit_at = np.zeros_like(time)
    high, dumping, code = True, False, schedule[0][1]
    value, held, bit, now, index = 0.0, 0.0, 0, 0.0, 0
    for instant, kind, argument in events:
        slope = 0.0 if dumping else (slope_up[code] if high else slope_down[code])
        while index < len(time) and time[index] < instant:
            diff[index] = 0.0 if dumping else value + slope * (time[index] - now)
            held_at[index] = held
            bit_at[index] = bit
            index += 1
        value = 0.0 if dumping else value + slope * (instant - now)
        now = instant
        if kind == "high":
            high = argument
        elif kind == "dump":
            dumping = argument
            value = 0.0
        elif kind == "hold":
            held = value
        elif kind == "decide":
            bit = 1 if held > offset else 0
        elif kind == "code":
            code = argument

    def window(span):
        mask = np.zeros(len(time), dtype=bool)
        for start in envd_falls:
            mask |= (time >= start + span[0]) & (time < start + span[1])
        return mask

    sampling = window(SAMPLE)
    holds = np.where(sampling, diff, held_at)
    # sample falls a grid step after the holds stop tracking, so a read just after its edge finds
    # them held wherever the 10 ns grid lands against the edge
    sample = window((SAMPLE[0], SAMPLE[1] + STEP))
    return {
        "time": time,
        "env": np.interp(time, fine, env_fine),
        "outp": 0.5 + diff / 2,
        "outn": 0.5 - diff / 2,
        "sample": VDD * sample,
        "holdp": 0.5 + holds / 2,
        "holdn": 0.5 - holds / 2,
        "data": VDD * bit_at,
        "valid": VDD * window(VALID),
        "imacro": np.full_like(time, 0.8e-6),
    }
