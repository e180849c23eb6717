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
