#!/usr/bin/env python3
"""Open-loop gain, bandwidth, phase margin and step response of the charge-pump loop.

The phase-frequency detector samples once per reference period and the pump delivers
short pulses, so the loop gain is the impulse-invariant alias sum of the continuous gain
L(s) = Icp Kvco Z(s) / (N s), with the loop delay applied to every alias term.
"""
import argparse
import math
import pathlib
import sys
import tomllib
from typing import NamedTuple

import numpy

HERE = pathlib.Path(__file__).resolve().parent
DESIGN_POINT = HERE / "design_point.toml"

# alias terms each side of n = 0; the tail beyond 50 is below 1e-4 deg (see --convergence)
ALIAS_TERMS = 50

# step response: 200 reference cycles, and 20 steps a cycle for the unsampled loop
STEP_CYCLES = 200
FINE_STEPS = 20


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


def continuous_gain(s, parts, gain):
    s = numpy.asarray(s, dtype=complex)
    return gain * transimpedance(s, parts) / s


def alias_sum(function, w, fref, delay, terms=ALIAS_TERMS):
    """Sum of F(j(w + n wref)) exp(-j (w + n wref) Td) over n = -terms..terms."""
    w = numpy.atleast_1d(numpy.asarray(w, dtype=float))
    shifts = 2 * math.pi * fref * numpy.arange(-terms, terms + 1)
    frequencies = w[:, None] + shifts[None, :]
    values = function(1j * frequencies) * numpy.exp(-1j * frequencies * delay)
    return values.sum(axis=1)


def sampled_gain(w, parts, gain, fref, delay, terms=ALIAS_TERMS):
    return alias_sum(lambda s: continuous_gain(s, parts, gain), w, fref, delay, terms)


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


def discrete_loop(parts, gain, period, delay):
    """G(z) = T sum over k of h(kT - Td) z^-k as numerator and denominator in powers of z^-1.

    h is the continuous impulse response of L(s), so G(exp(jwT)) is the alias sum taken to
    infinitely many terms. It serves as the exact reference and for the step response.
    """
    shape = coefficients(parts)
    t1, t2, t3 = shape["t1"], shape["t2"], shape["t3"]
    scale = gain / shape["a0"]
    whole = int(math.floor(delay / period + 1e-12))
    rest = delay - whole * period

    # h(t) = scale (t + b + r1 exp(-t/T1) + r3 exp(-t/T3)) for t > 0
    offset = t2 - t1 - t3
    r1 = t1 * (t1 - t2) / (t1 - t3)
    r3 = t3 * (t3 - t2) / (t3 - t1)
    a1 = math.exp(-period / t1)
    a3 = math.exp(-period / t3)

    shift = numpy.array([0.0, 1.0])
    integrator = numpy.array([1.0, -1.0])
    pole1 = numpy.array([1.0, -a1])
    pole3 = numpy.array([1.0, -a3])
    ramp = period * _poly(shift, pole1, pole3)
    step = (offset - rest) * _poly(shift, integrator, pole1, pole3)
    tail1 = r1 * math.exp(rest / t1) * a1 * _poly(shift, integrator, integrator, pole3)
    tail3 = r3 * math.exp(rest / t3) * a3 * _poly(shift, integrator, integrator, pole1)
    numerator = scale * period * _add(ramp, step, tail1, tail3)
    numerator = numpy.concatenate([numpy.zeros(whole), numerator])
    denominator = _poly(integrator, integrator, pole1, pole3)
    return numerator, denominator


def evaluate(poly, w, period):
    """A polynomial in z^-1 at z = exp(jwT)."""
    inverse = numpy.exp(-1j * numpy.atleast_1d(w) * period)
    return numpy.polyval(poly[::-1], inverse)


def exact_sampled_gain(w, parts, gain, fref, delay):
    numerator, denominator = discrete_loop(parts, gain, 1 / fref, delay)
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


def margin(parts, gain, fref, delay, terms=ALIAS_TERMS):
    """Unity-gain frequency (Hz) and phase margin (deg) of the sampled loop with delay."""
    def open_loop(w):
        return sampled_gain(w, parts, gain, fref, delay, terms)

    wref = 2 * math.pi * fref
    wc = crossover(lambda w: numpy.abs(open_loop(w)), 1e-4 * wref, 0.499 * wref)
    phase = math.degrees(numpy.angle(-open_loop(wc)[0]))
    return wc / (2 * math.pi), phase


def continuous_margin(parts, gain, delay=0.0):
    def open_loop(w):
        w = numpy.atleast_1d(w)
        return continuous_gain(1j * w, parts, gain) * numpy.exp(-1j * w * delay)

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


def step_error(parts, gain, period, delay, samples):
    """Phase error at each sampling instant after a unit step of reference phase."""
    numerator, denominator = discrete_loop(parts, gain, period, delay)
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


def sweep(point, parts):
    import loop_filter

    fref = point["reference"]["frequency_hz"]
    delay = point["loop"]["delay_s"]
    port = point["oscillator"]["port_capacitance_f"]
    k_rel = point["oscillator"]["k_rel_per_v"]
    spread = point["oscillator"]["k_rel_spread"]
    current = point["pump"]["current_a"]
    passives = point["passives"]
    hot = loop_filter.resistor_temperature_factor(105) / loop_filter.resistor_temperature_factor(27)
    cold = loop_filter.resistor_temperature_factor(-40) / loop_filter.resistor_temperature_factor(27)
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
                    bandwidth, phase = margin(moved, gain, fref, delay)
                    rows.append({"n": n, "case": f"k_rel {position}, res {res_name}, mim {cap_name}",
                                 "scale": gain / loop_gain(point), "bandwidth_hz": bandwidth, "margin_deg": phase})
        for name in ("gain_low", "gain_high"):
            scale = point["budget"][name]
            bandwidth, phase = margin(parts, loop_gain(point, scale, n=n), fref, delay)
            rows.append({"n": n, "case": f"budget {scale:g} x gain", "scale": scale,
                         "bandwidth_hz": bandwidth, "margin_deg": phase})
    return rows


def step_cases(point, parts, gamma):
    """Sampled step overshoot against a continuous loop of the same margin and bandwidth."""
    import loop_filter

    fref = point["reference"]["frequency_hz"]
    delay = point["loop"]["delay_s"]
    port = point["oscillator"]["port_capacitance_f"]
    k_rel = point["oscillator"]["k_rel_per_v"]
    spread = point["oscillator"]["k_rel_spread"]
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
            bandwidth, phase = margin(moved, gain, fref, delay)
            sampled = overshoot(step_error(moved, gain, 1 / fref, delay, STEP_CYCLES))
            fine = 1 / (fref * FINE_STEPS)
            continuous = overshoot(step_error(moved, gain, fine, delay, STEP_CYCLES * FINE_STEPS))
            equivalent = loop_filter.size(point, phase, gamma, 2 * math.pi * bandwidth)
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


def main(argv=None):
    parser = argparse.ArgumentParser(description="sampled loop gain, bandwidth and phase margin")
    parser.add_argument("--sweep", action="store_true", help="N, control window, corner passives, budget")
    parser.add_argument("--step", action="store_true", help="sampled phase-step overshoot")
    parser.add_argument("--convergence", action="store_true", help="alias sum against its closed form")
    parser.add_argument("--continuous-margin", type=float, help="size for this continuous margin (deg) instead")
    parser.add_argument("--gamma", type=float, default=1.0, help="gamma with --continuous-margin")
    parser.add_argument("--point", default=str(DESIGN_POINT))
    args = parser.parse_args(argv)

    sys.path.insert(0, str(HERE))
    import loop_filter

    point = load(args.point)
    if args.continuous_margin is None:
        sizing = loop_filter.design(point).sizing
    else:
        wc = 2 * math.pi * point["loop"]["bandwidth_hz"]
        sizing = loop_filter.size(point, args.continuous_margin, args.gamma, wc)
    parts = sizing.parts
    fref = point["reference"]["frequency_hz"]
    delay = point["loop"]["delay_s"]
    gain = loop_gain(point)

    bandwidth, phase = margin(parts, gain, fref, delay)
    bandwidth_ct, phase_ct = continuous_margin(parts, gain)
    print(f"continuous_design_margin_deg = {sizing.phase_margin_deg:.3f}")
    print(f"gamma = {sizing.gamma:.4f}")
    print(f"alias_terms = {ALIAS_TERMS}")
    print(f"bandwidth_mhz = {bandwidth / 1e6:.4f}")
    print(f"phase_margin_deg = {phase:.3f}")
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
