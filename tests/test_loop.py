import math
import pathlib
import re
import subprocess
import sys
import tomllib

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import loop  # noqa: E402
import loop_filter  # noqa: E402

# bench/ holds a loop.py of its own
assert pathlib.Path(loop.__file__).parent == ROOT / "model", loop.__file__

FREF = 50e6
PERIOD = 1 / FREF


@pytest.fixture(scope="module")
def point():
    return loop.load()


@pytest.fixture(scope="module")
def parts(point):
    return loop_filter.design(point).parts


def second_order(gain, wc, margin_deg):
    """Parts that behave as K (1 + s T2) / (C2 s^2), with crossover wc and the given margin."""
    t2 = math.tan(math.radians(margin_deg)) / wc
    c2 = gain * math.sqrt(1 + (wc * t2) ** 2) / wc ** 2
    return loop.Parts(c2 * 1e-9, c2, c2 * 1e-9, t2 / c2, 1e-6)


# continuous gain and crossover

def test_integrator_crossover():
    wc = 2 * math.pi * 1.7e6
    assert loop.crossover(lambda w: wc / w, 1e3, 1e9) == pytest.approx(wc, rel=1e-9)


def test_second_order_crossover_and_margin():
    wc = 2 * math.pi * 1.5e6
    parts = second_order(3000.0, wc, 60.0)
    bandwidth, margin = loop.continuous_margin(parts, 3000.0)
    assert 2 * math.pi * bandwidth == pytest.approx(wc, rel=1e-5)
    assert margin == pytest.approx(60.0, abs=1e-3)


def test_crossover_needs_a_crossing():
    with pytest.raises(ValueError):
        loop.crossover(lambda w: 0.5 + 0 * w, 1e3, 1e9)


def test_gain_does_not_follow_n(point):
    gains = [loop.loop_gain(point, n=n) for n in point["divider"]["n"]]
    assert gains == pytest.approx([100e-6 * point["oscillator"]["k_rel_per_v"] * 50e6] * len(gains), rel=1e-12)
    assert loop.loop_gain(point, 1.45) == pytest.approx(1.45 * gains[0], rel=1e-12)


# alias sum and delay

def test_one_term_is_the_continuous_gain(parts):
    w = 2 * math.pi * numpy.array([0.3e6, 1.9e6, 7e6])
    single = loop.sampled_gain(w, parts, 3000.0, FREF, 0.0, terms=0)
    assert numpy.allclose(single, loop.continuous_gain(1j * w, parts, 3000.0), rtol=1e-12)


def test_delay_adds_exactly_w_td(parts):
    w = 2 * math.pi * numpy.array([0.5e6, 1.9e6, 4e6])
    plain = loop.sampled_gain(w, parts, 3000.0, FREF, 0.0, terms=0)
    delayed = loop.sampled_gain(w, parts, 3000.0, FREF, 1e-9, terms=0)
    assert numpy.allclose(numpy.abs(delayed), numpy.abs(plain), rtol=1e-12)
    assert numpy.allclose(numpy.angle(plain / delayed), w * 1e-9, atol=1e-12)


def test_alias_sum_of_double_integrator():
    # sum over n of K / (j(w + n wref))^2 = -K T^2 / (4 sin^2(wT/2))
    gain = 3e12
    w = 2 * math.pi * numpy.array([0.5e6, 1.9e6, 10e6])
    total = loop.alias_sum(lambda s: gain / s ** 2, w, FREF, 0.0, terms=20000)
    exact = -gain * PERIOD ** 2 / (4 * numpy.sin(w * PERIOD / 2) ** 2)
    assert numpy.allclose(total, exact, rtol=1e-6)


def test_alias_sum_of_delayed_double_integrator():
    # T sum over k >= 1 of K (kT - Td) z^-k, the modified z-transform of K t
    gain, delay = 3e12, 3e-9
    w = 2 * math.pi * numpy.array([0.5e6, 1.9e6, 10e6])
    z = numpy.exp(1j * w * PERIOD)
    exact = gain * PERIOD * (PERIOD / z / (1 - 1 / z) ** 2 - delay / z / (1 - 1 / z))
    total = loop.alias_sum(lambda s: gain / s ** 2, w, FREF, delay, terms=20000)
    assert numpy.allclose(total, exact, rtol=1e-4)
    assert not numpy.allclose(total, exact * numpy.exp(1j * w * delay), rtol=1e-4)


def test_alias_sum_converges_to_closed_form(parts):
    w = 2 * math.pi * numpy.array([1.0e6, 1.9e6, 3.0e6])
    exact = loop.exact_sampled_gain(w, parts, 3000.0, FREF, 1e-9)
    errors = [numpy.max(numpy.abs(loop.sampled_gain(w, parts, 3000.0, FREF, 1e-9, terms) / exact - 1))
              for terms in (5, loop.ALIAS_TERMS, 200)]
    assert errors[0] > errors[1] > errors[2]
    assert errors[1] < 1e-6


def test_closed_form_with_delay_past_one_period(parts):
    w = 2 * math.pi * numpy.array([1.9e6])
    exact = loop.exact_sampled_gain(w, parts, 3000.0, FREF, PERIOD + 1e-9)
    assert exact[0] == pytest.approx(loop.sampled_gain(w, parts, 3000.0, FREF, PERIOD + 1e-9, 400)[0], rel=1e-6)


# step response

@pytest.mark.parametrize("product", [0.5, 1.5])
def test_first_order_sampled_step(product):
    # G(z) = KT z^-1 / (1 - z^-1) gives e[k] = (1 - KT)^k
    numerator = numpy.array([0.0, product])
    denominator = numpy.array([1.0, -1.0])
    error = loop.filter_response(denominator, loop._add(denominator, numerator), numpy.ones(12))
    assert numpy.allclose(error, (1 - product) ** numpy.arange(12), atol=1e-12)
    assert loop.overshoot(error) == pytest.approx(max(0.0, product - 1), abs=1e-12)


def test_overshoot_takes_the_deepest_undershoot():
    assert loop.overshoot(numpy.array([1.0, -0.1, -0.3, 0.05])) == pytest.approx(0.3)
    assert loop.overshoot(numpy.array([1.0, -0.3, -0.1, 0.05])) == pytest.approx(0.3)
    assert loop.overshoot(numpy.array([1.0, 0.5, 0.1])) == 0.0


def test_designed_step_settles_with_expected_overshoot(parts, point):
    error = loop.step_error(parts, 3000.0, PERIOD, 1e-9, 200)
    assert error[0] == pytest.approx(1.0)
    assert abs(error[-1]) < 1e-3
    assert 0.2 < loop.overshoot(error) < 0.35


def test_sampled_step_against_fine_step(parts):
    # each sampled pulse carries a whole period's charge at the edge, so the sampled
    # error leads the unsampled one by half a period
    sampled = loop.step_error(parts, 3000.0, PERIOD, 1e-9, 200)
    fine = loop.step_error(parts, 3000.0, PERIOD / 20, 1e-9, 201 * 20)
    assert numpy.allclose(sampled[1:], fine[30::20][:199], atol=0.01)
    assert not numpy.allclose(sampled[1:], fine[20::20][:199], atol=0.01)
    assert loop.overshoot(sampled) == pytest.approx(loop.overshoot(fine), abs=0.005)


# sweep

def test_extremes_in_both_orders():
    rows = [{"bandwidth_hz": 1.5e6, "margin_deg": 48.0}, {"bandwidth_hz": 2.5e6, "margin_deg": 51.0}]
    forward = loop.extremes(rows)
    backward = loop.extremes(rows[::-1])
    assert forward == backward
    assert forward["bandwidth_min_mhz"] == pytest.approx(1.5)
    assert forward["bandwidth_max_mhz"] == pytest.approx(2.5)
    assert forward["phase_margin_min_deg"] == pytest.approx(48.0)
    assert forward["phase_margin_max_deg"] == pytest.approx(51.0)
    with pytest.raises(ValueError):
        loop.extremes([])


def test_corner_parts_keep_the_port(point, parts):
    port = point["oscillator"]["port_capacitance_f"]
    moved = loop.corner_parts(parts, port, 1.138, 0.885)
    assert moved.c3 - port == pytest.approx((parts.c3 - port) * 0.885, rel=1e-12)
    assert moved.r2 * moved.c2 == pytest.approx(parts.r2 * parts.c2 * 1.138 * 0.885, rel=1e-12)


def test_sweep_inside_specification_limits():
    done = subprocess.run([sys.executable, str(ROOT / "model" / "loop.py"), "--sweep"],
                          capture_output=True, text=True, check=True)
    figures = {key: float(value) for key, value in re.findall(r"(?m)^(\w+) = ([-+.\deE]+)$", done.stdout)}
    with open(ROOT / "signoff" / "pll.limits.toml", "rb") as handle:
        limits = {spec["name"]: spec for spec in tomllib.load(handle)["spec"]}
    assert figures["bandwidth_min_mhz"] < 1.9 < figures["bandwidth_max_mhz"]
    assert figures["bandwidth_min_mhz"] >= limits["loop_bandwidth"]["min"]
    assert figures["bandwidth_max_mhz"] <= limits["loop_bandwidth"]["max"]
    assert figures["phase_margin_min_deg"] >= limits["phase_margin"]["min"]
    assert figures["phase_margin_max_deg"] <= limits["phase_margin"]["max"]
    assert len(re.findall(r"(?m)^ *1[2-6] ", done.stdout)) == 5 * (3 * 5 * 3 + 2)


# control path pole

def test_pole_is_a_first_order_lag(parts):
    w = 2 * math.pi * numpy.array([1e6, 30e6, 80e6])
    plain = loop.continuous_gain(1j * w, parts, 3000.0)
    lagged = loop.continuous_gain(1j * w, parts, 3000.0, pole_hz=80e6)
    assert numpy.allclose(lagged / plain, 1 / (1 + 1j * w / (2 * math.pi * 80e6)), rtol=1e-12)
    assert abs(lagged[2] / plain[2]) == pytest.approx(1 / math.sqrt(2), rel=1e-9)


@pytest.mark.parametrize("delay", [1e-9, PERIOD + 1e-9])
def test_closed_form_with_pole_against_alias_sum(parts, delay):
    w = 2 * math.pi * numpy.array([0.7e6, 1.9e6, 6e6])
    exact = loop.exact_sampled_gain(w, parts, 3000.0, FREF, delay, pole_hz=30e6)
    summed = loop.sampled_gain(w, parts, 3000.0, FREF, delay, 400, pole_hz=30e6)
    assert numpy.allclose(exact, summed, rtol=1e-5)
    assert not numpy.allclose(exact, loop.exact_sampled_gain(w, parts, 3000.0, FREF, delay), rtol=1e-3)


def test_far_pole_leaves_the_step_alone(parts):
    plain = loop.step_error(parts, 3000.0, PERIOD, 1e-9, 100)
    assert numpy.allclose(loop.step_error(parts, 3000.0, PERIOD, 1e-9, 100, pole_hz=1e13), plain, atol=1e-6)
    lagged = loop.step_error(parts, 3000.0, PERIOD, 1e-9, 100, pole_hz=20e6)
    assert loop.overshoot(lagged) > loop.overshoot(plain) + 0.01


def test_pole_lowers_the_margin_by_its_phase(parts):
    bandwidth, plain = loop.margin(parts, 3100.0, FREF, 1e-9)
    lagged_bandwidth, lagged = loop.margin(parts, 3100.0, FREF, 1e-9, pole_hz=30e6)
    assert plain - lagged == pytest.approx(math.degrees(math.atan(bandwidth / 30e6)), abs=0.3)
    assert lagged_bandwidth == pytest.approx(bandwidth, rel=0.02)


# the loop from fitted parameters

def pair_charge(gain, zero=-30e-12, levels=(0.55, 0.85, 1.15)):
    """pump.charge of a pump that delivers GAIN coulombs a second of offset from ZERO at every level."""
    widths = [1e-12 * width for width in (-300, -150, -75, -60, -45, -30, -15, 0, 15, 60, 150, 300)]
    return {"vctrl_v": list(levels), "width_s": [widths] * len(levels),
            "charge_c": [[gain * (width - zero) for width in widths]] * len(levels)}


def fitted(parts, krel=0.62, current=100e-6, pole=1e13, gain=None):
    """Fitted parameters whose band 8 has Kvco = K_rel x 800 MHz at 0.85 V and 800 MHz there."""
    grid = [0.45, 0.55, 0.70, 0.85, 1.00, 1.15, 1.25]
    rows = [[800e6 * 1.1 ** (band - 8) * (1 + krel * (level - 0.85)) for level in grid] for band in range(16)]
    pump_grid = [0.45 + 0.05 * index for index in range(17)]
    return {
        "corner": {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27.0},
        "reference_hz": FREF,
        "ring": {"vctrl_v": grid, "frequency_hz": rows, "pole_hz": pole, "start_s": 0.1e-9},
        "bias": {"vmid_v": 0.85, "start_s": 0.7e-6, "fast_error": -1e-4, "slow_tau_s": 5.4e-6},
        "pump": {"vctrl_v": pump_grid, "up_a": [current] * 17, "down_a": [current] * 17, "tail_fraction": 0.01,
                 "preset_ohm": 7e3, "leak_a": 1e-12, "charge": pair_charge(current if gain is None else gain)},
        "pfd": {"reset_s": 250e-12, "delay_s": 0.6e-9, "skew_s": -20e-12, "window_s": 1.2e-9},
        "divider": {"latency_s": 0.4e-9},
        "filter": {"c1_f": parts.c1, "c2_f": parts.c2, "c3_f": parts.c3 - 30e-15, "r2_ohm": parts.r2,
                   "r3_ohm": parts.r3, "port_f": 30e-15},
    }


def test_fitted_loop_known_case(parts):
    found = loop.fitted_loop(fitted(parts), 16, 8, 0.85)
    assert found["bandwidth_hz"] == pytest.approx(1.9e6, rel=1e-3)
    assert found["margin_deg"] == pytest.approx(50.0, abs=0.02)
    assert found["k_rel_per_v"] == pytest.approx(0.62, rel=1e-9)
    assert found["delay_s"] == pytest.approx(1e-9)


def test_fitted_loop_sees_pump_gain_and_pole(parts):
    base = loop.fitted_loop(fitted(parts), 16, 8, 0.85)
    doubled = loop.fitted_loop(fitted(parts, current=200e-6), 16, 8, 0.85)
    assert doubled["bandwidth_hz"] > 1.3 * base["bandwidth_hz"]
    lagged = loop.fitted_loop(fitted(parts, pole=30e6), 16, 8, 0.85)
    assert base["margin_deg"] - lagged["margin_deg"] == pytest.approx(math.degrees(math.atan(1.9 / 30)), abs=0.3)
    assert loop.fitted_loop(fitted(parts, pole=30e6), 16, 8, 0.85, pole=False)["margin_deg"] == pytest.approx(base["margin_deg"])


def test_fitted_loop_takes_the_gain_near_lock_not_the_currents(parts):
    base = loop.fitted_loop(fitted(parts), 16, 8, 0.85)
    steeper = loop.fitted_loop(fitted(parts, gain=200e-6), 16, 8, 0.85)
    assert steeper["current_a"] == pytest.approx(200e-6, rel=1e-9)
    assert steeper["bandwidth_hz"] > 1.3 * base["bandwidth_hz"]


def test_lock_gain_known_answer_between_levels():
    charge = pair_charge(100e-6)
    charge["charge_c"] = [charge["charge_c"][0], [2 * value for value in charge["charge_c"][1]], charge["charge_c"][2]]
    pump = {"charge": charge}
    assert loop.lock_gain(pump, 0.85) == pytest.approx(200e-6, rel=1e-9)
    assert loop.lock_gain(pump, 0.70) == pytest.approx(150e-6, rel=1e-9)
    assert loop.lock_gain(pump, 1.00) == pytest.approx(150e-6, rel=1e-9)


def test_lock_gain_uses_the_points_near_the_zero():
    # steeper beyond 50 ps of the zero: only the near points count
    charge = pair_charge(100e-6)
    charge["charge_c"] = [[value * (1 if abs(width + 30e-12) <= 50e-12 else 1.5) for width, value in zip(widths, row)]
                          for widths, row in zip(charge["width_s"], charge["charge_c"])]
    assert loop.lock_gain({"charge": charge}, 0.85) == pytest.approx(100e-6, rel=1e-9)


@pytest.mark.parametrize("damage", ["no_crossing", "falling", "sparse"])
def test_lock_gain_refuses_a_bad_curve(damage):
    charge = pair_charge(100e-6)
    if damage == "no_crossing":
        charge["charge_c"] = [[abs(value) + 1e-18 for value in row] for row in charge["charge_c"]]
    elif damage == "falling":
        charge = pair_charge(-100e-6)
    else:
        charge["width_s"] = [[-300e-12, -150e-12, 0.0, 150e-12, 300e-12]] * 3
        charge["charge_c"] = [[100e-6 * (width + 30e-12) for width in charge["width_s"][0]]] * 3
    with pytest.raises(ValueError):
        loop.lock_gain({"charge": charge}, 0.85)


def test_fitted_slope_is_the_table_curve():
    grid = [0.45, 0.55, 0.70, 0.85, 1.00, 1.15, 1.25]
    row = [700e6 + 500e6 * level - 200e6 * level ** 2 for level in grid]
    frequency, slope = loop.ring_point(grid, row, 0.9)
    assert frequency == pytest.approx(700e6 + 450e6 - 162e6, rel=1e-12)
    assert slope == pytest.approx(500e6 - 360e6, rel=1e-9)


@pytest.mark.parametrize("change", ["missing", "nan", "rows", "grid", "string", "negative_pole", "band", "vctrl"])
def test_fitted_loop_refuses_garbled_parameters(parts, change, tmp_path):
    data = fitted(parts)
    band, vctrl = 8, 0.85
    if change == "missing":
        del data["pfd"]["delay_s"]
    elif change == "nan":
        data["filter"]["r2_ohm"] = float("nan")
    elif change == "rows":
        data["ring"]["frequency_hz"] = data["ring"]["frequency_hz"][:15]
    elif change == "grid":
        data["ring"]["vctrl_v"][3] = 0.5
    elif change == "string":
        data["pump"]["tail_fraction"] = "0.01"
    elif change == "negative_pole":
        data["ring"]["pole_hz"] = -1.0
    elif change == "band":
        band = 16
    else:
        vctrl = 1.3
    with pytest.raises(ValueError):
        loop.fitted_loop(data, 16, band, vctrl)


def test_fitted_loop_reads_its_band_when_others_are_null(parts):
    data = fitted(parts)
    whole = loop.fitted_loop(data, 16, 8, 0.85)
    data["ring"]["frequency_hz"] = [row if band == 8 else None for band, row in enumerate(data["ring"]["frequency_hz"])]
    assert loop.fitted_loop(data, 16, 8, 0.85) == whole
    with pytest.raises(ValueError):
        loop.fitted_loop(data, 16, 9, 0.85)
    data["ring"]["frequency_hz"][8] = None
    with pytest.raises(ValueError):
        loop.check_fitted(data)


def test_fitted_loop_reads_a_file(parts, tmp_path):
    import json
    path = tmp_path / "fit_tt.json"
    path.write_text(json.dumps(fitted(parts)))
    assert loop.fitted_loop(str(path), 16, 8, 0.85)["margin_deg"] == pytest.approx(50.0, abs=0.02)
    path.write_text("{not json")
    with pytest.raises(ValueError):
        loop.fitted_loop(str(path), 16, 8, 0.85)
