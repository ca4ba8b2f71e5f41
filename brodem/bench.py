"""Shared parts of the command benches: signoff's environment and transients of symbol sequences."""

import os

from . import deck, decode, stimulus

STROBE_WINDOW = 1.5e-6
START = 4e-6  # first falling edge of env


class Context:
    """What signoff hands a command bench: header, leaf cells, corner, range and run folder."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        try:
            self.header_path = environ["SIGNOFF_HEADER"]
            self.netlist = environ["SIGNOFF_NETLIST"]
            self.folder = environ["SIGNOFF_DIR"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.range_ = int(float(environ["SIGNOFF_RANGE"]))
        except KeyError as error:
            raise deck.SimulationError(f"signoff did not set {error.args[0]}") from error
        with open(self.header_path) as handle:
            self.header = handle.read()


def sequence_run(context, name, symbols, schedule, header=None, vdd=None, start=START, pd_points=None, ramp=None):
    """Simulate a run of symbols with a trim-code schedule; returns (waves, falls).

    With ramp, the supply and every pin rise from 0 V over ramp seconds while env is high.
    """
    vdd = context.vdd if vdd is None else vdd
    points, falls = stimulus.envelope_points(symbols, start=start)
    level = context.range_ * vdd
    lines = [f"venv envs 0 pwl({stimulus.pwl_text(points)})",
             f"vrange ranges 0 pwl(0 0 {ramp:.9g} {level})" if ramp else f"vrange ranges 0 {level}"]
    if pd_points:
        lines.append(f"vpd pds 0 pwl({stimulus.pwl_text(pd_points)})")
    else:
        lines.append("vpd pds 0 0")
    lines += [deck.code_pwl(f"trim{bit}", schedule, vdd, ramp=ramp) for bit in range(4)]
    supply = f"vdd vdd 0 pwl(0 0 {ramp:.9g} {vdd})" if ramp else None
    stop = falls[-1] + STROBE_WINDOW
    text = deck.transient_deck(f"* brodem {name}", header or context.header, context.netlist, "\n".join(lines), stop,
                               supply=supply)
    folder = os.path.join(context.folder, name)
    deck.run(text, folder, name)
    waves = deck.read_probes(os.path.join(folder, "wave.txt"))
    return waves, falls


def decisions(waves, falls, vdd):
    return decode.strobes(waves, falls, vdd, STROBE_WINDOW)
