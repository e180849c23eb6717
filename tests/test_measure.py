import numpy
import pytest

from measure import MeasureError, pulses


def square(edges, stop, step=1e-12, high=1.8):
    """A wave that toggles at each of EDGES, starting low, with linear 10 ps edges."""
    time = numpy.arange(0.0, stop, step)
    value = numpy.zeros_like(time)
    for index, edge in enumerate(edges):
        ramp = numpy.clip((time - edge) / 10e-12 + 0.5, 0.0, 1.0)
        value = value + (ramp if index % 2 == 0 else -ramp) * high
    return time, value


def test_pulses_known_widths_in_order():
    time, value = square([1e-9, 1.2e-9, 3e-9, 3.5e-9], 5e-9)
    found = pulses(time, value, 0.9)
    assert len(found) == 2
    (rise_1, fall_1), (rise_2, fall_2) = found
    assert rise_1 == pytest.approx(1e-9, abs=0.1e-12) and fall_1 == pytest.approx(1.2e-9, abs=0.1e-12)
    assert rise_2 == pytest.approx(3e-9, abs=0.1e-12) and fall_2 == pytest.approx(3.5e-9, abs=0.1e-12)
    assert all(isinstance(edge, float) for pair in found for edge in pair)


def test_pulses_leave_out_cut_pulses():
    # high at the start (its rise is before the run) and a last pulse that never falls
    time, value = square([1e-9, 1.2e-9, 3e-9], 5e-9)
    value = numpy.where(time < 0.5e-9, 1.8, value)
    found = pulses(time, value, 0.9)
    assert found == [pytest.approx((1e-9, 1.2e-9), abs=0.1e-12)]


def test_pulses_of_an_inverted_wave_are_the_gaps():
    time, value = square([1e-9, 1.2e-9, 3e-9, 3.5e-9], 5e-9)
    found = pulses(time, 1.8 - value, 0.9)
    assert len(found) == 1
    assert found[0] == pytest.approx((1.2e-9, 3e-9), abs=0.1e-12)


@pytest.mark.parametrize("time, value", [
    ([0.0, 1.0, 2.0], [0.0, numpy.nan, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0], [0.0]),
])
def test_pulses_refuse_a_garbled_wave(time, value):
    with pytest.raises(MeasureError):
        pulses(time, value, 0.5)
