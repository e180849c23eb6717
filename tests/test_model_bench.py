import importlib.util
import json
import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

# bench/model.py by its path, because the folder model/ shares its name
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model.py")
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)

NOMINAL = json.loads((pathlib.Path(__file__).resolve().parent / "cases" / "model_nominal.json").read_text())


def test_held_conditions_leave_out_the_corner_itself():
    assert len(model.held_conditions(27.0, 1.8)) == 4
    assert (105.0, 1.71) not in model.held_conditions(105.0, 1.71)
    assert len(model.held_conditions(-40.0, 1.89)) == 3


def test_edge_scale_puts_the_band_where_asked():
    vmid = NOMINAL["bias"]["vmid_v"]
    base = numpy.interp(vmid, NOMINAL["ring"]["vctrl_v"], NOMINAL["ring"]["frequency_hz"][15])
    scale = model.edge_scale(NOMINAL, 15, 0.96, 16)
    assert scale * base == pytest.approx(0.96 * 800e6)
    assert model.edge_scale(NOMINAL, 0, 1.04, 12) * numpy.interp(vmid, NOMINAL["ring"]["vctrl_v"], NOMINAL["ring"]["frequency_hz"][0]) \
        == pytest.approx(1.04 * 600e6)


def row_through(frequency, slope):
    return [frequency + slope * (level - 0.85) for level in model.HELD_LEVELS]


def test_held_loop_finds_the_control_voltage_and_gain():
    corner = NOMINAL["corner"]
    row = row_through(800e6, 480e6)
    found = model.held_loop(NOMINAL, 16, row, corner["temp"], corner["vdd"])
    assert found["inside"]
    assert found["vctrl_v"] == pytest.approx(0.85, abs=1e-6)
    assert found["k_rel_per_v"] == pytest.approx(0.6, rel=1e-6)
    faster = model.held_loop(NOMINAL, 16, row_through(850e6, 480e6), corner["temp"], corner["vdd"])
    assert faster["vctrl_v"] == pytest.approx(0.85 - 50 / 480, abs=1e-6)


def test_held_loop_gain_moves_the_bandwidth_up():
    corner = NOMINAL["corner"]
    low = model.held_loop(NOMINAL, 16, row_through(800e6, 400e6), corner["temp"], corner["vdd"])
    high = model.held_loop(NOMINAL, 16, row_through(800e6, 600e6), corner["temp"], corner["vdd"])
    assert high["bandwidth_hz"] > low["bandwidth_hz"]


@pytest.mark.parametrize("frequency", [1000e6, 600e6])
def test_held_loop_outside_the_window_either_way(frequency):
    # the held levels span the window, so a target beyond either end needs vctrl outside it
    corner = NOMINAL["corner"]
    found = model.held_loop(NOMINAL, 16, row_through(frequency, 300e6), corner["temp"], corner["vdd"])
    assert not found["inside"]
