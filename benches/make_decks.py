"""Writes the plain decks function.sp and startup.sp from the shared fixture and stimulus.

The envelope's times are written as expressions of the period, so one deck serves both ranges.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from brodem import deck, stimulus  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
PATTERN = "1010110011100010"
RAMP = 10e-6  # supply ramp
FIRST_FALL = 30e-6  # 20 us of carrier after the ramp

# start-up sequence: (bit, judged); the strobe after each symbol is skipped where judged is False
# four judged symbols after each start, with a one after a one and a zero after a zero among them
STARTUP = ([(bit, True) for bit in "1011"]
           + [("c", False), ("c", False)]  # pd asserted, strobes cancelled
           + [("0", False)]  # pd released 0.5 us before this symbol's falling edge
           + [(bit, True) for bit in "1001"]
           + [("c", False)]  # pd asserted again
           + [("1", False)]  # pd released while env is low
           + [(bit, True) for bit in "0110"])
PD_ON = (4, 11)  # pd rises 1.5 us after these falling edges
PD_RELEASE_HIGH = 7  # released 0.5 us before this falling edge
PD_RELEASE_LOW = 12  # released 0.2 periods after this falling edge, in the symbol's low part
PERIOD = "{16u-12u*range}"
PROBE_TEXT = " ".join(deck.PROBES.values())


def time_expression(offset, periods):
    """offset seconds plus a number of periods, as a brace expression."""
    return f"{{{offset:.9g}+{periods:.6g}*(16u-12u*range)}}"


def envelope(edges):
    """PWL of an envelope that idles high, from a list of (offset s, periods, level) changes.

    Each change is a 1 us ramp centred on its time, so the 50% crossings fall exactly there.
    """
    edge = stimulus.EDGE
    level = stimulus.HIGH
    points = [("0", level)]
    for offset, periods, next_level in edges:
        points.append((time_expression(offset - edge / 2, periods), level))
        points.append((time_expression(offset + edge / 2, periods), next_level))
        level = next_level
    return " ".join(f"{time} {value}" for time, value in points)


def symbol_edges(offset, first_period, duties):
    """Falling edge at offset + first_period periods, then one symbol per duty, each ending with a fall."""
    edges = [(offset, first_period, stimulus.LOW)]
    for index, duty in enumerate(duties):
        begin = first_period + index
        edges.append((offset, begin + 1 - duty, stimulus.HIGH))
        edges.append((offset, begin + 1, stimulus.LOW))
    return edges


def duties_of(bits):
    return [0.6 if bit == "1" else (0.4 if bit == "0" else 0.5) for bit in bits]


def control(stop):
    return f"""{deck.save_line(deck.PROBES)}
.tran 10n {stop} 0 10n
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata wave.txt {PROBE_TEXT}
.endc
.end
"""


def function_deck():
    # envelope idles high, falls at 4 us, two 50% carrier symbols, the pattern, closing edge
    edges = symbol_edges(4e-6, 0, duties_of("cc" + PATTERN))
    text = f"""* brodem function: pattern at code 8
.include cells/brodem.spice
{deck.fixture()}
* STIMULUS
venv envs 0 pwl({envelope(edges)})
vrange ranges 0 {{range*vdd}}
vpd pds 0 0
vtrim3 trims3 0 {{vdd}}
vtrim2 trims2 0 0
vtrim1 trims1 0 0
vtrim0 trims0 0 0
{control(time_expression(4e-6 + 1.5e-6, 18))}"""
    return text


def startup_deck():
    # supply ramps over 10 us with env high, 20 us of carrier, then the start-up sequence
    edges = symbol_edges(FIRST_FALL, 0, duties_of("".join(bit for bit, _ in STARTUP)))
    points = ["0 0"]
    for fall in PD_ON:
        points += [f"{time_expression(FIRST_FALL + 1.5e-6, fall)} 0", f"{time_expression(FIRST_FALL + 1.51e-6, fall)} {{vdd}}"]
        release = (FIRST_FALL - 0.5e-6, PD_RELEASE_HIGH) if fall == PD_ON[0] else (FIRST_FALL, PD_RELEASE_LOW + 0.2)
        points += [f"{time_expression(release[0], release[1])} {{vdd}}", f"{time_expression(release[0] + 10e-9, release[1])} 0"]
    supply = f"vdd vdd 0 pwl(0 0 {RAMP:g} {{vdd}})"
    text = f"""* brodem startup: supply ramp, carrier, power-down released with env high and with env low
.include cells/brodem.spice
{deck.fixture(supply=supply)}
* STIMULUS
venv envs 0 pwl({envelope(edges)})
vrange ranges 0 pwl(0 0 {RAMP:g} {{range*vdd}})
vpd pds 0 pwl({" ".join(points)})
vtrim3 trims3 0 pwl(0 0 {RAMP:g} {{vdd}})
vtrim2 trims2 0 0
vtrim1 trims1 0 0
vtrim0 trims0 0 0
{control(time_expression(FIRST_FALL + 1.5e-6, len(STARTUP)))}"""
    return text


def main():
    notice = "* Written by benches/make_decks.py; edit the generator, not this file.\n"
    for name, text in (("function.sp", function_deck()), ("startup.sp", startup_deck())):
        title, rest = text.split("\n", 1)
        with open(os.path.join(HERE, name), "w") as handle:
            handle.write(title + "\n" + notice + rest)


if __name__ == "__main__":
    main()
