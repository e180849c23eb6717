import math

import numpy
import pytest

import measure
import pump
from measure import MeasureError


# zero-charge offset

@pytest.mark.parametrize("slope", [0.1e-15 / 1e-12, -0.1e-15 / 1e-12])
def test_zero_offset_of_a_line_either_sign(slope):
    offsets = numpy.array([-60e-12, -20e-12, 20e-12, 60e-12])
    charges = slope * (offsets - (-12e-12))
    assert measure.zero_crossing(offsets, charges) == pytest.approx(-12e-12, abs=1e-15)


def test_zero_offset_in_any_order():
    offsets = numpy.array([20e-12, -60e-12, 60e-12, -20e-12])
    charges = 0.1e-3 * (offsets - 7e-12)
    assert measure.zero_crossing(offsets, charges) == pytest.approx(7e-12, abs=1e-15)
    assert measure.zero_crossing(offsets[::-1], charges[::-1]) == pytest.approx(7e-12, abs=1e-15)


def test_zero_offset_takes_the_secant_pair():
    # coarse cycles, then one near the first answer: the nearest pair across zero is used
    offsets = [-60e-12, -20e-12, 20e-12, -4.1e-12]
    charges = [-6.8e-15, -2.1e-15, 3.6e-15, -0.05e-15]
    expected = -4.1e-12 + 0.05 * (24.1e-12) / 3.65
    assert measure.zero_crossing(offsets, charges) == pytest.approx(expected, abs=1e-16)


def test_zero_offset_without_a_sign_change_is_none():
    assert measure.zero_crossing([-60e-12, -20e-12, 20e-12], [1e-15, 2e-15, 3e-15]) is None


@pytest.mark.parametrize("offsets, charges", [
    ([-20e-12, 20e-12], [-1e-15, numpy.nan]),
    ([-20e-12, 20e-12, 60e-12], [-1e-15, 1e-15]),
    ([-20e-12, -20e-12], [-1e-15, 1e-15]),
    ([1e-12], [1e-15]),
])
def test_zero_offset_refuses_garbled_cycles(offsets, charges):
    with pytest.raises(MeasureError):
        measure.zero_crossing(offsets, charges)


def test_line_zero_and_a_falling_line():
    offsets = numpy.array([-60e-12, -20e-12, 20e-12])
    assert pump.line_zero(offsets, 0.1e-3 * (offsets + 90e-12)) == pytest.approx(-90e-12, abs=1e-15)
    with pytest.raises(MeasureError):
        pump.line_zero(offsets, -0.1e-3 * (offsets + 90e-12))


# worst of the window

def test_largest_magnitude_either_order_and_sign():
    assert pump.largest_magnitude([3e-12, -9e-12, 5e-12]) == -9e-12
    assert pump.largest_magnitude([5e-12, -9e-12, 3e-12][::-1]) == -9e-12
    assert pump.largest_magnitude([-2e-12, 8e-12]) == 8e-12
    assert pump.largest_magnitude([8e-12, -2e-12]) == 8e-12


@pytest.mark.parametrize("values", [[], [1.0, numpy.nan], [[1.0, 2.0]]])
def test_largest_magnitude_refuses_garbled_values(values):
    with pytest.raises(MeasureError):
        pump.largest_magnitude(values)


# ripple and spur

def ripple_wave(amplitude, drift=0.0, harmonic=0.0, cycles=3):
    # uneven steps, as a transient writes them
    rng = numpy.random.default_rng(7)
    time = numpy.cumsum(rng.uniform(5e-12, 40e-12, int(cycles * pump.PERIOD / 20e-12)))
    time = time[time <= cycles * pump.PERIOD]
    angle = 2 * numpy.pi * time / pump.PERIOD
    value = 0.85 + amplitude * numpy.sin(angle + 0.3) + harmonic * numpy.cos(2 * angle) + drift * time
    return time, value


def test_ripple_amplitude_of_a_known_sine():
    time, value = ripple_wave(5e-6)
    assert pump.ripple_amplitude(time, value, pump.PERIOD) == pytest.approx(5e-6, rel=2e-3)


def test_ripple_amplitude_ignores_drift_and_harmonics():
    # a drift of 1 mV a microsecond, 20 uV over a cycle, would add 6 uV without the chord
    time, value = ripple_wave(5e-6, drift=1e3, harmonic=20e-6)
    assert pump.ripple_amplitude(time, value, pump.PERIOD) == pytest.approx(5e-6, rel=5e-3)


def test_ripple_amplitude_over_several_periods():
    time, value = ripple_wave(5e-6, drift=1e3, harmonic=20e-6, cycles=6)
    assert pump.ripple_amplitude(time, value, pump.PERIOD, periods=4) == pytest.approx(5e-6, rel=5e-3)
    with pytest.raises(MeasureError):
        pump.ripple_amplitude(time, value, pump.PERIOD, periods=6)
    with pytest.raises(MeasureError):
        pump.ripple_amplitude(time, value, pump.PERIOD, periods=0)


def test_ripple_amplitude_refuses_a_short_or_garbled_wave():
    time, value = ripple_wave(5e-6)
    with pytest.raises(MeasureError):
        pump.ripple_amplitude(time, value, 2.5 * pump.PERIOD)
    value[10] = numpy.nan
    with pytest.raises(MeasureError):
        pump.ripple_amplitude(time, value, pump.PERIOD)
    with pytest.raises(MeasureError):
        pump.ripple_amplitude(time[:-1], value, pump.PERIOD)


def test_spur_of_a_known_ripple():
    # 1 GHz/V and 100 uV at 50 MHz: modulation index 2e-3, sideband 1e-3, -60 dBc
    time, value = ripple_wave(100e-6)
    amplitude = pump.ripple_amplitude(time, value, pump.PERIOD)
    assert pump.spur_dbc(1e9, amplitude) == pytest.approx(-60.0, abs=0.02)
    assert pump.spur_dbc(500e6, 4e-6) == pytest.approx(20 * math.log10(2e-5), abs=1e-9)


@pytest.mark.parametrize("gain, amplitude", [(0.0, 1e-6), (1e9, -1e-6), (math.nan, 1e-6), (1e9, None)])
def test_spur_refuses_a_bad_input(gain, amplitude):
    with pytest.raises(MeasureError):
        pump.spur_dbc(gain, amplitude)


# lock point on the tuning curve

def test_tuning_of_a_known_curve():
    def curve(level):
        return 600e6 + 500e6 * (level - 0.85) + 200e6 * (level - 0.85) ** 2

    points = [(level, curve(level)) for level in (1.0, 0.7, 0.85)]
    level, gain = pump.tuning(points, 650e6)
    assert curve(level) == pytest.approx(650e6, rel=1e-9)
    assert gain == pytest.approx(500e6 + 400e6 * (level - 0.85), rel=1e-9)


def test_tuning_refuses_a_falling_curve():
    with pytest.raises(MeasureError):
        pump.tuning([(0.7, 700e6), (0.85, 650e6), (1.0, 600e6)], 650e6)
    with pytest.raises(MeasureError):
        pump.tuning([(0.7, 600e6), (0.85, 650e6)], 620e6)


# mismatch samples

@pytest.mark.parametrize("line, expected", [(".param MC_MM_SWITCH=1", True), (".param MC_MM_SWITCH=0", False)])
def test_mismatch_sample_from_the_models(tmp_path, monkeypatch, line, expected):
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n{line}\n.temp 27\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    assert pump.mismatch_sample() is expected
