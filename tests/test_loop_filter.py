import math
import pathlib
import re
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import loop  # noqa: E402
import loop_filter  # noqa: E402

# bench/ holds a loop.py of its own
assert pathlib.Path(loop.__file__).parent == ROOT / "model", loop.__file__

NETLIST = ROOT / "build" / "cells" / "loop_filter.spice"
PORTS = ["in", "vctrl", "vss"]


def parse(path):
    """Ports and devices of the loop_filter subcircuit, each device valued by the kit formulas."""
    text = pathlib.Path(path).read_text()
    header = re.search(r"(?im)^\.subckt\s+loop_filter\s+(.*)$", text)
    if not header:
        raise ValueError(f"{path}: no .subckt loop_filter")
    end = re.search(r"(?im)^\.ends\b", text[header.end():])
    if not end:
        raise ValueError(f"{path}: no .ends")
    devices = []
    for line in text[header.end():header.end() + end.start()].splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        tokens = line.split()
        params = {}
        for token in tokens[1:]:
            if "=" in token:
                key, value = token.split("=", 1)
                params[key.lower()] = float(value)
        positional = [token.lower() for token in tokens[1:] if "=" not in token]
        model, nodes = positional[-1], positional[:-1]
        multiplier = params.get("m", 1.0)
        if model == "sky130_fd_pr__res_high_po" and len(nodes) == 3:
            value = loop_filter.high_po_resistance(params["w"], params["l"]) / multiplier
            kind = "r"
        elif model == "sky130_fd_pr__cap_mim_m3_1" and len(nodes) == 2:
            if params.get("mf", multiplier) != multiplier:
                raise ValueError(f"{tokens[0]}: MF and m differ")
            value = loop_filter.mim_capacitance(params["w"], params["l"]) * multiplier
            kind = "c"
        else:
            raise ValueError(f"unexpected device line: {line}")
        devices.append({"name": tokens[0], "kind": kind, "nodes": nodes, "value": value, "params": params})
    return header.group(1).split(), devices


def identify(devices):
    """Map the devices onto C1, R2, C2, R3, C3 by their connections alone."""
    found = {}

    def take(name, device):
        if name in found:
            raise ValueError(f"two devices fit {name}")
        found[name] = device

    for device in devices:
        nodes = device["nodes"]
        if device["kind"] == "r":
            if nodes[2] != "vss":
                raise ValueError(f"{device['name']}: body not on vss")
            ends = set(nodes[:2])
            if ends == {"in", "vctrl"}:
                take("r3", device)
            elif "in" in ends and not ends & {"vctrl", "vss"}:
                take("r2", device)
            else:
                raise ValueError(f"{device['name']}: resistor on {nodes}")
        else:
            plates = set(nodes)
            if plates == {"in", "vss"}:
                take("c1", device)
            elif plates == {"vctrl", "vss"}:
                take("c3", device)
            elif "vss" in plates and not plates & {"in", "vctrl"}:
                take("c2", device)
            else:
                raise ValueError(f"{device['name']}: capacitor on {nodes}")
    if set(found) != {"c1", "r2", "c2", "r3", "c3"}:
        raise ValueError(f"devices found: {sorted(found)}")
    middle = (set(found["r2"]["nodes"][:2]) - {"in"}).pop()
    if middle not in found["c2"]["nodes"]:
        raise ValueError("r2 and c2 are not in series")
    return found


@pytest.fixture(scope="module")
def point():
    return loop.load()


@pytest.fixture(scope="module")
def design(point):
    return loop_filter.design(point)


@pytest.fixture(scope="module")
def schematic():
    if not NETLIST.exists():
        pytest.fail(f"{NETLIST} is missing; make build/cells/loop_filter.spice")
    return parse(NETLIST)


def network_gain(s, c1, c2, c3, r2, r3, gain):
    """Icp Kvco / (N s) times vctrl / i, by nodal analysis of the two nodes in and vctrl."""
    y_in = s * c1 + 1 / (r2 + 1 / (s * c2)) + 1 / r3
    y_ctrl = s * c3 + 1 / r3
    determinant = y_in * y_ctrl - 1 / r3 ** 2
    return gain * (1 / r3) / determinant / s


# schematic against the script

def test_port_order(schematic):
    ports, _ = schematic
    assert ports == PORTS


def test_schematic_values_match_script(schematic, design):
    found = identify(schematic[1])
    for name, device in found.items():
        expected = design.devices[name]["value"]
        assert device["value"] == pytest.approx(expected, rel=0.02), name


def test_schematic_realises_sizing(schematic, design, point):
    found = identify(schematic[1])
    sizing = design.sizing
    port = point["oscillator"]["port_capacitance_f"]
    substrate = {name: loop_filter.high_po_capacitance(found[name]["params"]["w"], found[name]["params"]["l"])
                 for name in ("r2", "r3")}
    assert found["r2"]["value"] == pytest.approx(sizing.r2, rel=0.02)
    assert found["r3"]["value"] == pytest.approx(sizing.r3, rel=0.02)
    assert found["c2"]["value"] == pytest.approx(sizing.c2, rel=0.02)
    assert found["c1"]["value"] + (substrate["r2"] + substrate["r3"]) / 2 == pytest.approx(sizing.c1, rel=0.02)
    assert found["c3"]["value"] + port + substrate["r3"] / 2 == pytest.approx(sizing.c3, rel=0.02)


def test_geometry_inside_kit_limits(design, point):
    shape = point["geometry"]
    for name, device in design.devices.items():
        if device["model"] == "cap_mim_m3_1":
            assert shape["mim_side_min_um"] <= device["w"] <= shape["mim_side_max_um"], name
            assert device["w"] == device["l"]
        else:
            assert device["l"] > 10 * device["w"], name


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        parse(tmp_path / "loop_filter.spice")


@pytest.mark.parametrize("text", [
    "",
    "* nothing here\n",
    ".subckt loop_filter in vctrl vss\nXC1 in vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1\n",
    ".subckt loop_filter in vctrl vss\nXC1 in vss sky130_fd_pr__cap_mim_m3_1 L=10 MF=1 m=1\n.ends\n",
    ".subckt loop_filter in vctrl vss\nXC1 in vss sky130_fd_pr__cap_mim_m3_1 W=10 L=1O m=1\n.ends\n",
    ".subckt loop_filter in vctrl vss\nXQ1 in vss vss sky130_fd_pr__nfet_01v8 W=1 L=1\n.ends\n",
    ".subckt loop_filter in vctrl vss\nXC1 in vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=2 m=1\n.ends\n",
])
def test_garbled_netlist_fails(tmp_path, text):
    path = tmp_path / "loop_filter.spice"
    path.write_text(text)
    with pytest.raises((ValueError, KeyError)):
        identify(parse(path)[1])


def test_swapped_resistors_are_caught(schematic):
    ports, devices = schematic
    swapped = []
    for device in devices:
        nodes = list(device["nodes"])
        if device["kind"] == "r":
            nodes = ["vctrl" if node == "in" else node for node in nodes]
        swapped.append(dict(device, nodes=nodes))
    with pytest.raises(ValueError):
        identify(swapped)


def test_kit_formulas_against_ngspice(design, point):
    if not NETLIST.exists():
        pytest.fail(f"{NETLIST} is missing; make build/cells/loop_filter.spice")
    checks = loop_filter.verify(point, design)
    for name in ("r2", "r3", "c1", "c2", "c3", "z_ohm"):
        measured, expected = checks[name]
        assert measured == pytest.approx(expected, rel=0.005), name
    assert checks["z_deg"][0] == pytest.approx(checks["z_deg"][1], abs=0.5)


# sizing equations

def test_phase_equation_known_answer():
    # gamma = 1 and T31 = 0 leave phi = 90 - 2 atan(wc T1)
    wc = 2 * math.pi * 1e6
    for phi in (40.0, 50.0, 60.0):
        t1 = loop_filter.solve_t1(phi, 1.0, 0.0, wc)
        assert wc * t1 == pytest.approx(math.tan(math.radians((90 - phi) / 2)), rel=1e-9)


def test_phase_equation_round_trip():
    wc = 2 * math.pi * 1.9e6
    t1 = loop_filter.solve_t1(52.0, 0.8, 0.4, wc)
    x = wc * t1
    phi = math.atan(0.8 / (x * 1.4)) - math.atan(x) - math.atan(0.4 * x)
    assert math.degrees(phi) == pytest.approx(52.0, abs=1e-9)


def test_open_loop_unity_at_crossover(design, point):
    sizing = design.sizing
    gain = point["pump"]["current_a"] * point["oscillator"]["k_rel_per_v"] * point["reference"]["frequency_hz"]
    value = network_gain(1j * sizing.wc, sizing.c1, sizing.c2, sizing.c3, sizing.r2, sizing.r3, gain)
    assert abs(value) == pytest.approx(1.0, abs=1e-6)
    assert 180 + math.degrees(numpy.angle(value)) == pytest.approx(sizing.phase_margin_deg, abs=1e-4)

    # the same check must see a doubled pump or swapped resistors
    doubled = network_gain(1j * sizing.wc, sizing.c1, sizing.c2, sizing.c3, sizing.r2, sizing.r3, 2 * gain)
    swapped = network_gain(1j * sizing.wc, sizing.c1, sizing.c2, sizing.c3, sizing.r3, sizing.r2, gain)
    assert abs(abs(doubled) - 1) > 0.5
    assert abs(abs(swapped) - 1) > 0.05 or abs(180 + math.degrees(numpy.angle(swapped)) - sizing.phase_margin_deg) > 5


def test_network_matches_model_impedance(design):
    sizing = design.sizing
    s = 1j * 2 * math.pi * numpy.geomspace(1e4, 1e8, 9)
    direct = network_gain(s, sizing.c1, sizing.c2, sizing.c3, sizing.r2, sizing.r3, 1.0)
    assert numpy.allclose(loop.continuous_gain(s, sizing.parts, 1.0), direct, rtol=1e-9)


def test_components_give_time_constants(design):
    sizing = design.sizing
    shape = loop.coefficients(sizing.parts)
    assert shape["a0"] == pytest.approx(sizing.a0, rel=1e-9)
    assert shape["a1"] == pytest.approx(sizing.a1, rel=1e-9)
    assert shape["a2"] == pytest.approx(sizing.a2, rel=1e-9)
    assert shape["t1"] == pytest.approx(sizing.t1, rel=1e-9)
    assert shape["t2"] == pytest.approx(sizing.t2, rel=1e-9)
    assert shape["t3"] == pytest.approx(sizing.t3, rel=1e-9)
    assert sizing.t3 == pytest.approx(0.4 * sizing.t1, rel=1e-12)


def test_sampled_targets_met(design, point):
    assert design.bandwidth_hz == pytest.approx(point["loop"]["bandwidth_hz"], rel=1e-4)
    assert design.margin_deg == pytest.approx(point["loop"]["phase_margin_deg"], abs=0.01)


def test_margin_peaks_at_nominal_gain(design, point):
    fref = point["reference"]["frequency_hz"]
    delay = point["loop"]["delay_s"]
    margins = [loop.margin(design.parts, loop.loop_gain(point, scale), fref, delay)[1] for scale in (0.9, 1.0, 1.1)]
    assert margins[1] > margins[0] and margins[1] > margins[2]
    assert margins[1] - min(margins) < 0.2


def test_kit_resistor_known_answer():
    # body 325 x (10 + 0.247) / 0.999 at 0.9985 for 27 C, head 345.83 / 1.1548
    expected = 325 * (1 + 0.514e-3 * -3 + 0.122e-5 * 9) * 10.247 / 0.999 + 345.8312 / 1.1548
    assert loop_filter.high_po_resistance(1.0, 10.0) == pytest.approx(expected, rel=1e-12)
    assert loop_filter.high_po_resistance(1.0, 10.0) == pytest.approx(3628.0, rel=1e-4)


def test_kit_capacitor_known_answer():
    assert loop_filter.mim_capacitance(10.0, 10.0, 3) == pytest.approx(3 * 2e-15 * 10.15 ** 2, rel=1e-12)
    side, units = loop_filter.mim_geometry(54e-12, 2.0, 30.0)
    assert units == 30 and 29.0 < side <= 30.0
