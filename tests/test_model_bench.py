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


# held runs

@pytest.mark.parametrize("target, ends", [(790e6, [0.55]), (810e6, [1.15]), (801e6, [0.55, 1.15]), (700e6, [0.55]), (900e6, [1.15])])
def test_held_ends_follow_the_side_of_the_middle(target, ends):
    # 760 and 840 MHz at 0.75 and 0.95 V: 800 MHz at 0.85 V, the middle
    assert model.held_ends([760e6, 840e6], target) == ends


@pytest.mark.parametrize("inner", [[840e6, 760e6], [800e6, 800e6], [0.0, 800e6]])
def test_held_ends_refuse_a_band_that_does_not_rise(inner):
    with pytest.raises(model.BenchError):
        model.held_ends(inner, 800e6)


def curved(frequency, slope, curve):
    return [frequency + slope * (level - 0.85) + curve * (level - 0.85) ** 2 for level in model.HELD_LEVELS]


@pytest.mark.parametrize("frequency, ends", [(830e6, [0.55]), (770e6, [1.15])])
def test_held_loop_on_three_levels_matches_four(frequency, ends):
    corner = NOMINAL["corner"]
    row = curved(frequency, 480e6, -300e6)
    full = model.held_loop(NOMINAL, 16, row, corner["temp"], corner["vdd"])
    levels = sorted(model.HELD_INNER + ends)
    part = model.held_loop(NOMINAL, 16, [row[model.HELD_LEVELS.index(level)] for level in levels], corner["temp"], corner["vdd"],
                           levels)
    assert part == full
    assert model.held_ends(row[1:3], 16 * 50e6) == ends


def test_held_loop_refuses_levels_that_its_vctrl_needs_but_were_not_run():
    corner = NOMINAL["corner"]
    row = curved(770e6, 480e6, -300e6)
    # the target lies above 0.85 V, so its nearest levels take 1.15 V, not 0.55 V
    with pytest.raises(model.BenchError):
        model.held_loop(NOMINAL, 16, row[:3], corner["temp"], corner["vdd"], model.HELD_LEVELS[:3])
    # beyond the levels run on the side of the end that was left out
    with pytest.raises(model.BenchError):
        model.held_loop(NOMINAL, 16, curved(600e6, 480e6, 0)[:3], corner["temp"], corner["vdd"], model.HELD_LEVELS[:3])
    assert not model.held_loop(NOMINAL, 16, curved(1000e6, 480e6, 0)[:3], corner["temp"], corner["vdd"],
                               model.HELD_LEVELS[:3])["inside"]


def test_moved_point_scales_with_the_supply(monkeypatch):
    monkeypatch.setattr(model.sim, "corner", lambda: {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27.0})
    assert model.moved_point({"vdd": 1.8, "vctrl": 0.9}, 1.71) == pytest.approx({"vdd": 1.71, "vctrl": 0.855})


# lock runs

def lock(band=10, locked=True, assertions=0):
    return {"lock_time_s": 25e-6 if locked else None, "band": band, "band_assertions": assertions}


def test_check_run_passes_a_lock_in_a_measured_band(tmp_path):
    model.check_run(lock(10), [10, 11], tmp_path, 16)
    model.check_run(lock(3, locked=False), [10, 11], tmp_path, 16)


def test_check_run_refuses_a_lock_in_a_band_not_measured_over_the_window(tmp_path):
    with pytest.raises(model.BenchError, match="band 9"):
        model.check_run(lock(9), [10, 11], tmp_path, 16)


def test_check_run_names_the_unfitted_band_from_the_log(tmp_path):
    (tmp_path / "lock_16.log").write_text("model assertion at 4081.000000 ns: band 13 has no fitted ring row\n"
                                          "lock summary reason failed\n")
    with pytest.raises(model.BenchError, match="band 13 with no fitted row"):
        model.check_run(lock(10, assertions=1), [10], tmp_path, 16)
    assert model.unfitted_bands(tmp_path, 16) == [13]
    with pytest.raises(OSError):
        model.unfitted_bands(tmp_path, 12)


def test_held_rows_run_the_inner_levels_then_the_ends_that_each_n_needs(monkeypatch, tmp_path):
    # band 10 at 760 and 840 MHz: 750 MHz lies under the middle, 850 MHz above it
    inner = {(band, level): value for band in (10, 11) for level, value in zip(model.HELD_INNER, (760e6, 840e6))}
    asked = {}

    def held_inner(bands, temp, vdd, rows, where, point):
        asked["inner"] = bands
        (where / "ring.log").write_text("Initial Transient Solution\n---------\n\nNode    Voltage\n----    -------\n"
                                        "vdd     1.71\nvctrl   0.75\n\n")
        return inner

    def held_outer(found, needs, temp, vdd, where, point):
        asked.update(needs=needs, point=point)
        return {(band, level): 1.0 for band, levels in needs.items() for level in levels}

    monkeypatch.setattr(model, "held_inner", held_inner)
    monkeypatch.setattr(model, "held_outer", held_outer)
    table = model.held_rows({15: [10], 17: [10, 11]}, 105.0, 1.71, None, tmp_path, {"vdd": 1.8})
    assert asked["inner"] == [10, 11]
    assert asked["needs"] == {10: [0.55, 1.15], 11: [1.15]}
    # the ends start from the inner run's own operating point at this temperature and supply
    assert asked["point"] == {"vdd": 1.71, "vctrl": 0.75}
    assert table[(10, 0.55)] == 1.0 and table[(11, 0.95)] == 840e6
