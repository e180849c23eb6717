import numpy
import pytest

import lock
import measure
from measure import MeasureError

PERIOD = 20e-9


def square(time, frequency, delay=0.0, high=1.8):
    phase = (time - delay) * frequency
    return numpy.where((phase % 1.0) < 0.5, high, 0.0)


def test_crossings_find_edges_of_a_known_clock():
    time = numpy.linspace(0, 10e-9, 100001)
    value = 0.9 + 0.9 * numpy.sin(2 * numpy.pi * 1e9 * time)
    rising = measure.crossings(time, value, 0.9, "rise")
    falling = measure.crossings(time, value, 0.9, "fall")
    assert rising[:3] == pytest.approx([1e-9, 2e-9, 3e-9], abs=1e-13)
    assert falling[:3] == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9], abs=1e-13)
    assert measure.frequency(time, value, 0.9) == pytest.approx(1e9, rel=1e-6)


def test_crossings_refuse_garbled_input():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1, 2], [0, numpy.nan, 1], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")
    with pytest.raises(MeasureError):
        measure.frequency([0, 1, 2], [0, 1, 0], 0.5)


def test_offsets_give_late_feedback_as_positive():
    reference = numpy.arange(10) * PERIOD
    feedback = reference + 1e-9
    nearest, error = lock.offsets(reference, feedback, PERIOD)
    assert error == pytest.approx(numpy.full(10, 1e-9))
    assert nearest == pytest.approx(reference)
    _, swapped = lock.offsets(feedback, reference, PERIOD)
    assert swapped == pytest.approx(numpy.full(10, -1e-9))


def test_offsets_pick_the_nearest_reference_edge_either_side():
    reference = numpy.arange(10) * PERIOD
    _, early = lock.offsets(reference, reference[1:] - 3e-9, PERIOD)
    _, late = lock.offsets(reference, reference[:-1] + 3e-9, PERIOD)
    assert early == pytest.approx(numpy.full(9, -3e-9))
    assert late == pytest.approx(numpy.full(9, 3e-9))


def test_offsets_refuse_missing_or_garbled_edges():
    with pytest.raises(MeasureError):
        lock.offsets([], [1e-9], PERIOD)
    with pytest.raises(MeasureError):
        lock.offsets([0, 20e-9], [5e-9, 1e-9], PERIOD)
    with pytest.raises(MeasureError):
        lock.offsets([0, 20e-9, 40e-9], [10.5e-9 + 20e-9 * 3], PERIOD)


def test_lock_error_is_the_largest_offset_of_the_last_cycles():
    error = numpy.concatenate([numpy.full(30, 500e-12), numpy.full(19, 10e-12), [-40e-12]])
    assert lock.lock_error(error) == pytest.approx(40e-12)
    assert lock.lock_error(error[::-1][:20]) == pytest.approx(40e-12)
    assert lock.lock_error(numpy.concatenate([[-40e-12], numpy.full(19, 10e-12)])) == pytest.approx(40e-12)
    with pytest.raises(MeasureError):
        lock.lock_error(numpy.zeros(19))


def test_count_errors_sees_one_short_period():
    ring = numpy.arange(200) * 1.25e-9 + 0.3e-9
    feedback = ring[::16][:-1] + 0.4e-9
    wrong, counts = lock.count_errors(feedback, ring, 16)
    assert wrong == 0 and set(counts) == {16}
    short = feedback.copy()
    short[5:] -= 1.25e-9
    wrong, counts = lock.count_errors(short, ring, 16)
    assert wrong == 1 and sorted(set(counts)) == [15, 16]
    wrong, _ = lock.count_errors(feedback, ring, 8)
    assert wrong == feedback.size - 1
    with pytest.raises(MeasureError):
        lock.count_errors(feedback[:1], ring, 16)


def test_charges_integrate_a_known_pulse():
    time = numpy.linspace(0, 60e-9, 60001)
    current = numpy.where((time >= 20e-9) & (time < 20.5e-9), 100e-6, 0.0)
    current -= numpy.where((time >= 40e-9) & (time < 40.25e-9), 100e-6, 0.0)
    charge = lock.charges(time, current, [20e-9, 40e-9], PERIOD)
    assert charge == pytest.approx([50e-15, -25e-15], rel=1e-3)
    with pytest.raises(MeasureError):
        lock.charges(time, current, [5e-9], PERIOD)
    with pytest.raises(MeasureError):
        lock.charges(time, current[:-1], [20e-9], PERIOD)


def test_sign_errors_judge_charge_against_offset():
    error = numpy.array([300e-12, -200e-12, 5e-12, 100e-12])
    right = numpy.array([1e-15, -1e-15, -1e-15, 1e-15])
    assert lock.sign_errors(error, right, 0.0, 10e-12) == (0, 3)
    assert lock.sign_errors(error, -right, 0.0, 10e-12) == (3, 3)
    assert lock.sign_errors(error, right, 200e-12, 10e-12) == (1, 4)
    with pytest.raises(MeasureError):
        lock.sign_errors(error, right[:3], 0.0, 10e-12)


def test_power_of_a_known_current():
    time = numpy.linspace(0, 100e-9, 1001)
    current = numpy.where(time < 50e-9, -1e-3, -3e-3)
    assert lock.power(time, current, 1.8, 60e-9, 100e-9) == pytest.approx(-5.4e-3, rel=1e-6)
    assert lock.power(time, current, 1.8, 0, 40e-9) == pytest.approx(-1.8e-3, rel=1e-6)
    with pytest.raises(MeasureError):
        lock.power(time, current, 1.8, 50e-9, 120e-9)


def test_drift_is_the_last_offset_less_the_first():
    assert lock.drift([50e-12, 40e-12, 20e-12, -5e-12]) == pytest.approx(-55e-12)
    assert lock.drift([-5e-12, 20e-12, 40e-12, 50e-12]) == pytest.approx(55e-12)
    with pytest.raises(MeasureError):
        lock.drift([10e-12])
    with pytest.raises(MeasureError):
        lock.drift([10e-12, numpy.nan])


def ring_run(drift_per_s, krel=0.6, pole=None, f0=800e6, divide=16):
    """A ring whose relative frequency follows KREL x a moving vctrl (through POLE) plus DRIFT_PER_S x t,
    and its feedback edges every DIVIDE cycles."""
    time = numpy.linspace(0, 220e-9, 22001)
    vctrl = 0.80 + 0.004 * numpy.sin(2 * numpy.pi * time / 90e-9) + 0.002 * (time > 60e-9)
    lag = lock.lagged(time, vctrl, pole)
    frequency = f0 * (1 + krel * (lag - 0.80) + drift_per_s * time)
    phase = numpy.concatenate([[0.0], numpy.cumsum(numpy.diff(time) * (frequency[1:] + frequency[:-1]) / 2)])
    feedback = numpy.interp(divide * numpy.arange(1, int(phase[-1] / divide)), phase, time)
    return time, vctrl, feedback, frequency


@pytest.mark.parametrize("pole", [None, 60e6])
@pytest.mark.parametrize("rate", [2e3, -2e3])
def test_own_drift_known_answer(pole, rate):
    # a relative drift of RATE a second over the run: the feedback comes early when the ring speeds up
    time, vctrl, feedback, _ = ring_run(rate, pole=pole)
    span = feedback[-1] - feedback[0]
    drift, gain = lock.own_drift(time, vctrl, feedback, 16, pole)
    assert drift == pytest.approx(-rate * span ** 2 / 2, rel=0.03)
    assert gain == pytest.approx(0.6, rel=0.01)


def test_own_drift_is_not_fooled_by_the_gain():
    # twice the ring's gain moves vctrl's share, not the drift
    time, vctrl, feedback, _ = ring_run(0.0, krel=1.2)
    drift, gain = lock.own_drift(time, vctrl, feedback, 16)
    assert abs(drift) < 0.05e-12
    assert gain == pytest.approx(1.2, rel=0.01)


def test_own_drift_refuses_garbled_input():
    time, vctrl, feedback, _ = ring_run(0.0)
    with pytest.raises(MeasureError):
        lock.own_drift(time, vctrl[:-1], feedback, 16)
    with pytest.raises(MeasureError):
        lock.own_drift(time, vctrl, feedback[:4], 16)
    with pytest.raises(MeasureError):
        lock.own_drift(time, vctrl, feedback + 100e-9, 16)
    with pytest.raises(MeasureError):
        lock.own_drift(time, numpy.where(time > 50e-9, numpy.nan, vctrl), feedback, 16)
    with pytest.raises(MeasureError):
        lock.own_drift(time, numpy.full_like(time, 0.8), feedback, 16)