import copy
import json
import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import loop  # noqa: E402
import sv_params  # noqa: E402
import sv_run  # noqa: E402
from sv_run import SimulationError  # noqa: E402

NOMINAL = ROOT / "tests" / "cases" / "model_nominal.json"

LOCK_LINE = ("lock summary reason {reason} time_s 3.5e-05 lock_time_s 2.54e-05 streak 500 "
             "frequency_hz 800000000.4 band 10 cal_fail 0 lock_fail 0 locked 1 vctrl_v 0.902 "
             "assertions 2 window 2 band_unknown 0 divide 0 overlap 0 apb_errors 0")


@pytest.fixture
def nominal():
    return json.loads(NOMINAL.read_text())


def step_text(offsets, feedback=None, order=None):
    lines = []
    for index, offset in zip(order or range(len(offsets)), offsets):
        lines.append(f"cycle {index} offset_s {offset:.9e} frequency_hz 800000000.0")
    edges = len(offsets) + 1 if feedback is None else feedback
    lines.append(f"step summary cycles {len(offsets)} feedback {edges} assertions 0 window 0 band 0 divide 0 overlap 0")
    return "\n".join(lines) + "\n"


def test_lock_summary_gives_its_figures():
    result = sv_run.parse_lock("model assertion at 1.0 ns: x\n" + LOCK_LINE.format(reason="locked"), 16)
    assert result["lock_time_s"] == pytest.approx(25.4e-6)
    assert result["band"] == 10 and result["locked"] and not result["cal_fail"]
    assert result["window_assertions"] == 2 and result["assertions"] == 2


def test_lock_run_that_gave_up_has_no_lock_time():
    result = sv_run.parse_lock(LOCK_LINE.format(reason="failed"), 16)
    assert result["lock_time_s"] is None


@pytest.mark.parametrize("text", [
    "",
    LOCK_LINE.format(reason="limit"),
    LOCK_LINE.format(reason="locked").replace("vctrl_v 0.902", "vctrl_v nan"),
    LOCK_LINE.format(reason="locked").replace(" band 10", " band x"),
    LOCK_LINE.format(reason="locked") + "\n" + LOCK_LINE.format(reason="locked"),
])
def test_lock_output_without_a_good_summary_raises(text):
    with pytest.raises(SimulationError):
        sv_run.parse_lock(text, 16)


def test_step_output_keeps_cycle_order_and_sign():
    result = sv_run.parse_step(step_text([1e-9, 0.5e-9, -0.2e-9]), 3)
    assert list(result["offsets_s"]) == pytest.approx([1e-9, 0.5e-9, -0.2e-9])


@pytest.mark.parametrize("text", [
    step_text([1e-9, 0.5e-9]).replace("step summary", "step summery"),
    step_text([1e-9, 0.5e-9], feedback=1),
    step_text([1e-9, 0.5e-9], order=[1, 0]),
    step_text([1e-9, 0.5e-9]).replace("5.000000000e-10", "five"),
])
def test_step_output_that_is_short_or_garbled_raises(text):
    with pytest.raises(SimulationError):
        sv_run.parse_step(text, 2)


def test_missing_simulator_raises(monkeypatch, tmp_path):
    monkeypatch.setattr(sv_run.shutil, "which", lambda name: None)
    with pytest.raises(SimulationError):
        sv_run.build(tmp_path, "step_harness", sv_run.model_sources(), "icarus")


def test_compile_error_raises(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; initial begin x = ; end endmodule\n")
    with pytest.raises(SimulationError):
        sv_run.build(tmp_path, "broken", [broken], "icarus")


def test_garbled_parameters_raise_before_any_run(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text(NOMINAL.read_text()[:300])
    state = {"band": 10, "n": 16, "vin_v": 0.9, "zero_v": 0.9, "vctrl_v": 0.9, "offset_s": 0.0}
    with pytest.raises(sv_params.ParameterError):
        sv_run.step(garbled, state, 5, tmp_path)
    assert not list(tmp_path.glob("*.vvp"))


def test_step_follows_the_sampled_loop_model(nominal, tmp_path):
    # no pump tail, and the control path's pole put far out, so that the discrete loop of
    # model/loop.py applies as it is: charge at the reference edge plus the detector's delay
    # and half the pulse
    params = copy.deepcopy(nominal)
    params["pump"]["tail_fraction"] = 0.0
    params["ring"]["pole_hz"] = 1e12
    # a pump whose pair charge is its up current times the width difference: no static offset
    widths = [-300e-12, -100e-12, 0.0, 100e-12, 300e-12]
    params["pump"]["charge"] = {"vctrl_v": [0.55, 1.15], "width_s": [widths] * 2,
                                "charge_c": [[params["pump"]["up_a"][0] * width for width in widths]] * 2}
    params["pfd"]["skew_s"] = 0.0
    step_s = 200e-12
    vctrl = sv_run.lock_vctrl(params, 10, 800e6)
    state = {"band": 10, "n": 16, "vin_v": vctrl, "zero_v": vctrl, "vctrl_v": vctrl, "offset_s": step_s}
    error = sv_run.step(params, state, 60, tmp_path) / step_s

    grid = params["ring"]["vctrl_v"]
    row = params["ring"]["frequency_hz"][10]
    index = int(numpy.searchsorted(grid, vctrl)) - 1
    kvco = (row[index + 1] - row[index]) / (grid[index + 1] - grid[index])
    gain = params["pump"]["up_a"][0] * kvco / 16
    f = params["filter"]
    parts = loop.Parts(f["c1_f"], f["c2_f"], f["c3_f"] + f["port_f"], f["r2_ohm"], f["r3_ohm"])
    delay = params["pfd"]["delay_s"] + step_s / 2
    expected = loop.step_error(parts, gain, 1 / params["reference_hz"], delay, 60)
    assert numpy.max(numpy.abs(error - expected)) < 0.01
    assert numpy.max(numpy.abs(error - loop.step_error(parts, 2 * gain, 20e-9, delay, 60))) > 0.1
    assert error[1] < error[0] and error.min() < -0.2


def test_static_offset_known_answer():
    widths = [-300e-12, -60e-12, -20e-12, 20e-12, 300e-12]
    shifted = [width + 40e-12 for width in widths]
    params = {"pfd": {"skew_s": -10e-12},
              "pump": {"charge": {"vctrl_v": [0.55, 1.15], "width_s": [widths, shifted],
                                  "charge_c": [[1e-4 * (width + 30e-12) for width in widths],
                                               [1e-4 * (width + 10e-12) for width in shifted]]}}}
    # zero widths of -30 and -10 ps, the skew taken off
    assert sv_run.static_offset(params, 0.55) == pytest.approx(-20e-12, abs=1e-18)
    assert sv_run.static_offset(params, 1.15) == pytest.approx(0.0, abs=1e-18)
    assert sv_run.static_offset(params, 0.85) == pytest.approx(-10e-12, abs=1e-18)
    assert sv_run.static_offset(params, 0.40) == pytest.approx(-20e-12, abs=1e-18)
    params["pump"]["charge"]["charge_c"][0] = [abs(value) + 1e-18 for value in params["pump"]["charge"]["charge_c"][0]]
    with pytest.raises(ValueError):
        sv_run.static_offset(params, 0.55)


def test_model_holds_its_frequency_in_lock(nominal, tmp_path):
    vctrl = sv_run.lock_vctrl(nominal, 10, 800e6)
    state = {"band": 10, "n": 16, "vin_v": vctrl, "zero_v": vctrl, "vctrl_v": vctrl}
    # the models' own static offset is the measured curve's zero, less the detector's skew
    expected = sv_run.static_offset(nominal, vctrl)
    assert -40e-12 < expected < -15e-12
    settling = sv_run.step_run(nominal, dict(state, offset_s=expected + 20e-12), 300, tmp_path / "settle")
    static = float(numpy.mean(settling["offsets_s"][-20:]))
    assert static == pytest.approx(expected, abs=0.1e-12)
    # the filter starts at rest, without the ripple of the pump's pulses and their correction
    # charge, and takes about 50 cycles to settle into it
    run = sv_run.step_run(nominal, dict(state, offset_s=static), 200, tmp_path / "hold")
    assert numpy.max(numpy.abs(run["frequencies_hz"][50:] - 800e6)) < 50
    assert numpy.max(numpy.abs(run["offsets_s"][50:] - static)) < 2e-15
    assert run["assertions"] == 0


def test_lock_from_power_up(nominal, tmp_path):
    result = sv_run.lock_time(nominal, 16, tmp_path, simulator="icarus", hold_cycles=100)
    assert 20e-6 < result["lock_time_s"] < 40e-6
    assert result["band"] == 10 and result["locked"] and not result["cal_fail"]
    assert result["vctrl_v"] == pytest.approx(sv_run.lock_vctrl(nominal, 10, 800e6), abs=2e-3)
    assert result["assertions"] == 0 and result["apb_errors"] == 0
