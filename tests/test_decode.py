import numpy as np
import pytest

from brodem import decode
from brodem.wave import WaveformError

VDD = 1.2
TIME = np.arange(0.0, 10e-6, 10e-9)


def pulse(start, stop):
    return np.where((TIME >= start) & (TIME < stop), VDD, 0.0)


def waves(**vectors):
    named = {"time": TIME}
    named.update(vectors)
    return named


def test_data_edge_inside_the_capture_slot_is_clean_and_outside_is_an_error():
    capture = pulse(2.0e-6, 2.05e-6)
    inside = waves(capture=capture, data=pulse(2.02e-6, 20e-6))
    outside = waves(capture=capture, data=pulse(3.0e-6, 20e-6))
    assert decode.data_edge_errors(inside, VDD) == 0
    assert decode.data_edge_errors(outside, VDD) == 1


def test_short_data_pulse_counts_even_inside_the_slot():
    capture = pulse(2.0e-6, 2.2e-6)
    glitch = waves(capture=capture, data=pulse(2.02e-6, 2.08e-6))
    assert decode.data_edge_errors(glitch, VDD) == 1


def test_edges_before_start_are_not_counted():
    early = waves(capture=pulse(5e-6, 5.05e-6), data=pulse(0.5e-6, 20e-6))
    assert decode.data_edge_errors(early, VDD) == 1
    assert decode.data_edge_errors(early, VDD, start=1e-6) == 0


def test_missing_capture_vector_fails():
    with pytest.raises(WaveformError):
        decode.data_edge_errors(waves(data=pulse(1e-6, 2e-6)), VDD)


def test_strobe_without_a_falling_edge_before_it_is_extra():
    valid = np.maximum(pulse(2.7e-6, 2.85e-6), pulse(6.0e-6, 6.15e-6))
    assert decode.extra_strobes(waves(valid=valid), [2.0e-6], VDD, 1.5e-6) == 1
    assert decode.extra_strobes(waves(valid=valid), [2.0e-6, 5.5e-6], VDD, 1.5e-6) == 0
    # a falling edge after the strobe does not excuse it
    assert decode.extra_strobes(waves(valid=valid), [2.0e-6, 6.5e-6], VDD, 1.5e-6) == 1


def test_residue_is_read_after_the_dump_with_its_sign():
    dump = pulse(2.5e-6, 2.65e-6)
    outp = np.where(TIME > 2.65e-6, 0.503, 0.55)
    outn = np.where(TIME > 2.65e-6, 0.500, 0.45)
    positive = decode.residue_after_dump(waves(dump=dump, outp=outp, outn=outn), VDD, 2.0e-6, 1.5e-6)
    negative = decode.residue_after_dump(waves(dump=dump, outp=outn, outn=outp), VDD, 2.0e-6, 1.5e-6)
    assert positive == pytest.approx(3e-3, abs=1e-6)
    assert negative == pytest.approx(-3e-3, abs=1e-6)
    with pytest.raises(WaveformError):
        decode.residue_after_dump(waves(dump=dump, outp=outp, outn=outn), VDD, 5.0e-6, 1.5e-6)


def test_regenerated_difference_is_read_as_capture_rises():
    capture = pulse(2.6e-6, 2.65e-6)
    cmpp = np.interp(TIME, [0, 2.48e-6, 2.58e-6, 10e-6], [0.3, 0.3, 1.2, 1.2])
    cmpn = np.interp(TIME, [0, 2.48e-6, 2.58e-6, 10e-6], [0.3, 0.3, 0.0, 0.0])
    value = decode.regenerated_at_capture(waves(capture=capture, cmpp=cmpp, cmpn=cmpn), VDD, 2.0e-6, 1.5e-6)
    assert value == pytest.approx(1.2, abs=1e-3)
    swapped = decode.regenerated_at_capture(waves(capture=capture, cmpp=cmpn, cmpn=cmpp), VDD, 2.0e-6, 1.5e-6)
    assert swapped == pytest.approx(-1.2, abs=1e-3)


def test_largest_keeps_the_sign_in_either_order():
    assert decode.largest([1e-3, -4e-3, 2e-3]) == -4e-3
    assert decode.largest([2e-3, -4e-3, 1e-3][::-1]) == -4e-3
    assert decode.largest([5e-3, -4e-3]) == 5e-3
    assert decode.largest([-4e-3, 5e-3]) == 5e-3
    with pytest.raises(WaveformError):
        decode.largest([])


def test_average_power_of_a_known_current():
    current = np.full_like(TIME, 0.75e-6)
    assert decode.average_power(waves(imacro=current), VDD, 1e-6, 9e-6) == pytest.approx(0.9e-6)
    with pytest.raises(WaveformError):
        decode.average_power(waves(imacro=current), VDD, 1e-6, 20e-6)
