import os

import numpy as np
import pytest

from brodem import deck, live
from brodem.wave import WaveformError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def run(log, *commands):
    for text in commands:
        log += live.engine().command(text)


def test_a_paused_transient_takes_a_new_pwl_and_lands_on_its_corners():
    log = []
    live.engine().load(os.path.join(CASES, "live_rc.sp"), log)
    run(log, "stop when time > 2u", "tran 10n 10u 0 10n")
    assert live.engine().vector("time")[-1] == pytest.approx(2e-6, abs=20e-9)
    # the corner at 5 us is the next one ngspice set, so the one after it may move
    run(log, "alter @venv[pwl] = [ 0 0 1u 0 1.1u 1 5u 1 6.1u 0 8u 0 ]", "delete all", "stop when time > 9u", "resume")
    time = live.engine().vector("time")
    level = live.engine().vector("in")
    assert np.min(np.abs(time - 6.1e-6)) < 1e-12
    assert np.interp(5.6e-6, time, level) == pytest.approx(0.5 / 1.1, abs=1e-6)
    assert level[-1] == pytest.approx(0.0)


def test_a_failing_command_and_a_missing_vector_fail():
    log = []
    live.engine().load(os.path.join(CASES, "live_rc.sp"), log)
    with pytest.raises(deck.SimulationError):
        run(log, "alter @vnothere[pwl] = [ 0 0 1u 1 ]")
    with pytest.raises(WaveformError):
        live.engine().vector("nothere")


def test_probe_names_map_to_vectors():
    assert live.vector_name("v(xdut.outp)") == "xdut.outp"
    assert live.vector_name("i(vmeas)") == "vmeas#branch"
    with pytest.raises(WaveformError):
        live.vector_name("outp")


def test_a_long_pwl_is_altered_whole():
    log = []
    live.engine().load(os.path.join(CASES, "live_rc.sp"), log)
    session = live.Session.__new__(live.Session)
    session.log = []
    points = [(index * 1e-7, (index % 3) * 0.25) for index in range(300)]
    session._alter("venv", points)  # over 7 kB as one command line
    with pytest.raises(deck.SimulationError):
        session._check("venv", [value for point in points[:-1] for value in point])
