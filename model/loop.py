#!/usr/bin/env python3
"""Open-loop gain, bandwidth, phase margin and step response of the charge-pump loop.

The phase-frequency detector samples once per reference period and the pump delivers
short pulses, so the loop gain is the impulse-invariant alias sum of the continuous gain
L(s) = Icp Kvco Z(s) / (N s), with the loop delay applied to every alias term.
"""
import argparse
import json
import math
import pathlib
import tomllib
from dataclasses import dataclass
from typing import NamedTuple

import numpy

HERE = pathlib.Path(__file__).resolve().parent
DESIGN_POINT = HERE / "design_point.toml"

# alias terms each side of n = 0; the tail beyond 50 is below 1e-4 deg (see --convergence)
ALIAS_TERMS = 50

# step response: 200 reference cycles, and 20 steps a cycle for the unsampled loop
STEP_CYCLES = 200
FINE_STEPS = 20

# fitted parameters of one corner, as model/fit.py writes them
FITTED = {
    "corner": ("name", "process", "vdd", "temp"),
    "ring": ("vctrl_v", "frequency_hz", "pole_hz", "start_s"),
    "bias": ("vmid_v", "start_s", "fast_error", "slow_tau_s"),
    "pump": ("vctrl_v", "up_a", "down_a", "tail_fraction", "preset_ohm", "leak_a", "charge"),
    "pfd": ("reset_s", "delay_s", "skew_s", "window_s"),
    "divider": ("latency_s",),
    "filter": ("c1_f", "c2_f", "c3_f", "r2_ohm", "r3_ohm", "port_f"),
}
BANDS = 16


class Parts(NamedTuple):
    c1: float
    c2: float
    c3: float
    r2: float
    r3: float


def load(path=DESIGN_POINT):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def loop_gain(point, scale=1.0, n=None, k_rel=None, current=None):
    """Icp Kvco / N in A/(V s); Kvco = K_rel f and f = N fref at lock, so N cancels."""
    fref = point["reference"]["frequency_hz"]
    n = n or point["divider"]["n"][0]
    k_rel = point["oscillator"]["k_rel_per_v"] if k_rel is None else k_rel
    current = point["pump"]["current_a"] if current is None else current
    kvco = k_rel * n * fref
    return scale * current * kvco / n


def transimpedance(s, parts):
    """vctrl over pump current, from the network itself."""
    s = numpy.asarray(s, dtype=complex)
    branch2 = parts.r2 + 1 / (s * parts.c2)
    branch3 = parts.r3 + 1 / (s * parts.c3)
    z_in = 1 / (s * parts.c1 + 1 / branch2 + 1 / branch3)
    return z_in / (1 + s * parts.r3 * parts.c3)


def coefficients(parts):
    """A0, A1, A2 and the time constants T1 >= T3 and T2 of the filter."""
    a0 = parts.c1 + parts.c2 + parts.c3
    a1 = parts.c2 * parts.r2 * (parts.c1 + parts.c3) + parts.c3 * parts.r3 * (parts.c1 + parts.c2)
    a2 = parts.c1 * parts.c2 * parts.c3 * parts.r2 * parts.r3
    total, product = a1 / a0, a2 / a0
    root = math.sqrt(total * total - 4 * product)
    return {"a0": a0, "a1": a1, "a2": a2, "t1": (total + root) / 2, "t3": (total - root) / 2,
            "t2": parts.r2 * parts.c2}


def control_lag(s, pole_hz):
    """First-order lag of the control path from vctrl to frequency; none for POLE_HZ None."""
    s = numpy.asarray(s, dtype=complex)
    if pole_hz is None:
        return numpy.ones_like(s)
    return 1 / (1 + s / (2 * math.pi * pole_hz))


def continuous_gain(s, parts, gain, pole_hz=None):
    s = numpy.asarray(s, dtype=complex)
    return gain * transimpedance(s, parts) * control_lag(s, pole_hz) / s


def alias_sum(function, w, fref, delay, terms=ALIAS_TERMS):
    """Sum of F(j(w + n wref)) exp(-j (w + n wref) Td) over n = -terms..terms."""
    w = numpy.atleast_1d(numpy.asarray(w, dtype=float))
    shifts = 2 * math.pi * fref * numpy.arange(-terms, terms + 1)
    frequencies = w[:, None] + shifts[None, :]
    values = function(1j * frequencies) * numpy.exp(-1j * frequencies * delay)
    return values.sum(axis=1)


def sampled_gain(w, parts, gain, fref, delay, terms=ALIAS_TERMS, pole_hz=None):
    return alias_sum(lambda s: continuous_gain(s, parts, gain, pole_hz), w, fref, delay, terms)


def _poly(*factors):
    result = numpy.array([1.0])
    for factor in factors:
        result = numpy.convolve(result, factor)
    return result


def _add(*polys):
    size = max(len(poly) for poly in polys)
    total = numpy.zeros(size, dtype=complex if any(numpy.iscomplexobj(p) for p in polys) else float)
    for poly in polys:
        total[:len(poly)] += poly
    return total


def impulse_terms(parts, pole_hz=None):
    """h(t) / scale = t + offset + sum of residue x exp(-t / T) for t > 0, with scale = gain / A0.

    The poles are T1 and T3 of the filter and, when given, the control path's lag."""
    shape = coefficients(parts)
    lags = [shape["t1"], shape["t3"]]
    if pole_hz is not None:
        lag = 1 / (2 * math.pi * pole_hz)
        # a lag equal to a filter time constant would make a double pole
        while min(abs(lag / other - 1) for other in lags) < 1e-6:
            lag *= 1 + 1e-5
        lags.append(lag)
    t2 = shape["t2"]
    offset = t2 - sum(lags)
    residues = []
    for index, lag in enumerate(lags):
        pole = -1 / lag
        others = numpy.prod([1 + pole * other for position, other in enumerate(lags) if position != index])
        residues.append((1 + pole * t2) / (pole * pole * lag * others))
    return shape["a0"], offset, lags, residues


def discrete_loop(parts, gain, period, delay, pole_hz=None):
    """G(z) = T sum over k of h(kT - Td) z^-k as numerator and denominator in powers of z^-1.

    h is the continuous impulse response of L(s), so G(exp(jwT)) is the alias sum taken to
    infinitely many terms. It serves as the exact reference and for the step response.
    """
    a0, offset, lags, residues = impulse_terms(parts, pole_hz)
    scale = gain / a0
    whole = int(math.floor(delay / period + 1e-12))
    rest = delay - whole * period

    shift = numpy.array([0.0, 1.0])
    integrator = numpy.array([1.0, -1.0])
    decays = [math.exp(-period / lag) for lag in lags]
    poles = [numpy.array([1.0, -decay]) for decay in decays]
    ramp = period * _poly(shift, *poles)
    step = (offset - rest) * _poly(shift, integrator, *poles)
    # residue exp(rest / lag) decay, written so that a short lag cannot overflow
    tails = [residue * math.exp((rest - period) / lag)
             * _poly(shift, integrator, integrator, *[pole for other, pole in enumerate(poles) if other != index])
             for index, (lag, residue) in enumerate(zip(lags, residues))]
    numerator = scale * period * _add(ramp, step, *tails)
    numerator = numpy.concatenate([numpy.zeros(whole), numerator])
    denominator = _poly(integrator, integrator, *poles)
    return numerator, denominator


def evaluate(poly, w, period):
    """A polynomial in z^-1 at z = exp(jwT)."""
    inverse = numpy.exp(-1j * numpy.atleast_1d(w) * period)
    return numpy.polyval(poly[::-1], inverse)


def exact_sampled_gain(w, parts, gain, fref, delay, pole_hz=None):
    numerator, denominator = discrete_loop(parts, gain, 1 / fref, delay, pole_hz)
    return evaluate(numerator, w, 1 / fref) / evaluate(denominator, w, 1 / fref)


def crossover(magnitude, low, high, steps=400):
    """First frequency in [low, high] where the magnitude falls through 1."""
    grid = numpy.geomspace(low, high, steps)
    above = magnitude(grid) >= 1
    if not above[0] or above[-1]:
        raise ValueError("no unity-gain crossing in the search range")
    index = int(numpy.argmin(above))
    lower, upper = grid[index - 1], grid[index]
    for _ in range(80):
        middle = math.sqrt(lower * upper)
        if magnitude(numpy.array([middle]))[0] >= 1:
            lower = middle
        else:
            upper = middle
    return math.sqrt(lower * upper)


def margin(parts, gain, fref, delay, terms=ALIAS_TERMS, pole_hz=None):
    """Unity-gain frequency (Hz) and phase margin (deg) of the sampled loop with delay."""
    def open_loop(w):
        return sampled_gain(w, parts, gain, fref, delay, terms, pole_hz)

    wref = 2 * math.pi * fref
    wc = crossover(lambda w: numpy.abs(open_loop(w)), 1e-4 * wref, 0.499 * wref)
    phase = math.degrees(numpy.angle(-open_loop(wc)[0]))
    return wc / (2 * math.pi), phase


def continuous_margin(parts, gain, delay=0.0, pole_hz=None):
    def open_loop(w):
        w = numpy.atleast_1d(w)
        return continuous_gain(1j * w, parts, gain, pole_hz) * numpy.exp(-1j * w * delay)

    wc = crossover(lambda w: numpy.abs(open_loop(w)), 1e3, 1e10)
    return wc / (2 * math.pi), math.degrees(numpy.angle(-open_loop(wc)[0]))


def filter_response(numerator, denominator, signal):
    """Direct-form difference equation, numerator and denominator in powers of z^-1."""
    b = [float(value) / denominator[0] for value in numerator]
    a = [float(value) / denominator[0] for value in denominator[1:]]
    inputs = [0.0] * len(b)
    outputs = [0.0] * len(a)
    result = []
    for value in signal:
        inputs = [float(value)] + inputs[:-1]
        output = sum(x * y for x, y in zip(b, inputs)) - sum(x * y for x, y in zip(a, outputs))
        outputs = [output] + outputs[:-1]
        result.append(output)
    return numpy.array(result)


def step_error(parts, gain, period, delay, samples, pole_hz=None):
    """Phase error at each sampling instant after a unit step of reference phase."""
    numerator, denominator = discrete_loop(parts, gain, period, delay, pole_hz)
    closed = _add(denominator, numerator)
    return filter_response(denominator, closed, numpy.ones(samples))


def overshoot(error):
    """Peak excursion of the output phase past the step, as a fraction of the step."""
    return max(0.0, -float(numpy.min(error)))


def extremes(rows):
    """Lowest and highest bandwidth and margin over sweep rows."""
    if not rows:
        raise ValueError("empty sweep")
    bandwidths = [row["bandwidth_hz"] for row in rows]
    margins = [row["margin_deg"] for row in rows]
    return {"bandwidth_min_mhz": min(bandwidths) / 1e6, "bandwidth_max_mhz": max(bandwidths) / 1e6,
            "phase_margin_min_deg": min(margins), "phase_margin_max_deg": max(margins)}


def corner_parts(parts, port, resistance=1.0, capacitance=1.0):
    """Parts with the drawn MIM capacitors and both resistors moved; the port capacitance stays."""
    return Parts(parts.c1 * capacitance, parts.c2 * capacitance, (parts.c3 - port) * capacitance + port,
                 parts.r2 * resistance, parts.r3 * resistance)


# filter sizing from phase margin, gamma and T31

def solve_t1(phase_margin_deg, gamma, t31, wc):
    """T1 from phi = atan(gamma / (wc T1 (1 + T31))) - atan(wc T1) - atan(wc T1 T31)."""
    phi = math.radians(phase_margin_deg)
    if not 0 < phi < math.pi / 2:
        raise ValueError("phase margin must lie between 0 and 90 deg")

    def excess(x):
        return math.atan(gamma / (x * (1 + t31))) - math.atan(x) - math.atan(x * t31) - phi

    low, high = 1e-9, 1e3
    for _ in range(200):
        middle = math.sqrt(low * high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high) / wc


@dataclass
class Sizing:
    phase_margin_deg: float
    gamma: float
    wc: float
    t1: float
    t2: float
    t3: float
    a0: float
    a1: float
    a2: float
    c1: float
    c2: float
    c3: float
    r2: float
    r3: float

    @property
    def parts(self):
        return Parts(self.c1, self.c2, self.c3, self.r2, self.r3)


def size(point, phase_margin_deg, gamma, wc, gain=None):
    """Exact third-order sizing for crossover wc (rad/s) of the continuous loop."""
    t31 = point["loop"]["t31"]
    gain = loop_gain(point) if gain is None else gain
    t1 = solve_t1(phase_margin_deg, gamma, t31, wc)
    t3 = t31 * t1
    t2 = gamma / (wc * wc * (t1 + t3))

    a0 = gain / (wc * wc) * math.sqrt((1 + (wc * t2) ** 2) / ((1 + (wc * t1) ** 2) * (1 + (wc * t3) ** 2)))
    a1 = a0 * (t1 + t3)
    a2 = a0 * t1 * t3

    c1 = a2 / (t2 * t2) * (1 + math.sqrt(1 + t2 / a2 * (t2 * a0 - a1)))
    c3 = (-t2 * t2 * c1 * c1 + t2 * a1 * c1 - a2 * a0) / (t2 * t2 * c1 - a2)
    c2 = a0 - c1 - c3
    r2 = t2 / c2
    r3 = a2 / (c1 * c3 * t2)
    if min(c1, c2, c3, r2, r3) <= 0:
        raise ValueError("no passive filter for this phase margin, gamma and T31")
    return Sizing(phase_margin_deg, gamma, wc, t1, t2, t3, a0, a1, a2, c1, c2, c3, r2, r3)


def sampled_figures(point, sizing, scale=1.0):
    """Bandwidth and margin of the sized filter; the sizing leaves the control path's lag out."""
    fref = point["reference"]["frequency_hz"]
    return margin(sizing.parts, loop_gain(point, scale), fref, point["loop"]["delay_s"])


def _residuals(point, unknowns):
    phase, gamma, log_wc = unknowns
    sizing = size(point, phase, gamma, math.exp(log_wc))
    bandwidth, phase_margin = sampled_figures(point, sizing)
    step = 0.02
    upper = sampled_figures(point, sizing, math.exp(step))[1]
    lower = sampled_figures(point, sizing, math.exp(-step))[1]
    slope = (upper - lower) / (2 * step)
    return numpy.array([phase_margin - point["loop"]["phase_margin_deg"], slope,
                        math.log(bandwidth / point["loop"]["bandwidth_hz"])])


def choose(point, iterations=30):
    """Continuous margin, gamma and design crossover for the sampled targets (Newton)."""
    unknowns = numpy.array([point["loop"]["phase_margin_deg"] + 1.0, 1.0,
                            math.log(2 * math.pi * point["loop"]["bandwidth_hz"])])
    scales = numpy.array([1e-3, 1e-4, 1e-5])
    for _ in range(iterations):
        residuals = _residuals(point, unknowns)
        if numpy.max(numpy.abs(residuals) / numpy.array([1e-6, 1e-5, 1e-9])) < 1:
            return unknowns
        jacobian = numpy.empty((3, 3))
        for column in range(3):
            moved = unknowns.copy()
            moved[column] += scales[column]
            jacobian[:, column] = (_residuals(point, moved) - residuals) / scales[column]
        unknowns = unknowns - numpy.linalg.solve(jacobian, residuals)
    raise RuntimeError("sizing did not converge")


def sized(point):
    """The filter sized for the design point's sampled margin and bandwidth."""
    phase, gamma, log_wc = choose(point)
    return size(point, phase, gamma, math.exp(log_wc))


def resistor_factor(point, temp):
    """res_high_po body against its value at 27 C."""
    passives = point["passives"]

    def body(value):
        delta = value - passives["res_tnom"]
        return 1 + passives["res_tc1"] * delta + passives["res_tc2"] * delta * delta

    return body(temp) / body(27.0)


# sweeps of the design point

def sweep(point, parts):
    fref = point["reference"]["frequency_hz"]
    delay = point["loop"]["delay_s"]
    port = point["oscillator"]["port_capacitance_f"]
    k_rel = point["oscillator"]["k_rel_per_v"]
    spread = point["oscillator"]["k_rel_spread"]
    pole = point["oscillator"]["pole_hz"]
    current = point["pump"]["current_a"]
    passives = point["passives"]
    hot, cold = resistor_factor(point, 105), resistor_factor(point, -40)
    resistances = [("nom", 1.0), ("high", 1 + passives["res_high"]), ("low", 1 + passives["res_low"]),
                   ("high 105C", (1 + passives["res_high"]) * hot), ("low -40C", (1 + passives["res_low"]) * cold)]
    capacitances = [("nom", 1.0), ("high", 1 + passives["mim"]), ("low", 1 - passives["mim"])]
    positions = [(f"{1 - spread:g}x", 1 - spread), ("1x", 1.0), (f"{1 + spread:g}x", 1 + spread)]

    rows = []
    for n in point["divider"]["n"]:
        for position, k_scale in positions:
            for res_name, res_scale in resistances:
                for cap_name, cap_scale in capacitances:
                    moved = corner_parts(parts, port, res_scale, cap_scale)
                    gain = loop_gain(point, n=n, k_rel=k_rel * k_scale, current=current / res_scale)
                    bandwidth, phase = margin(moved, gain, fref, delay, pole_hz=pole)
                    rows.append({"n": n, "case": f"k_rel {position}, res {res_name}, mim {cap_name}",
                                 "scale": gain / loop_gain(point), "bandwidth_hz": bandwidth, "margin_deg": phase})
        for name in ("gain_low", "gain_high"):
            scale = point["budget"][name]
            bandwidth, phase = margin(parts, loop_gain(point, scale, n=n), fref, delay, pole_hz=pole)
            rows.append({"n": n, "case": f"budget {scale:g} x gain", "scale": scale,
                         "bandwidth_hz": bandwidth, "margin_deg": phase})
    return rows


def step_cases(point, parts, gamma):
    """Sampled step overshoot against a continuous loop of the same margin and bandwidth."""
    fref = point["reference"]["frequency_hz"]
    delay = point["loop"]["delay_s"]
    port = point["oscillator"]["port_capacitance_f"]
    k_rel = point["oscillator"]["k_rel_per_v"]
    spread = point["oscillator"]["k_rel_spread"]
    pole = point["oscillator"]["pole_hz"]
    current = point["pump"]["current_a"]
    passives = point["passives"]
    high = 1 + passives["res_high"]
    low = 1 + passives["res_low"]
    cases = [("nominal", 1.0, 1.0, 1.0, 1.0),
             (f"ff passives, k_rel {1 - spread:g}x", low, 1 - passives["mim"], 1 - spread, 1.0),
             (f"ff passives, k_rel {1 + spread:g}x", low, 1 - passives["mim"], 1 + spread, 1.0),
             (f"ss passives, k_rel {1 - spread:g}x", high, 1 + passives["mim"], 1 - spread, 1.0),
             (f"ss passives, k_rel {1 + spread:g}x", high, 1 + passives["mim"], 1 + spread, 1.0),
             (f"budget {point['budget']['gain_low']:g} x gain", 1.0, 1.0, 1.0, point["budget"]["gain_low"]),
             (f"budget {point['budget']['gain_high']:g} x gain", 1.0, 1.0, 1.0, point["budget"]["gain_high"])]
    rows = []
    for n in (point["divider"]["n"][0], point["divider"]["n"][-1]):
        for name, res_scale, cap_scale, k_scale, scale in cases:
            moved = corner_parts(parts, port, res_scale, cap_scale)
            gain = loop_gain(point, scale, n=n, k_rel=k_rel * k_scale, current=current / res_scale)
            bandwidth, phase = margin(moved, gain, fref, delay, pole_hz=pole)
            sampled = overshoot(step_error(moved, gain, 1 / fref, delay, STEP_CYCLES, pole))
            fine = 1 / (fref * FINE_STEPS)
            continuous = overshoot(step_error(moved, gain, fine, delay, STEP_CYCLES * FINE_STEPS, pole))
            equivalent = size(point, phase, gamma, 2 * math.pi * bandwidth)
            predicted = overshoot(step_error(equivalent.parts, loop_gain(point), fine, 0.0, STEP_CYCLES * FINE_STEPS))
            rows.append({"n": n, "case": name, "bandwidth_hz": bandwidth, "margin_deg": phase,
                         "sampled": sampled, "continuous": continuous, "predicted": predicted})
    return rows


def convergence(point, parts):
    fref = point["reference"]["frequency_hz"]
    delay = point["loop"]["delay_s"]
    gain = loop_gain(point)
    wc = 2 * math.pi * margin(parts, gain, fref, delay)[0]
    exact = exact_sampled_gain(wc, parts, gain, fref, delay)[0]
    rows = []
    for terms in (0, 1, 2, 5, 10, 20, 50, 100, 200):
        value = sampled_gain(wc, parts, gain, fref, delay, terms)[0]
        rows.append((terms, math.degrees(numpy.angle(-value)), abs(value),
                     math.degrees(abs(numpy.angle(value / exact)))))
    return rows, math.degrees(numpy.angle(-exact)), abs(exact)


# the loop from the parameters fitted at a corner

def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"fitted {where}: {value!r} is not a finite number")
    return float(value)


def _vector(value, where, size=None):
    if not isinstance(value, list) or (size is not None and len(value) != size) or len(value) < 2:
        raise ValueError(f"fitted {where}: not a list of {size or 'two or more'} numbers")
    return numpy.array([_number(item, f"{where}[{index}]") for index, item in enumerate(value)])


def check_fitted(data):
    """The fitted parameters with every key present and every value finite; raises ValueError."""
    if isinstance(data, (str, pathlib.Path)):
        with open(data) as handle:
            data = json.load(handle)
    if not isinstance(data, dict):
        raise ValueError("fitted parameters must be a JSON object")
    for block, keys in FITTED.items():
        if not isinstance(data.get(block), dict):
            raise ValueError(f"fitted parameters have no {block}")
        for key in keys:
            if key not in data[block]:
                raise ValueError(f"fitted {block} has no {key}")
    for key in ("vdd", "temp"):
        _number(data["corner"][key], f"corner.{key}")
    if _number(data.get("reference_hz"), "reference_hz") <= 0:
        raise ValueError("fitted reference_hz must be positive")

    ring = data["ring"]
    grid = _vector(ring["vctrl_v"], "ring.vctrl_v")
    if numpy.any(numpy.diff(grid) <= 0) or grid.size < 3:
        raise ValueError("fitted ring.vctrl_v must increase over three or more points")
    rows = ring["frequency_hz"]
    if not isinstance(rows, list) or len(rows) != BANDS:
        raise ValueError(f"fitted ring.frequency_hz must hold {BANDS} rows")
    # a band that no run reaches may have its row null
    table = numpy.array([_vector(row, f"ring.frequency_hz[{band}]", grid.size)
                         for band, row in enumerate(rows) if row is not None])
    if table.size == 0:
        raise ValueError("fitted ring.frequency_hz has no band fitted")
    if numpy.any(table <= 0):
        raise ValueError("fitted ring frequencies must be positive")
    pump = data["pump"]
    points = _vector(pump["vctrl_v"], "pump.vctrl_v")
    if numpy.any(numpy.diff(points) <= 0):
        raise ValueError("fitted pump.vctrl_v must increase")
    for key in ("up_a", "down_a"):
        if numpy.any(_vector(pump[key], f"pump.{key}", points.size) <= 0):
            raise ValueError(f"fitted pump.{key} must be positive")
    for block, keys in FITTED.items():
        if block in ("corner",):
            continue
        for key in keys:
            if not isinstance(data[block][key], (list, dict)):
                _number(data[block][key], f"{block}.{key}")
    charge = pump["charge"]
    if not isinstance(charge, dict) or any(not isinstance(charge.get(key), list) for key in ("vctrl_v", "width_s", "charge_c")):
        raise ValueError("fitted pump.charge must hold vctrl_v, width_s and charge_c")
    for key in ("pole_hz",):
        if ring[key] <= 0:
            raise ValueError(f"fitted ring.{key} must be positive")
    for key in FITTED["filter"]:
        if data["filter"][key] <= 0:
            raise ValueError(f"fitted filter.{key} must be positive")
    return data


def ring_point(grid, row, vctrl):
    """Frequency and its slope at VCTRL from the quadratic through the three nearest grid points."""
    grid, row = numpy.asarray(grid, dtype=float), numpy.asarray(row, dtype=float)
    if not grid[0] <= vctrl <= grid[-1]:
        raise ValueError(f"vctrl {vctrl} V lies outside the fitted grid {grid[0]} to {grid[-1]} V")
    nearest = numpy.argsort(numpy.abs(grid - vctrl), kind="stable")[:3]
    nearest.sort()
    x, y = grid[nearest], row[nearest]
    frequency, slope = 0.0, 0.0
    for i in range(3):
        others = [j for j in range(3) if j != i]
        denominator = numpy.prod([x[i] - x[j] for j in others])
        frequency += y[i] * numpy.prod([vctrl - x[j] for j in others]) / denominator
        slope += y[i] * sum(vctrl - x[j] for j in others) / denominator
    return float(frequency), float(slope)


def lock_gain(pump, vctrl, span=50e-12):
    """The pump's charge per second of offset near lock at VCTRL: at each level of pump.charge the
    least-squares slope of its points within SPAN of the zero-charge width, then linear in vctrl."""
    charge = pump["charge"]
    slopes = []
    for widths, charges in zip(charge["width_s"], charge["charge_c"]):
        widths, charges = numpy.asarray(widths, dtype=float), numpy.asarray(charges, dtype=float)
        crossing = numpy.nonzero((charges[:-1] < 0) & (charges[1:] >= 0))[0]
        if crossing.size != 1:
            raise ValueError("a level of pump.charge does not cross zero once")
        k = int(crossing[0])
        zero = widths[k] - charges[k] * (widths[k + 1] - widths[k]) / (charges[k + 1] - charges[k])
        near = numpy.abs(widths - zero) <= span
        if near.sum() < 3:
            raise ValueError(f"a level of pump.charge has fewer than three points within {span * 1e12:g} ps of its zero")
        slopes.append(float(numpy.polyfit(widths[near], charges[near], 1)[0]))
    if any(slope <= 0 for slope in slopes):
        raise ValueError("the pump's charge falls with the offset near lock")
    return float(numpy.interp(vctrl, charge["vctrl_v"], slopes))


def fitted_parts(data):
    """Filter parts of the fitted parameters, the ring's port capacitance added to C3."""
    parts = data["filter"]
    return Parts(parts["c1_f"], parts["c2_f"], parts["c3_f"] + parts["port_f"], parts["r2_ohm"], parts["r3_ohm"])


def fitted_loop(fitted, n, band, vctrl, terms=ALIAS_TERMS, pole=True):
    """Bandwidth and phase margin at N, BAND and VCTRL from the parameters fitted at a corner.

    Kvco is the ring table's slope at VCTRL in BAND, the pump current its charge per second of offset
    near lock there (lock_gain), and the loop's delay that of the detector and the divider."""
    data = check_fitted(fitted)
    if not isinstance(n, int) or n <= 0:
        raise ValueError(f"N must be a positive whole number, not {n!r}")
    if not isinstance(band, int) or not 0 <= band < BANDS:
        raise ValueError(f"band must be 0 to {BANDS - 1}, not {band!r}")
    ring, pump = data["ring"], data["pump"]
    if ring["frequency_hz"][band] is None:
        raise ValueError(f"band {band} has no fitted ring row")
    frequency, kvco = ring_point(ring["vctrl_v"], ring["frequency_hz"][band], vctrl)
    if kvco <= 0:
        raise ValueError(f"the fitted ring falls with vctrl in band {band} at {vctrl} V")
    if not pump["vctrl_v"][0] <= vctrl <= pump["vctrl_v"][-1]:
        raise ValueError(f"vctrl {vctrl} V lies outside the fitted pump grid")
    current = lock_gain(pump, vctrl)
    delay = data["pfd"]["delay_s"] + data["divider"]["latency_s"]
    pole_hz = ring["pole_hz"] if pole else None
    bandwidth, phase = margin(fitted_parts(data), current * kvco / n, data["reference_hz"], delay, terms, pole_hz)
    return {"bandwidth_hz": bandwidth, "margin_deg": phase, "frequency_hz": frequency, "kvco_hz_per_v": kvco,
            "k_rel_per_v": kvco / frequency, "current_a": current, "delay_s": delay, "pole_hz": ring["pole_hz"]}


def main(argv=None):
    parser = argparse.ArgumentParser(description="sampled loop gain, bandwidth and phase margin")
    parser.add_argument("--sweep", action="store_true", help="N, control window, corner passives, budget")
    parser.add_argument("--step", action="store_true", help="sampled phase-step overshoot")
    parser.add_argument("--convergence", action="store_true", help="alias sum against its closed form")
    parser.add_argument("--continuous-margin", type=float, help="size for this continuous margin (deg) instead")
    parser.add_argument("--gamma", type=float, default=1.0, help="gamma with --continuous-margin")
    parser.add_argument("--point", default=str(DESIGN_POINT))
    parser.add_argument("--fitted", help="fitted parameters of a corner (JSON): the loop at --n, --band, --vctrl")
    parser.add_argument("--n", type=int, default=16)
    parser.add_argument("--band", type=int)
    parser.add_argument("--vctrl", type=float)
    parser.add_argument("--pole", type=float, help="with --fitted: this control-path pole (Hz) instead of the fitted one")
    args = parser.parse_args(argv)

    if args.fitted:
        if args.band is None or args.vctrl is None:
            parser.error("--fitted needs --band and --vctrl")
        fitted = check_fitted(args.fitted)
        if args.pole is not None:
            fitted["ring"]["pole_hz"] = args.pole
        found = fitted_loop(fitted, args.n, args.band, args.vctrl)
        print(f"bandwidth_mhz = {found['bandwidth_hz'] / 1e6:.4f}")
        print(f"phase_margin_deg = {found['margin_deg']:.3f}")
        print(f"k_rel_per_v = {found['k_rel_per_v']:.4f}")
        print(f"pump_current_ua = {found['current_a'] * 1e6:.3f}")
        print(f"delay_ns = {found['delay_s'] * 1e9:.4f}")
        print(f"pole_mhz = {found['pole_hz'] / 1e6:.4g}")
        return

    point = load(args.point)
    if args.continuous_margin is None:
        sizing = sized(point)
    else:
        wc = 2 * math.pi * point["loop"]["bandwidth_hz"]
        sizing = size(point, args.continuous_margin, args.gamma, wc)
    parts = sizing.parts
    fref = point["reference"]["frequency_hz"]
    delay = point["loop"]["delay_s"]
    pole = point["oscillator"]["pole_hz"]
    gain = loop_gain(point)

    bandwidth, phase = margin(parts, gain, fref, delay)
    bandwidth_pole, phase_pole = margin(parts, gain, fref, delay, pole_hz=pole)
    bandwidth_ct, phase_ct = continuous_margin(parts, gain)
    print(f"continuous_design_margin_deg = {sizing.phase_margin_deg:.3f}")
    print(f"gamma = {sizing.gamma:.4f}")
    print(f"alias_terms = {ALIAS_TERMS}")
    print(f"bandwidth_mhz = {bandwidth / 1e6:.4f}")
    print(f"phase_margin_deg = {phase:.3f}")
    print(f"control_pole_mhz = {pole / 1e6:.4g}")
    print(f"bandwidth_with_pole_mhz = {bandwidth_pole / 1e6:.4f}")
    print(f"phase_margin_with_pole_deg = {phase_pole:.3f}")
    print(f"continuous_bandwidth_mhz = {bandwidth_ct / 1e6:.4f}")
    print(f"continuous_phase_margin_deg = {phase_ct:.3f}")

    if args.convergence:
        rows, exact_phase, exact_magnitude = convergence(point, parts)
        print("\nterms  margin_deg   |L|        error_deg")
        for terms, value, magnitude, error in rows:
            print(f"{terms:5d}  {value:10.5f}  {magnitude:.6f}  {error:.2e}")
        print(f"exact  {exact_phase:10.5f}  {exact_magnitude:.6f}")

    if args.sweep:
        rows = sweep(point, parts)
        print("\nwith the control path's pole")
        print("\n  n  gain   bw_mhz  pm_deg  case")
        for row in rows:
            print(f"{row['n']:3d}  {row['scale']:5.3f}  {row['bandwidth_hz'] / 1e6:6.3f}  {row['margin_deg']:6.2f}  {row['case']}")
        print()
        for key, value in extremes(rows).items():
            print(f"{key} = {value:.3f}")

    if args.step:
        print("\novershoot after a reference phase step: sampled loop, the same filter unsampled,")
        print("and an unsampled loop sized for the sampled loop's margin and bandwidth")
        print("\n  n  bw_mhz  pm_deg  sampled_%  unsampled_%  same_margin_%  case")
        for row in step_cases(point, parts, sizing.gamma):
            print(f"{row['n']:3d}  {row['bandwidth_hz'] / 1e6:6.3f}  {row['margin_deg']:6.2f}  "
                  f"{100 * row['sampled']:9.2f}  {100 * row['continuous']:11.2f}  {100 * row['predicted']:13.2f}  {row['case']}")


if __name__ == "__main__":
    main()
