"""Decks around the whole macro: the bench fixture, stimulus sources and probes."""

import os
import re
import subprocess

from .wave import WaveformError, read_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = os.path.join(ROOT, "cells", "brodem.spice")

# nodes every transient bench saves, in wrdata order
PROBES = {
    "env": "v(env)",
    "outp": "v(xdut.outp)",
    "outn": "v(xdut.outn)",
    "sample": "v(xdut.sample)",
    "holdp": "v(xdut.xdecide.holdp)",
    "holdn": "v(xdut.xdecide.holdn)",
    "dump": "v(xdut.dump)",
    "capture": "v(xdut.capture)",
    "cmpp": "v(xdut.xdecide.cmpp)",
    "cmpn": "v(xdut.xdecide.cmpn)",
    "data": "v(data)",
    "valid": "v(valid)",
    "imacro": "i(vmeas)",
}

# vref through a real source impedance, and iref from a pfet mirror of the bench
REFERENCES = """vrefsrc vrefs 0 0.5
rref vrefs vref 50k
cref vref 0 1p
irefsrc refd 0 20n
xrefd refd refd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefo iref refd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
"""

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class SimulationError(Exception):
    """ngspice failed or printed an error."""


def fixture(vdd="{vdd}", supply=None):
    """Sources, loads and the macro instance shared by every transient bench.

    The macro's own supply current flows through vmeas, so the bench's reference mirror and
    output loads stay out of the power figure.
    """
    supply = supply or f"vdd vdd 0 {vdd}"
    return f"""
* SUPPLY AND REFERENCES
{supply}
vmeas vdd vddmacro 0
{REFERENCES}
* ENVELOPE FROM 200 KOHM
renv envs env 200k

* DIGITAL PINS THROUGH 10 KOHM
rrange ranges range 10k
rtrim0 trims0 trim0 10k
rtrim1 trims1 trim1 10k
rtrim2 trims2 trim2 10k
rtrim3 trims3 trim3 10k
rpd pds pd 10k

* MACRO
xdut vddmacro 0 env vref iref range trim3 trim2 trim1 trim0 pd data valid brodem

* OUTPUT LOADS, ONE GATE EACH
xldp datab data vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xldn datab data 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlvp validb valid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlvn validb valid 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
"""


def code_pwl(name, schedule, vdd, edge=10e-9, ramp=None):
    """PWL source for trim bit 'name' (trim0..trim3) from a schedule of (time, code).

    With ramp, the first code's level rises with the supply from 0 to ramp seconds.
    """
    bit = int(name[-1])
    points = []
    for index, (time, code) in enumerate(schedule):
        level = vdd if (code >> bit) & 1 else 0.0
        if index == 0:
            if ramp:
                points.append((0.0, 0.0))
                points.append((ramp, level))
            else:
                points.append((0.0, level))
        else:
            points.append((time, points[-1][1]))
            points.append((time + edge, level))
    text = " ".join(f"{t:.9g} {v:.6g}" for t, v in points)
    return f"v{name} {name.replace('trim', 'trims')} 0 pwl({text})"


def header_at(header_text, vdd=None, temp=None):
    """The signoff header with its supply and temperature replaced (the trim runs at 1.2 V, 27 C)."""
    text = header_text
    if temp is not None:
        text, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp}", text)
        if count != 1:
            raise SimulationError("the header has no single .temp line")
    if vdd is not None:
        text, count = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd}", text)
        if count != 1:
            raise SimulationError("the header has no single '.param vdd=' line")
    return text


def save_line(probes):
    """ngspice keeps only these vectors: a transient of the whole macro that keeps every node ran
    7% longer alone (54.7 s against 51.0 s for one 28 us record, the same time points), and the
    startup bench in CI, with eight simulations on the machine, took 2,022 CPU-s keeping every node
    (run on d009aee) against 1,503 (on e0b64d3)."""
    return ".save " + " ".join(probes.values())


def session_deck(title, header_text, netlist_path, body, supply=None, control="", probes=PROBES):
    """A deck with no analysis of its own, for a transient that brodem.live drives, or with the
    control section given; it keeps the vectors of probes."""
    return f"""{title}
{header_text}
.include {netlist_path}
.include {TOP}
{fixture(supply=supply)}
{body}
{save_line(probes)}
{control}.end
"""


def transient_deck(title, header_text, netlist_path, body, stop, step="10n", maxstep="10n", wrfile="wave.txt",
                   probes=PROBES, supply=None):
    """A complete deck: header, leaf cells, top level, fixture and stimulus, transient, wrdata."""
    vectors = " ".join(probes.values())
    control = f""".control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran {step} {stop:.9g} 0 {maxstep}
wrdata {wrfile} {vectors}
.endc
"""
    return session_deck(title, header_text, netlist_path, body, supply, control, probes)


def run(deck_text, folder, name="run"):
    """Write the deck and a .spiceinit into folder, run ngspice, fail on any error."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(deck_text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    bad = [line for line in log.splitlines() if re.search(r"\berror\b|simulation interrupted|timestep too small", line, re.I)]
    if result.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed in {folder} ({name}.sp): " + "; ".join(bad[:3] or [f"exit {result.returncode}"]))
    return log


def read_probes(path, probes=PROBES):
    """The wrdata file of a transient_deck run, under the short probe names."""
    waves = read_wrdata(path, list(probes.values()))
    named = {"time": waves["time"]}
    for short, vector in probes.items():
        named[short] = waves[vector]
    return named


__all__ = ["SimulationError", "WaveformError", "fixture", "code_pwl", "session_deck", "header_at", "transient_deck", "run", "read_probes", "PROBES", "ROOT", "TOP"]
