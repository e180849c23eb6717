import copy
import json
import math
import pathlib
import shutil
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import sv_params  # noqa: E402
import sv_run  # noqa: E402
from sv_params import ParameterError  # noqa: E402

NOMINAL = pathlib.Path(__file__).resolve().parent / "cases" / "model_nominal.json"
# the nominal pump's charge: its level count, a point count and a level a level, and 12 widths and charges each
CHARGE_LINES = 1 + 3 + 3 + 2 * 3 * 12


@pytest.fixture
def data():
    return json.loads(NOMINAL.read_text())


def test_nominal_set_reads_with_every_band(data):
    params = sv_params.load(NOMINAL)
    assert len(params["ring"]["frequency_hz"]) == 16
    assert params["ring"]["frequency_hz"][10][3] == pytest.approx(774.95e6)
    assert params["filter"]["c2_f"] == pytest.approx(55.8e-12)
    assert sv_params.load(data) == params


def test_data_file_lists_values_in_reading_order(data, tmp_path):
    path = sv_params.write(sv_params.load(data), tmp_path / "model.params", "a test")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# written by model/sv_params.py")
    pairs = [line.split() for line in lines[1:]]
    names = [name for name, _ in pairs]
    assert names[:5] == ["format", "reference_hz", "vdd_v", "ring.points", "ring.vctrl_v.0"]
    assert names[-1] == "end"
    values = {name: float(value) for name, value in pairs}
    assert values["ring.points"] == 7
    assert values["ring.frequency_hz.15.6"] == pytest.approx(1432.78e6)
    assert values["ring.frequency_hz.0.0"] == pytest.approx(331.35e6)
    assert values["pump.down_a.2"] == pytest.approx(99.911e-6)
    assert values["filter.r3_ohm"] == 16530.0
    assert len(names) == len(set(names)) == 3 + 1 + 7 + 16 * 7 + 2 + 4 + 1 + 3 * 3 + 3 + CHARGE_LINES + 4 + 1 + 6 + 1


def test_garbled_json_is_refused(tmp_path):
    text = NOMINAL.read_text()
    broken = tmp_path / "broken.json"
    broken.write_text(text[: len(text) // 2])
    with pytest.raises(ParameterError):
        sv_params.load(broken)
    with pytest.raises(ParameterError):
        sv_params.load(tmp_path / "absent.json")


def test_non_finite_text_is_refused(tmp_path):
    text = NOMINAL.read_text().replace('"preset_ohm": 1650.0', '"preset_ohm": NaN')
    path = tmp_path / "nan.json"
    path.write_text(text)
    with pytest.raises(ParameterError):
        sv_params.load(path)


def test_signed_tail_and_leak_are_kept(data):
    data["pump"]["tail_fraction"] = -0.0016
    data["pump"]["leak_a"] = -1.3e-11
    params = sv_params.load(data)
    assert params["pump"]["tail_fraction"] == -0.0016 and params["pump"]["leak_a"] == -1.3e-11


@pytest.mark.parametrize("change", [
    lambda d: d["filter"].pop("c1_f"),
    lambda d: d.pop("reference_hz"),
    lambda d: d["corner"].pop("vdd"),
    lambda d: d["ring"]["frequency_hz"].pop(),
    lambda d: d["ring"]["frequency_hz"][3].pop(),
    lambda d: d["ring"]["vctrl_v"].reverse(),
    lambda d: d["pump"]["vctrl_v"].__setitem__(1, 0.55),
    lambda d: d["pump"].__setitem__("up_a", [100e-6, 100e-6]),
    lambda d: d["pfd"].__setitem__("reset_s", math.inf),
    lambda d: d["pfd"].__setitem__("window_s", 0.2e-9),
    lambda d: d["bias"].__setitem__("fast_error", True),
    lambda d: d["divider"].__setitem__("latency_s", "0.4e-9"),
    lambda d: d["filter"].__setitem__("r2_ohm", -3990.0),
    lambda d: d["pump"].__setitem__("tail_fraction", 1.5),
    lambda d: d["pump"].__setitem__("tail_fraction", -1.0),
    lambda d: d["ring"]["frequency_hz"][7].__setitem__(2, 0.0),
])
def test_bad_values_are_refused(data, change):
    broken = copy.deepcopy(data)
    change(broken)
    with pytest.raises(ParameterError):
        sv_params.load(broken)


# bands that were not fitted

def lone_band(data, band=10):
    data["ring"]["frequency_hz"] = [row if code == band else None for code, row in enumerate(data["ring"]["frequency_hz"])]
    return data


def test_unfitted_rows_are_kept_and_written_as_zero(data, tmp_path):
    params = sv_params.load(lone_band(data))
    assert sv_params.fitted_bands(params) == [10]
    assert params["ring"]["frequency_hz"][3] is None
    assert params["ring"]["frequency_hz"][10][3] == pytest.approx(774.95e6)
    lines = sv_params.write(params, tmp_path / "model.params", "a test").read_text().splitlines()
    assert lines[1].startswith("# ring rows of bands 0 1 2 3 4 5 6 7 8 9 11 12 13 14 15 were not fitted")
    values = {name: float(value) for name, value in (line.split() for line in lines if not line.startswith("#"))}
    assert values["ring.frequency_hz.9.0"] == 0.0 and values["ring.frequency_hz.11.6"] == 0.0
    assert values["ring.frequency_hz.10.3"] == pytest.approx(774.95e6)
    assert len(values) == 3 + 1 + 7 + 16 * 7 + 2 + 4 + 1 + 3 * 3 + 3 + CHARGE_LINES + 4 + 1 + 6 + 1


@pytest.mark.parametrize("change", [
    lambda d: d["pump"].pop("charge"),
    lambda d: d["pump"]["charge"]["vctrl_v"].pop(),
    lambda d: d["pump"]["charge"]["width_s"][1].reverse(),
    lambda d: d["pump"]["charge"]["charge_c"][2].pop(),
    lambda d: d["pump"]["charge"]["charge_c"][0].__setitem__(0, 1e-15),
    lambda d: d["pump"]["charge"]["charge_c"][0].__setitem__(4, float("nan")),
    lambda d: d["pfd"].pop("skew_s"),
    lambda d: d["pfd"].__setitem__("skew_s", 400e-12),
])
def test_garbled_charge_or_skew_is_refused(data, change):
    change(data)
    with pytest.raises(ParameterError):
        sv_params.load(data)


def test_charge_lines_in_reading_order(data, tmp_path):
    lines = sv_params.write(sv_params.load(data), tmp_path / "model.params", "a test").read_text().splitlines()
    names = [line.split()[0] for line in lines if not line.startswith("#")]
    start = names.index("pump.charge.levels")
    assert names[start - 1] == "pump.leak_a"
    assert names[start + 1:start + 4] == [f"pump.charge.points.{level}" for level in range(3)]
    assert names[start + 7] == "pump.charge.width_s.0.0" and names[start + 7 + 36] == "pump.charge.charge_c.0.0"
    assert names[names.index("pfd.delay_s") + 1] == "pfd.skew_s"


@pytest.mark.parametrize("change", [
    lambda d: d["ring"].__setitem__("frequency_hz", [None] * 16),
    lambda d: d["ring"]["frequency_hz"].__setitem__(10, "none"),
    lambda d: d["ring"]["frequency_hz"].__setitem__(10, [None] * 7),
    lambda d: d["ring"]["frequency_hz"].pop(3),
])
def test_unfitted_rows_that_are_garbled_are_refused(data, change):
    broken = lone_band(data)
    change(broken)
    with pytest.raises(ParameterError):
        sv_params.load(broken)


def ring_harness(tmp_path, params, unfitted, fitted):
    sources = [sv_run.SV / "pll_model_pkg.sv", sv_run.SV / "ring_model.sv", NOMINAL.parent / "ring_band_harness.sv"]
    command = sv_run.build(tmp_path, "ring_band_harness", sources, "icarus")
    path = sv_params.write(params, tmp_path / "model.params", "a test")
    output = sv_run._run(command + [f"+model_params={path}", f"+unfitted={unfitted}", f"+fitted={fitted}"], tmp_path, "ring run")
    found = {}
    for line in output.splitlines():
        if line.startswith("band "):
            words = line.split()
            found[int(words[1])] = (int(words[3]), int(words[5]))
    return found


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_ring_model_refuses_an_unfitted_band(data, tmp_path):
    found = ring_harness(tmp_path, sv_params.load(lone_band(data)), 3, 10)
    # no edges and one band assertion in band 3; band 10 then runs near its 775 MHz at 0.85 V
    assert found[3] == (0, 1)
    assert 70 <= found[10][0] <= 78 and found[10][1] == 1


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_ring_model_runs_every_fitted_band(data, tmp_path):
    found = ring_harness(tmp_path, sv_params.load(data), 3, 10)
    assert 50 <= found[3][0] <= 53 and found[3][1] == 0
    assert found[10][1] == 0


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_step_run_in_an_unfitted_band_fails(data, tmp_path):
    params = lone_band(data)
    state = {"band": 3, "n": 16, "vin_v": 0.9, "zero_v": 0.9, "vctrl_v": 0.9, "offset_s": 50e-12}
    with pytest.raises(sv_run.SimulationError):
        sv_run.step_run(params, state, 5, tmp_path)
