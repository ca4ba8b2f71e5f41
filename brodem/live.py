"""A transient of the whole macro that pauses, takes the next symbols and runs on, in ngspice's shared library.

The envelope and trim pins are PWL sources of fixed length, one slot a symbol. At a pause every
source is altered with new values for slots it has not reached yet. ngspice sets a PWL source's
next breakpoint each time it passes one of its points, so a pause may change a symbol only while
the point ngspice will reach next is still ahead of that symbol's changed points: the duty until
its falling edge has ended, the code until its switch.
"""

import ctypes
import os
import re

import numpy as np

from . import deck, stimulus
from .wave import WaveformError

LIBRARY = "libngspice.so.0"
CODE_EDGE = 10e-9
ERRORS = re.compile(r"\berror\b|timestep too small|singular matrix", re.I)

_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


class _Engine:
    """The one ngspice of this process; its output goes to the log of the session in use."""

    def __init__(self):
        try:
            self.lib = ctypes.CDLL(LIBRARY)
        except OSError as error:
            raise deck.SimulationError(f"ngspice's shared library cannot be loaded: {error}") from error
        self.lines = []
        self.exited = None
        self.loaded = False

        # the callbacks must outlive the library's use of them
        self._callbacks = (_SEND_CHAR(self._on_char), _SEND_STAT(lambda *args: 0), _EXIT(self._on_exit),
                           _BG_RUNNING(lambda *args: 0))
        self.lib.ngSpice_Init.argtypes = [_SEND_CHAR, _SEND_STAT, _EXIT, ctypes.c_void_p, ctypes.c_void_p,
                                          _BG_RUNNING, ctypes.c_void_p]
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        char, stat, leave, running = self._callbacks
        if self.lib.ngSpice_Init(char, stat, leave, None, None, running, None) != 0:
            raise deck.SimulationError("ngspice's shared library did not start")
        for line in deck.SPICEINIT.splitlines():
            self.command(line)

    def _on_char(self, text, ident, user):
        self.lines.append(text.decode(errors="replace"))
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.exited = status
        return 0

    def command(self, text):
        """Run one command; returns what it printed, and fails on an error or an exit."""
        start = len(self.lines)
        status = self.lib.ngSpice_Command(text.encode())
        printed = self.lines[start:]
        bad = [line for line in printed if ERRORS.search(line)]
        if status != 0 or bad or self.exited is not None:
            raise deck.SimulationError(f"ngspice failed on '{text[:60]}': " + "; ".join(bad[:3] or [f"status {status}, exit {self.exited}"]))
        return printed

    def load(self, path, log):
        """Replace the circuit in memory by the deck at path, with no vectors kept from before."""
        for text in (["destroy all", "remcirc"] if self.loaded else []) + [f"source {path}"]:
            log += [f"> {text}"] + self.command(text)
        self.loaded = True

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length <= 0:
            raise WaveformError(f"ngspice has no vector {name}")
        return np.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()


_engine = None


def engine():
    global _engine
    if _engine is None:
        _engine = _Engine()
    return _engine


def vector_name(probe):
    """ngspice's vector for a probe expression: v(node) is node, i(source) is source#branch."""
    match = re.fullmatch(r"([vi])\((.+)\)", probe)
    if not match:
        raise WaveformError(f"cannot read probe {probe}")
    kind, name = match.groups()
    return name if kind == "v" else f"{name}#branch"


class Session:
    """One transient of symbols of one period, each with a duty and a trim code, played as they are set."""

    def __init__(self, folder, name, header_text, netlist_path, period, range_, vdd, capacity, first_code,
                 switch_delay, start=4e-6, switches=None, probes=deck.PROBES):
        self.folder, self.name = folder, name
        self.probes = dict(probes)  # the vectors ngspice keeps, written at each pause
        self.period, self.vdd = period, vdd
        self.duties = [0.5] * capacity
        self.codes = [first_code] * capacity
        self.falls = [start + index * period for index in range(capacity + 1)]
        self.range_ = range_
        # slots whose code may change; each carries a switch on the trim pins, which ngspice takes as
        # breakpoints. switch_delay is one delay for every slot, or a delay for each slot that switches.
        if isinstance(switch_delay, dict):
            self.delays = dict(switch_delay)
        else:
            self.delays = {index: switch_delay for index in (range(1, capacity) if switches is None else switches)}
        self.switches = sorted(self.delays)
        if any(not 0 < index < capacity for index in self.switches):
            raise WaveformError("a code switch must lie in a slot after the first")
        if any(delay + CODE_EDGE >= period - stimulus.EDGE for delay in self.delays.values()):
            raise WaveformError("the code switch must end before the next falling edge")
        self.header_text, self.netlist_path = header_text, netlist_path
        self.time = None
        self.log = []

    @property
    def capacity(self):
        return len(self.duties)

    @property
    def stop(self):
        """End of the last slot's strobe window."""
        return self.falls[-1] + 1.5e-6

    # SLOTS
    def duty_open(self, index):
        return self.time is None or self.time < self.falls[index] + stimulus.EDGE / 2

    def code_open(self, index):
        return index in self.delays and (self.time is None or self.time < self.falls[index] + self.delays[index])

    def set(self, index, duty=None, code=None):
        """Give slot index its duty and code; fails where the transient has gone too far to change it."""
        if not 0 <= index < self.capacity:
            raise WaveformError(f"slot {index} is outside the session's {self.capacity} slots")
        if duty is not None and duty != self.duties[index]:
            if not self.duty_open(index):
                raise WaveformError(f"slot {index}'s duty can no longer change at {self.time:.4g} s")
            self.duties[index] = duty
        if code is not None and code != self.codes[index]:
            if index == 0 and self.time is not None:
                raise WaveformError("the first slot's code is fixed once the transient has started")
            if index > 0 and not self.code_open(index):
                raise WaveformError(f"slot {index}'s code cannot change at {self.time}")
            # a slot with no switch of its own follows the code of the slot before it
            for later in range(index, self.capacity):
                if later > index and later in self.switches:
                    break
                self.codes[later] = code

    # SOURCES
    def envelope_points(self):
        symbols = [stimulus.Symbol(self.period, duty) for duty in self.duties]
        points, falls = stimulus.envelope_points(symbols, start=self.falls[0])
        return points

    def code_points(self, bit):
        def level(code):
            return self.vdd if (code >> bit) & 1 else 0.0
        points = [(0.0, level(self.codes[0]))]
        for index in self.switches:
            switch = self.falls[index] + self.delays[index]
            points += [(switch, level(self.codes[index - 1])), (switch + CODE_EDGE, level(self.codes[index]))]
        return points

    def body(self):
        lines = [f"venv envs 0 pwl({stimulus.pwl_text(self.envelope_points())})",
                 f"vrange ranges 0 {self.range_ * self.vdd}",
                 "vpd pds 0 0"]
        for bit in range(4):
            lines.append(f"vtrim{bit} trims{bit} 0 pwl({stimulus.pwl_text(self.code_points(bit))})")
        return "\n".join(lines)

    def _alter(self, source, points):
        """Give the source new PWL points, built a value at a time, because ngspice cuts long command
        lines short without a word; the points are read back to be sure."""
        values = [value for point in points for value in point]
        self._command(f"let pwlnew = vector({len(values)})")
        for index, value in enumerate(values):
            self._command(f"let pwlnew[{index}] = {value:.12g}")
        self._command(f"alter @{source}[pwl] = pwlnew")
        self._check(source, values)

    def _check(self, source, values):
        self._command(f"let pwlnow = @{source}[pwl]")
        now = engine().vector("pwlnow")
        if len(now) != len(values) or not np.allclose(now, values, rtol=1e-9, atol=1e-15):
            raise deck.SimulationError(f"{source} does not hold the PWL points it was given")

    def _command(self, text):
        printed = engine().command(text)
        if not text.startswith("let pwl"):
            self.log += [f"> {text[:200]}"] + printed

    # RUNNING
    def run_to(self, time):
        """Simulate on to time; the sources take every slot as it now stands."""
        if time > self.stop:
            raise WaveformError(f"{time:.4g} s lies past the session's last slot")
        if self.time is not None and time <= self.time:
            raise WaveformError(f"the session is already at {self.time:.4g} s")
        if self.time is None:
            os.makedirs(self.folder, exist_ok=True)
            text = deck.session_deck(f"* brodem {self.name}", self.header_text, self.netlist_path, self.body(),
                                     probes=self.probes)
            path = os.path.join(self.folder, f"{self.name}.sp")
            with open(path, "w") as handle:
                handle.write(text)
            engine().load(path, self.log)
            for text in ("set wr_singlescale", "set wr_vecnames", "option numdgt=9"):
                self._command(text)
            self._check("venv", [value for point in self.envelope_points() for value in point])
            for bit in range(4):
                self._check(f"vtrim{bit}", [value for point in self.code_points(bit) for value in point])
            self._command(f"stop when time > {time:.12g}")
            self._command(f"tran 10n {self.stop:.12g} 0 10n")
        else:
            self._alter("venv", self.envelope_points())
            for bit in range(4):
                self._alter(f"vtrim{bit}", self.code_points(bit))
            self._command("delete all")
            self._command(f"stop when time > {time:.12g}")
            self._command("resume")
        reached = engine().vector("time")[-1]
        if reached < time or reached >= self.stop:
            raise deck.SimulationError(f"the transient stopped at {reached:.6g} s, not just after {time:.6g} s")
        self.time = reached
        vectors = " ".join(self.probes.values())
        self._command(f"wrdata {os.path.join(self.folder, 'wave.txt')} {vectors}")
        self._write_log()

    def waves(self, probes=None):
        named = {"time": engine().vector("time")}
        for short, probe in (self.probes if probes is None else probes).items():
            named[short] = engine().vector(vector_name(probe))
        return named

    def _write_log(self):
        with open(os.path.join(self.folder, f"{self.name}.log"), "w") as handle:
            handle.write("\n".join(self.log) + "\n")
