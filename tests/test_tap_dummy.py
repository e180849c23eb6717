import re

import pytest

import area
import control_path
import sim
import tuning

PRESCALER = sim.ROOT / "build" / "cells" / "prescaler.spice"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

SAMPLE = """.subckt sample clk d q vdd vss
XM1 q clk mid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1
+ m=1
XM2 q clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=2 $ two
XM3 clk d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.0
.ends
"""


def devices(text, cell):
    """[(drain, gate, source, body, model, W, L)] of the MOS devices of subcircuit CELL in TEXT, one for each of m."""
    body = re.search(rf"(?ims)^\.subckt {cell}\b.*?^\.ends", re.sub(r"\n\+", " ", text))
    if not body:
        raise ValueError(f"no subcircuit {cell}")
    found = []
    for line in body.group(0).splitlines()[1:]:
        words = line.split()
        if not words or words[0][0].lower() != "x":
            continue
        sizes = {key.lower(): float(value) for key, value in re.findall(r"\b([WLwl])=(\S+)", line)}
        if len(words) < 6 or set(sizes) != {"w", "l"}:
            raise ValueError(f"unread device line: {line}")
        count = re.search(r"\bm=(\d+)\b", line)
        found += [(*(word.lower() for word in words[1:6]), sizes["w"], sizes["l"])] * (int(count.group(1)) if count else 1)
    if not found:
        raise ValueError(f"{cell} holds no device")
    return found


def gate_load(text, cell, node):
    """Sorted (model, W, L) of every device of CELL whose gate is NODE."""
    return sorted((model, width, length) for _, gate, _, _, model, width, length in devices(text, cell) if gate == node)


@pytest.fixture(scope="module")
def prescaler():
    if not PRESCALER.exists():
        pytest.fail(f"{PRESCALER} is missing; make netlist")
    return PRESCALER.read_text()


def test_gate_load_known_answer():
    assert gate_load(SAMPLE, "sample", "clk") == [(NFET, 0.42, 0.15), (NFET, 0.42, 0.15), (PFET, 1.0, 0.15)]
    assert gate_load(SAMPLE, "sample", "d") == [(NFET, 2.0, 0.15)]


@pytest.mark.parametrize("text", ["", SAMPLE.replace("W=0.42", ""), SAMPLE.replace(".subckt sample", ".subckt other")])
def test_gate_load_refuses(text):
    with pytest.raises(ValueError):
        gate_load(text, "sample", "clk")


def test_dummy_presents_the_prescaler_clock_input(prescaler):
    clock = gate_load(prescaler, "prescaler", "clk")
    assert gate_load(tuning.TAP_DUMMY.read_text(), "tap_dummy", "in") == clock
    assert sum(width for _, width, _ in clock) == pytest.approx(10.11)


def test_dummy_against_a_changed_prescaler(prescaler):
    narrower = prescaler.replace("XMP4 f1_y clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.65", "XMP4 f1_y clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5")
    assert narrower != prescaler
    assert gate_load(tuning.TAP_DUMMY.read_text(), "tap_dummy", "in") != gate_load(narrower, "prescaler", "clk")


def test_dummy_area_is_the_clock_inputs(prescaler):
    clock = sum(area.device_area(model, {"w": width, "l": length}) for model, width, length in gate_load(prescaler, "prescaler", "clk"))
    assert area.device_total(tuning.TAP_DUMMY.read_text(), "tap_dummy") == pytest.approx(clock)


def test_dummy_channels_sit_on_their_rails():
    for drain, gate, source, body, model, _, _ in devices(tuning.TAP_DUMMY.read_text(), "tap_dummy"):
        rail = "vdd" if model == PFET else "vss"
        assert (drain, gate, source, body) == (rail, "in", rail, rail)


def test_core_loads_taps_one_to_seven_with_the_dummy():
    core = sim.core_text()
    assert len(re.findall(r"(?im)^\.subckt tap_dummy\b", core)) == 1
    dummies = re.findall(r"(?im)^x\S+ (tap\d) vdd vss tap_dummy$", core)
    assert sorted(dummies) == [f"tap{k}" for k in range(1, 8)]


def test_tuning_loads_match_the_core(monkeypatch):
    monkeypatch.setattr(tuning, "have", lambda cell: True)
    lines = tuning.loads().splitlines()
    assert lines.count(f".include {tuning.TAP_DUMMY}") == 1
    dummies = [line.split()[1] for line in lines if line.endswith(" tap_dummy")]
    assert dummies == [f"tap{k}" for k in range(1, 8)]
    assert "xpre tap0 0 prescaled vbuf 0 prescaler" in lines


def test_control_path_keeps_one_definition(monkeypatch):
    monkeypatch.setattr(tuning, "have", lambda cell: True)
    include = f".include {tuning.TAP_DUMMY}"
    assert include in control_path.deck(11, 0.85, netlist="").splitlines()
    assert include not in control_path.deck(11, 0.85, netlist=sim.core_text()).splitlines()
