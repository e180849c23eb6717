import numpy
import pytest

import closed_loop
from measure import MeasureError

PERIOD = 20e-9
STEP = 10e-12


def clock(time, edges, width):
    """A 0..1.8 V clock with 10 ps ramps, high for WIDTH after each of EDGES."""
    value = numpy.zeros_like(time)
    for edge in edges:
        value = numpy.maximum(value, numpy.clip((time - edge) / 10e-12 + 0.5, 0, 1) * numpy.clip((edge + width - time) / 10e-12 + 0.5, 0, 1))
    return 1.8 * value


def waves(errors, pump_sign=1.0, ring_skip=None):
    cycles = len(errors)
    time = numpy.arange(0, (cycles + 1.5) * PERIOD, STEP)
    reference = PERIOD * (1 + numpy.arange(cycles))
    feedback = reference + numpy.asarray(errors)
    # sixteen ring edges in every feedback period, the last 0.3 ns before the next feedback edge
    bounds = numpy.concatenate([[feedback[0] - PERIOD], feedback, [feedback[-1] + PERIOD]])
    ring = numpy.concatenate([start + (stop - start) * numpy.arange(16) / 16 for start, stop in zip(bounds[:-1], bounds[1:])])
    if ring_skip is not None:
        ring = numpy.delete(ring, ring_skip)
    pump = numpy.zeros_like(time)
    for ref, fb, error in zip(reference, feedback, errors):
        start, stop = min(ref, fb), max(ref, fb)
        pump += numpy.where((time >= start) & (time < stop), pump_sign * 100e-6 * numpy.sign(error), 0.0)
    supply = numpy.full_like(time, -5e-3)
    return {"time": time, "ref": clock(time, reference, PERIOD / 2), "fb": clock(time, feedback, 4 * PERIOD / 16),
            "ph0": clock(time, ring[ring < time[-1]] - 0.3e-9, PERIOD / 32), "pump": pump, "supply": supply, "vctrl": numpy.full_like(time, 0.8)}


ERRORS = list(1e-9 * 0.7 ** numpy.arange(30)) + [3e-12] * 20


def test_settling_figures_of_a_known_run():
    found, error, _ = closed_loop.figures(waves(ERRORS), 0.0, 1.8)
    assert error[0] == pytest.approx(1e-9, abs=1e-12)
    assert found["lock_error_ps"] == pytest.approx(3, abs=1)
    assert found["count_errors"] == 0
    assert found["sign_errors"] == 0
    assert found["power_mw"] == pytest.approx(9.0, rel=1e-3)


def test_a_pump_of_the_wrong_sign_is_caught():
    found, _, _ = closed_loop.figures(waves(ERRORS, pump_sign=-1.0), 0.0, 1.8)
    assert found["sign_errors"] == found["judged_cycles"] > 10


def test_a_lost_ring_edge_is_counted():
    found, _, _ = closed_loop.figures(waves(ERRORS, ring_skip=100), 0.0, 1.8)
    assert found["count_errors"] == 1


def test_swapped_reference_and_feedback_read_early():
    data = waves(ERRORS)
    data["ref"], data["fb"] = data["fb"], data["ref"]
    found, error, _ = closed_loop.figures(data, 0.0, 1.8)
    assert error[0] == pytest.approx(-1e-9, abs=1e-12)
    assert found["sign_errors"] == found["judged_cycles"]


def test_in_lock_figures_and_garbled_input():
    data = waves([60e-12] * 12)
    found = closed_loop.in_lock(data, 0.0, 1.8, settled=0.0)
    assert found["count_errors"] == 0 and found["sign_errors"] == 0
    assert found["judged_cycles"] == found["check_cycles"] >= 10
    assert found["power_mw"] == pytest.approx(9.0, rel=1e-3)
    data["fb"] = numpy.zeros_like(data["fb"])
    with pytest.raises(MeasureError):
        closed_loop.in_lock(data, 0.0, 1.8, settled=0.0)
