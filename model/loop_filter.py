#!/usr/bin/env python3
"""Passive third-order loop filter sized by the exact equations from phase margin, gamma and T31.

The equations are those of Banerjee, PLL Performance, Simulation, and Design, third edition
(passive third order loop filter; optimal phase margin and gamma). The continuous-time
margin and gamma are chosen so that the margin of the sampled loop with its delay has the
wanted value and peaks, as a function of loop gain, at the nominal crossover.
"""
import argparse
import math
import pathlib
import sys
from dataclasses import dataclass, field

import numpy

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import loop  # noqa: E402

# res_high_po, kit model at tt (models_resistors.spice, parameters_res_nom.spice)
SHEET_RESISTANCE = 325.0
HEAD_RESISTANCE = 345.8312
HEAD_WIDTH = 0.1558
BODY_WIDTH = -0.001
NARROW_WIDTH = 0.0672
END_LENGTH = 0.247
BODY_TC1 = 0.514e-3
BODY_TC2 = 0.122e-5
BODY_TNOM = 30.0
POLY_CAP = 1.06e-16
POLY_CAP_LENGTH = 2.08

# cap_mim_m3_1, kit model at tt (models_capacitors.spice, parameters_cap_nom.spice)
MIM_AREA_CAP = 2e-15
MIM_DW = 0.15


def resistor_temperature_factor(temp):
    delta = temp - BODY_TNOM
    return 1 + BODY_TC1 * delta + BODY_TC2 * delta * delta


def _effective_width(width):
    return width + BODY_WIDTH - NARROW_WIDTH * max(0.69 - width, 0.0)


def high_po_resistance(width, length, temp=27.0, mult=1):
    """Resistance of sky130_fd_pr__res_high_po, W and L in um, at tt."""
    weff = _effective_width(width)
    body = SHEET_RESISTANCE * resistor_temperature_factor(temp) * (length + END_LENGTH) / weff
    head = HEAD_RESISTANCE / (weff + HEAD_WIDTH)
    return (body + head) / mult


def high_po_capacitance(width, length, mult=1):
    """Poly-to-substrate capacitance of res_high_po, half at each end."""
    return POLY_CAP * _effective_width(width) * (length + POLY_CAP_LENGTH) * mult


def high_po_length(resistance, width, temp=27.0, grid=0.01):
    weff = _effective_width(width)
    body = resistance - HEAD_RESISTANCE / (weff + HEAD_WIDTH)
    length = body * weff / (SHEET_RESISTANCE * resistor_temperature_factor(temp)) - END_LENGTH
    return round(length / grid) * grid


def mim_capacitance(width, length, mf=1):
    """Capacitance of cap_mim_m3_1, W and L in um, at tt."""
    return MIM_AREA_CAP * (width + MIM_DW) * (length + MIM_DW) * mf


def mim_geometry(capacitance, side_min, side_max, grid=0.01):
    """Fewest equal square units under side_max that make the capacitance."""
    largest = mim_capacitance(side_max, side_max)
    units = max(1, math.ceil(capacitance / largest - 1e-9))
    side = round((math.sqrt(capacitance / units / MIM_AREA_CAP) - MIM_DW) / grid) * grid
    if side < side_min:
        raise ValueError(f"{capacitance:.3e} F needs a MIM side below {side_min} um")
    return side, units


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
        return loop.Parts(self.c1, self.c2, self.c3, self.r2, self.r3)


def size(point, phase_margin_deg, gamma, wc, gain=None):
    """Exact third-order sizing for crossover wc (rad/s) of the continuous loop."""
    t31 = point["loop"]["t31"]
    gain = loop.loop_gain(point) if gain is None else gain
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
    fref = point["reference"]["frequency_hz"]
    return loop.margin(sizing.parts, loop.loop_gain(point, scale), fref, point["loop"]["delay_s"])


def _residuals(point, unknowns):
    phase, gamma, log_wc = unknowns
    sizing = size(point, phase, gamma, math.exp(log_wc))
    bandwidth, margin = sampled_figures(point, sizing)
    step = 0.02
    upper = sampled_figures(point, sizing, math.exp(step))[1]
    lower = sampled_figures(point, sizing, math.exp(-step))[1]
    slope = (upper - lower) / (2 * step)
    return numpy.array([margin - point["loop"]["phase_margin_deg"], slope,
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


@dataclass
class Design:
    sizing: Sizing
    bandwidth_hz: float
    margin_deg: float
    devices: dict = field(default_factory=dict)

    @property
    def parts(self):
        return self.sizing.parts

    @property
    def gamma(self):
        return self.sizing.gamma


def geometry(point, sizing):
    """Kit geometry of the five devices, with the resistors' substrate capacitance taken from C1 and C3."""
    shape = point["geometry"]
    width = shape["resistor_width_um"]
    grid = shape["grid_um"]
    devices = {}
    for name, value in (("r2", sizing.r2), ("r3", sizing.r3)):
        length = high_po_length(value, width, grid=grid)
        devices[name] = {"model": "res_high_po", "w": width, "l": length, "mf": 1, "target": value,
                         "value": high_po_resistance(width, length), "substrate": high_po_capacitance(width, length)}

    port = point["oscillator"]["port_capacitance_f"]
    targets = {"c1": sizing.c1 - devices["r2"]["substrate"] / 2 - devices["r3"]["substrate"] / 2,
               "c2": sizing.c2,
               "c3": sizing.c3 - port - devices["r3"]["substrate"] / 2}
    for name, value in targets.items():
        side, units = mim_geometry(value, shape["mim_side_min_um"], shape["mim_side_max_um"], grid)
        devices[name] = {"model": "cap_mim_m3_1", "w": side, "l": side, "mf": units, "target": value,
                         "value": mim_capacitance(side, side, units)}
    return devices


def design(point=None):
    point = point or loop.load()
    phase, gamma, log_wc = choose(point)
    sizing = size(point, phase, gamma, math.exp(log_wc))
    bandwidth, margin = sampled_figures(point, sizing)
    return Design(sizing, bandwidth, margin, geometry(point, sizing))


def verify(point, result):
    """Each device and the whole cell in ngspice at tt against the kit formulas and Z(s)."""
    root = HERE.parent
    sys.path.append(str(root / "bench"))
    import sim

    lines = []
    for name, device in result.devices.items():
        if device["model"] == "res_high_po":
            lines += [f"v{name} a{name} 0 dc 1 ac 0",
                      f"x{name} a{name} 0 0 sky130_fd_pr__res_high_po w={device['w']:g} l={device['l']:g} mult=1 m=1"]
        else:
            lines += [f"v{name} a{name} 0 dc 0 ac 1",
                      f"x{name} a{name} 0 sky130_fd_pr__cap_mim_m3_1 w={device['w']:g} l={device['l']:g} mf={device['mf']} m={device['mf']}"]
    frequency = result.sizing.wc / (2 * math.pi)
    port = point["oscillator"]["port_capacitance_f"]
    netlist = root / "build" / "cells" / "loop_filter.spice"
    whole = netlist.exists()
    if whole:
        lines += ["iin 0 in dc 0 ac 1", "xfilter in vctrl 0 loop_filter", f"cport vctrl 0 {port:g}",
                  "rleak in 0 1e15"]
    body = "\n".join(lines) + "\n.control\nset num_threads=1\nop\n"
    body += "\n".join(f"let {name}_ohm = -1 / i(v{name})" for name, d in result.devices.items()
                      if d["model"] == "res_high_po")
    body += f"\nprint {' '.join(name + '_ohm' for name, d in result.devices.items() if d['model'] == 'res_high_po')}"
    body += f"\nac lin 1 {frequency:g} {frequency:g}\n"
    body += "\n".join(f"let {name}_farad = -imag(i(v{name})) / (2 * pi * {frequency:g})"
                      for name, d in result.devices.items() if d["model"] == "cap_mim_m3_1")
    body += f"\nprint {' '.join(name + '_farad' for name, d in result.devices.items() if d['model'] == 'cap_mim_m3_1')}"
    if whole:
        body += "\nlet z_ohm = mag(v(vctrl))\nlet z_deg = 180 / pi * cph(v(vctrl))\nprint z_ohm z_deg"
    body += "\n.endc"
    where = root / "build" / "run" / "model" / "loop_filter"
    where.mkdir(parents=True, exist_ok=True)
    output = sim.run("loop_filter_values", body, where=where)
    found = sim.values(output)
    checks = {}
    for name, device in result.devices.items():
        key = f"{name}_ohm" if device["model"] == "res_high_po" else f"{name}_farad"
        if key not in found:
            raise RuntimeError(f"ngspice gave no {key}")
        checks[name] = (found[key], device["value"])
    if whole:
        expected = loop.transimpedance(1j * result.sizing.wc, result.parts)
        checks["z_ohm"] = (found["z_ohm"], abs(expected))
        checks["z_deg"] = (found["z_deg"], math.degrees(numpy.angle(expected)))
    return checks


def main(argv=None):
    parser = argparse.ArgumentParser(description="loop filter sizing and kit geometry")
    parser.add_argument("--verify", action="store_true", help="check every value in ngspice at tt")
    parser.add_argument("--point", default=str(loop.DESIGN_POINT))
    args = parser.parse_args(argv)

    point = loop.load(args.point)
    result = design(point)
    sizing = result.sizing
    port = point["oscillator"]["port_capacitance_f"]
    print(f"continuous_phase_margin_deg = {sizing.phase_margin_deg:.3f}")
    print(f"gamma = {sizing.gamma:.4f}")
    print(f"t31 = {point['loop']['t31']:g}")
    print(f"design_crossover_mhz = {sizing.wc / (2 * math.pi) / 1e6:.4f}")
    print(f"t1_ns = {sizing.t1 * 1e9:.3f}")
    print(f"t2_ns = {sizing.t2 * 1e9:.3f}")
    print(f"t3_ns = {sizing.t3 * 1e9:.3f}")
    print(f"c1_pf = {sizing.c1 * 1e12:.4f}")
    print(f"c2_pf = {sizing.c2 * 1e12:.4f}")
    print(f"c3_pf = {sizing.c3 * 1e12:.4f}")
    print(f"c3_drawn_pf = {(sizing.c3 - port) * 1e12:.4f}")
    print(f"r2_kohm = {sizing.r2 / 1e3:.4f}")
    print(f"r3_kohm = {sizing.r3 / 1e3:.4f}")
    print(f"bandwidth_mhz = {result.bandwidth_hz / 1e6:.4f}")
    print(f"phase_margin_deg = {result.margin_deg:.3f}")
    print()
    print("device  model          w_um    l_um   mf  target       kit value")
    for name, device in result.devices.items():
        unit, scale = ("kohm", 1e-3) if device["model"] == "res_high_po" else ("pF", 1e12)
        print(f"{name:6s}  {device['model']:13s} {device['w']:6.2f}  {device['l']:6.2f}  {device['mf']:3d}  "
              f"{device['target'] * scale:8.4f} {unit:4s}  {device['value'] * scale:8.4f} {unit}")
    print("resistor substrate capacitance (fF): "
          + ", ".join(f"{name} {result.devices[name]['substrate'] * 1e15:.2f}" for name in ("r2", "r3")))

    if args.verify:
        print()
        for name, (measured, expected) in verify(point, result).items():
            error = measured - expected if name == "z_deg" else 100 * (measured / expected - 1)
            unit = "deg" if name == "z_deg" else "%"
            print(f"{name}: ngspice {measured:.6g}, script {expected:.6g}, difference {error:+.3f} {unit}")


if __name__ == "__main__":
    main()
