import math
import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import loop  # noqa: E402
import noise_budget as budget  # noqa: E402
from noise_budget import BudgetError  # noqa: E402

assert pathlib.Path(loop.__file__).parent == ROOT / "model", loop.__file__

F0 = 800e6
LOW, HIGH = budget.BAND_HZ
CASES = ROOT / "tests" / "cases"


def first_order(freq, corner):
    """Open-loop gain fc / (j f): 1 / (1 + G) is a first-order high-pass at fc."""
    return corner / (1j * freq)


# integration

def test_flat_spectrum_integrates_to_closed_form():
    freq = budget.grid()
    level = -120.0
    expected = math.sqrt(2 * 10 ** (level / 10) * (HIGH - LOW)) / (2 * math.pi * F0)
    found = budget.jitter_s(freq, budget.from_dbc(numpy.full(freq.size, level)), F0)
    assert found == pytest.approx(expected, rel=1e-6)


def test_twice_the_power_shows():
    freq = budget.grid()
    density = 1e-12 * (1e6 / freq) ** 2
    single = budget.jitter_s(freq, density, F0)
    assert budget.jitter_s(freq, 2 * density, F0) == pytest.approx(math.sqrt(2) * single, rel=1e-9)
    assert budget.jitter_s(freq, 2 * density, F0) > 1.4 * single


def test_band_edges_interpolated_on_a_wider_grid():
    freq = numpy.geomspace(1e3, 1e8, 301)
    density = 1e-10 * (1e6 / freq) ** 2
    expected = 1e-10 * 1e12 * (1 / LOW - 1 / HIGH)
    assert budget.integrate(freq, density) == pytest.approx(expected, rel=1e-3)


def test_dbc_round_trip():
    assert budget.dbc(budget.from_dbc(-97.5)) == pytest.approx(-97.5)


# shaping

def test_oscillator_spectrum_through_first_order_high_pass():
    corner = 2e6
    freq = budget.grid()
    a = 1e-4
    sources = {"ring": (budget.OSCILLATOR, a / freq ** 2)}
    found = budget.budget(freq, sources, first_order(freq, corner), F0)
    # a / f^2 x f^2 / (f^2 + fc^2) = a / (f^2 + fc^2)
    power = a / corner * (math.atan(HIGH / corner) - math.atan(LOW / corner))
    assert found["jitter_s"]["ring"] == pytest.approx(math.sqrt(power) / (2 * math.pi * F0), rel=1e-4)


def test_input_spectrum_through_low_pass_and_kinds_not_swapped():
    corner = 2e6
    freq = budget.grid()
    flat = numpy.full(freq.size, 1e-11)
    gain = first_order(freq, corner)
    low_pass = budget.budget(freq, {"reference": (budget.INPUT, flat)}, gain, F0)
    power = 1e-11 * corner * (math.atan(HIGH / corner) - math.atan(LOW / corner))
    assert low_pass["jitter_s"]["reference"] == pytest.approx(math.sqrt(power) / (2 * math.pi * F0), rel=1e-4)
    high_pass = budget.budget(freq, {"reference": (budget.OSCILLATOR, flat)}, gain, F0)
    assert high_pass["jitter_s"]["reference"] > 2 * low_pass["jitter_s"]["reference"]
    shaped = budget.shapes(gain)
    assert shaped[budget.OSCILLATOR][0] < 0.01 and shaped[budget.OSCILLATOR][-1] > 0.99
    assert shaped[budget.INPUT][0] > 0.99 and shaped[budget.INPUT][-1] < 0.01


def test_total_is_the_root_sum_of_squares():
    freq = budget.grid()
    gain = first_order(freq, 1e6)
    found = budget.budget(freq, {"a": (budget.OSCILLATOR, 1e-3 / freq ** 2), "b": (budget.INPUT, numpy.full(freq.size, 1e-12))},
                          gain, F0)
    assert found["total_s"] == pytest.approx(math.hypot(found["jitter_s"]["a"], found["jitter_s"]["b"]))
    assert budget.jitter_s(freq, found["total_density"], F0) == pytest.approx(found["total_s"], rel=1e-9)


def test_sampled_loop_shapes_with_the_fitted_set():
    fitted = loop.check_fitted(CASES / "model_nominal.json")
    parts = loop.fitted_parts(fitted)
    freq = budget.grid()
    gain = budget.open_loop(freq, parts, 100e-6 * 0.63 * F0 / 16, 50e6, 0.9e-9, 80e6)
    shaped = budget.shapes(gain)
    assert shaped[budget.OSCILLATOR][0] < 1e-3
    assert shaped[budget.INPUT][0] == pytest.approx(1, abs=0.01)


# ring from its impulse sensitivity

def test_ring_white_noise_with_constant_sensitivity():
    freq = budget.grid()
    x = numpy.arange(8) / 8
    h = numpy.full(8, 2e-2)
    white = numpy.full(8, 1e-22)
    found = budget.ring_time_density(freq, x, h, x, white, numpy.zeros(8), 8)
    assert found == pytest.approx(8 * 4e-4 * 1e-22 / (2 * math.pi * freq) ** 2, rel=1e-9)


def test_ring_flicker_needs_a_mean_sensitivity():
    freq = budget.grid()
    x = numpy.arange(64) / 64
    odd = 1e-2 * numpy.sin(2 * math.pi * x)
    flicker = numpy.full(64, 1e-18)
    silent = budget.ring_time_density(freq, x, odd, x, numpy.zeros(64), flicker, 1)
    assert numpy.max(silent) < 1e-12 * numpy.max(budget.ring_time_density(freq, x, odd + 1e-2, x, numpy.zeros(64), flicker, 1))
    # white noise is folded by the rms, not the mean
    white = budget.ring_time_density(freq, x, odd, x, numpy.full(64, 1e-22), numpy.zeros(64), 1)
    assert white[0] == pytest.approx(0.5e-4 * 1e-22 / (2 * math.pi * freq[0]) ** 2, rel=1e-3)


def test_white_flicker_split():
    freq = numpy.geomspace(1e3, 1e9, 31)
    white, flicker = budget.white_flicker(freq, 4e-23 + 2e-17 / freq)
    assert white == pytest.approx(4e-23, rel=1e-6)
    assert flicker == pytest.approx(2e-17, rel=1e-6)


def test_resistor_noise_divided_by_the_capacitors_at_low_frequency():
    parts = loop.Parts(3e-12, 56e-12, 0.75e-12, 4e3, 16.5e3)
    found = budget.resistor_voltage(numpy.array([1.0, 2.0, 1e11, 2e11]), parts, 27.0)
    thermal = 4 * budget.BOLTZMANN * 300.15
    total = parts.c1 + parts.c2 + parts.c3
    expected = thermal * (parts.r2 * (parts.c2 / total) ** 2 + parts.r3 * ((parts.c1 + parts.c2) / total) ** 2)
    assert found[0] == pytest.approx(expected, rel=1e-6)
    assert budget.resistor_voltage(numpy.array([1.0, 2.0]), parts, 127.0)[0] == pytest.approx(expected * 400.15 / 300.15, rel=1e-6)
    # far above every pole C3 shorts vctrl
    assert found[-1] < 1e-4 * expected


def test_gating_folds_white_by_the_fraction():
    freq = budget.grid()
    sweep = numpy.geomspace(1e3, 1e12, 201)
    found = budget.gated_current(freq, sweep, numpy.full(sweep.size, 1e-22), 0.01, 50e6)
    assert found == pytest.approx(numpy.full(freq.size, 0.01 * 1e-22), rel=0.01)
    doubled = budget.gated_current(freq, sweep, numpy.full(sweep.size, 1e-22), 0.02, 50e6)
    assert doubled == pytest.approx(2 * found, rel=0.01)


def test_gating_passes_slow_noise_by_the_square():
    freq = budget.grid()
    sweep = numpy.geomspace(1e3, 1e11, 201)
    slow = 1e-18 / (1 + (sweep / 1e5) ** 4)
    found = budget.gated_current(freq, sweep, slow, 0.01, 50e6)
    expected = 1e-4 * 1e-18 / (1 + (freq / 1e5) ** 4)
    assert found[freq < 1e6] == pytest.approx(expected[freq < 1e6], rel=0.01)


def test_gating_refuses_short_sweep_and_bad_fraction():
    freq = budget.grid()
    with pytest.raises(BudgetError):
        budget.gated_current(freq, numpy.geomspace(1e3, 5e7, 21), numpy.ones(21), 0.01, 50e6)
    with pytest.raises(BudgetError):
        budget.gated_current(freq, numpy.geomspace(1e3, 1e10, 21), numpy.ones(21), 0.0, 50e6)
    with pytest.raises(BudgetError):
        budget.gated_current(freq, numpy.geomspace(1e5, 1e10, 21), numpy.ones(21), 0.01, 50e6)


def test_pump_voltage_through_the_filter():
    parts = loop.Parts(3e-12, 56e-12, 0.75e-12, 4e3, 16.5e3)
    freq = budget.grid()
    impedance = numpy.abs(loop.transimpedance(2j * math.pi * freq, parts)) ** 2
    assert budget.pump_voltage(freq, numpy.full(freq.size, 1e-22), parts) == pytest.approx(1e-22 * impedance)


def test_reference_floor_multiplied_to_the_carrier():
    freq = budget.grid()
    found = budget.reference_phase(freq, -150.0, 50e6, F0)
    assert budget.dbc(found[0]) == pytest.approx(-150 + 20 * math.log10(16))


def test_edge_jitter_as_input_phase():
    freq = budget.grid()
    found = budget.edge_phase(freq, 1e-12, 50e6, F0)
    assert found[0] == pytest.approx((2 * math.pi * F0) ** 2 * 2e-24 / 50e6)


# garbled or missing input

@pytest.mark.parametrize("freq, density", [
    (numpy.array([1e3, 1e2, 1e9]), numpy.ones(3)),
    (numpy.geomspace(1e3, 1e9, 5), numpy.array([1, 1, numpy.nan, 1, 1.0])),
    (numpy.geomspace(1e3, 1e9, 5), numpy.ones(4)),
    (numpy.geomspace(1e5, 1e9, 5), numpy.ones(5)),
    (numpy.geomspace(1e3, 1e7, 5), numpy.ones(5)),
    (numpy.geomspace(1e3, 1e9, 5), -numpy.ones(5)),
    (numpy.array([]), numpy.array([])),
])
def test_integrate_refuses_bad_input(freq, density):
    with pytest.raises(BudgetError):
        budget.integrate(freq, density)


def test_budget_refuses_unknown_kind_and_empty():
    freq = budget.grid()
    gain = first_order(freq, 1e6)
    with pytest.raises(BudgetError):
        budget.budget(freq, {"ring": ("sideways", numpy.ones(freq.size))}, gain, F0)
    with pytest.raises(BudgetError):
        budget.budget(freq, {}, gain, F0)
    with pytest.raises(BudgetError):
        budget.budget(freq, {"ring": (budget.OSCILLATOR, numpy.ones(freq.size))}, gain[:-1], F0)


def test_periodic_refuses_repeated_phase_and_nodes():
    with pytest.raises(BudgetError):
        budget.periodic([0.25, 1.25, 0.5], [1, 2, 3])
    freq = budget.grid()
    x = numpy.arange(4) / 4
    with pytest.raises(BudgetError):
        budget.ring_time_density(freq, x, numpy.ones(4), x, numpy.ones(4), numpy.ones(4), 0)


def test_white_flicker_refuses_empty_band():
    with pytest.raises(BudgetError):
        budget.white_flicker(numpy.array([1e10, 2e10, 3e10, 4e10]), numpy.ones(4))


# the bench's measurements

import jitter  # noqa: E402


def kicked_series(steps, kicks, period=1.25e-9, stop=60e-9, drift=0.0):
    """Eight edge series of a ring whose edges move by STEPS[i] after KICKS[i], with a slow phase drift."""
    series = []
    for index in range(8):
        edges = numpy.arange(0.1e-9 + index * period / 8, stop, period)
        moved = edges + drift * ((edges / stop) ** 2)
        for kick, step in zip(kicks, steps):
            moved = moved + numpy.where(edges > kick, step, 0.0)
        series.append(moved)
    return series


def test_kick_steps_recovered_with_drift():
    period = 1.25e-9
    kicks = 8e-9 + numpy.arange(12) * 3 * period + 0.3e-9
    steps = 1e-12 * numpy.array([0.5, -0.5, 0.9, -0.9, -0.2, 0.2, 0.0, 0.0, 0.4, -0.4, -0.7, 0.7])
    found, fitted_period, residual = jitter.kick_steps(kicked_series(steps, kicks, drift=3e-12), kicks)
    assert found == pytest.approx(steps, abs=2e-15)
    assert fitted_period == pytest.approx(period, rel=1e-6)
    assert residual < 1e-15


def test_kick_steps_sign_and_size():
    period = 1.25e-9
    kicks = 8e-9 + numpy.arange(4) * 3 * period
    steps = numpy.array([2e-12, -2e-12, 1e-12, -1e-12])
    found, _, _ = jitter.kick_steps(kicked_series(steps, kicks), kicks)
    assert found[0] > 0 and found[1] < 0
    doubled, _, _ = jitter.kick_steps(kicked_series(2 * steps, kicks), kicks)
    assert doubled == pytest.approx(2 * found, rel=1e-6)


def test_kick_steps_refuse_bad_series():
    period = 1.25e-9
    kicks = 8e-9 + numpy.arange(4) * 3 * period
    series = kicked_series(numpy.zeros(4), kicks)
    with pytest.raises(jitter.BenchError):
        jitter.kick_steps(series, kicks[::-1])
    with pytest.raises(jitter.BenchError):
        jitter.kick_steps([edges[:5] for edges in series], kicks)
    with pytest.raises(jitter.BenchError):
        jitter.kick_steps(kicked_series(numpy.zeros(4), kicks, stop=kicks[-1]), kicks)
    skipped = [numpy.delete(edges, 20) for edges in series]
    with pytest.raises(jitter.BenchError):
        jitter.kick_steps(skipped, kicks)


def test_kick_phases():
    period = 1e-9
    edges = numpy.arange(0, 20e-9, period) + 0.2e-9
    found = jitter.kick_phases(edges, numpy.array([5.45e-9, 7.95e-9]), period)
    assert found == pytest.approx([0.25, 0.75])
    with pytest.raises(jitter.BenchError):
        jitter.kick_phases(edges, numpy.array([0.1e-9]), period)


def test_resample_log_log():
    freq = numpy.geomspace(1e3, 1e9, 61)
    found = jitter.resample(freq, 1e-20 / freq, numpy.array([1e4, 3.3e5, 2.5e7]))
    assert found == pytest.approx(1e-20 / numpy.array([1e4, 3.3e5, 2.5e7]), rel=1e-9)
    with pytest.raises(jitter.BenchError):
        jitter.resample(freq, 1e-20 / freq, numpy.array([1e2]))
    with pytest.raises(jitter.BenchError):
        jitter.resample(freq[::-1], 1e-20 / freq, numpy.array([1e4]))
    with pytest.raises(jitter.BenchError):
        jitter.resample(freq, numpy.where(freq > 1e6, numpy.nan, 1.0), numpy.array([1e4]))


def test_noise_table_squares_the_root_density(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("".join(f"{f:.6e} {3e-12:.6e}\n" for f in (1e3, 1e4, 1e5, 1e6)))
    freq, density = jitter.noise_table(path)
    assert density == pytest.approx(numpy.full(4, 9e-24))
    (tmp_path / "short.txt").write_text("1e3 1e-12\n")
    with pytest.raises(jitter.BenchError):
        jitter.noise_table(tmp_path / "short.txt")
    with pytest.raises(OSError):
        jitter.noise_table(tmp_path / "missing.txt")
    (tmp_path / "garbled.txt").write_text("1e3 x\n1e4 y\n")
    with pytest.raises(ValueError):
        jitter.noise_table(tmp_path / "garbled.txt")


def test_band_choice_nearest_of_the_two_in_both_orders():
    rising = {band: 600e6 + 20e6 * band for band in range(16)}
    # 800 MHz lies between band 10 (800) and 11 exactly at 10
    assert jitter.choose_band(rising, 800e6) == 10
    assert jitter.choose_band(rising, 809e6) == 10
    assert jitter.choose_band(rising, 811e6) == 11
    assert jitter.choose_band(rising, 100e6) == 0
    assert jitter.choose_band(rising, 2e9) == 15
    some = {band: rising[band] for band in (0, 5, 6, 7, 8, 9, 10, 15)}
    assert jitter.choose_band(some, 731e6) == 7
    assert jitter.choose_band(some, 729e6) == 6


def test_band_choice_refuses_gaps_and_falling_rows():
    with pytest.raises(jitter.BenchError):
        jitter.choose_band({5: 700e6, 10: 900e6}, 800e6)
    with pytest.raises(jitter.BenchError):
        jitter.choose_band({5: 700e6, 6: 690e6}, 695e6)
    with pytest.raises(jitter.BenchError):
        jitter.choose_band({}, 800e6)


def test_bracket_runs_the_bands_between():
    coarse = {0: 400e6, 5: 600e6, 10: 780e6, 15: 1100e6}
    assert jitter.bracket(coarse, 800e6) == [11, 12, 13, 14]
    assert jitter.bracket(coarse, 500e6) == [1, 2, 3, 4]
    assert jitter.bracket(coarse, 300e6) == [1, 2, 3, 4]
    assert jitter.bracket(coarse, 2e9) == []


def test_fine_periods_between_measured_bands():
    coarse = {5: 500e6, 10: 1000e6}
    found = jitter.fine_periods(coarse, [6, 9], margin=1.0)
    assert found[6] == pytest.approx(2e-9 * 0.5 ** 0.2)
    assert found[9] == pytest.approx(2e-9 * 0.5 ** 0.8)
    assert jitter.fine_periods(coarse, [6], margin=1.15)[6] == pytest.approx(1.15 * found[6])
    with pytest.raises(jitter.BenchError):
        jitter.fine_periods(coarse, [11])


def detector_wave(offsets, delay=300e-12, reset=150e-12, supply=1.8, step=5e-12):
    """Reference and up of an ideal detector: up from ref + DELAY until the later edge + DELAY + RESET."""
    start, period = jitter.fit.PFD_START, jitter.fit.PERIOD
    time = numpy.arange(0, start + len(offsets) * period, step)
    ref = numpy.zeros_like(time)
    up = numpy.zeros_like(time)
    for cycle, offset in enumerate(offsets):
        edge = start + cycle * period
        ref[(time >= edge) & (time < edge + period / 2)] = supply
        up[(time >= edge + delay) & (time < edge + offset + delay + reset)] = supply
    return {"time": time, "ref": ref, "up": up}


def test_detector_reading_from_up_pulses():
    offsets = (0.2e-9, 0.2e-9, 0.2e-9, 0.3e-9, 0.4e-9)
    found = jitter.detector_reading(detector_wave(offsets), offsets, 1.8)
    assert found["reset_s"] == pytest.approx(150e-12, abs=6e-12)
    assert found["delay_s"] == pytest.approx(300e-12, abs=6e-12)
    longer = jitter.detector_reading(detector_wave(offsets, reset=300e-12), offsets, 1.8)
    assert longer["reset_s"] == pytest.approx(2 * found["reset_s"], rel=0.05)


def test_detector_reading_refuses_missing_pulses():
    offsets = (0.2e-9, 0.2e-9, 0.2e-9, 0.3e-9, 0.4e-9)
    wave = detector_wave(offsets)
    wave["up"] = numpy.zeros_like(wave["up"])
    with pytest.raises(jitter.BenchError):
        jitter.detector_reading(wave, offsets, 1.8)
