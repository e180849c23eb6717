import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))
import crossings  # noqa: E402


def status(rows, name):
    return next(row[-1] for row in rows if row[0] == name)


def test_block_target_inside_and_outside_its_bounds():
    assert status(crossings.judge({"edge_rise_ps": 65.0, "edge_fall_ps": 49.9}, "phase_buffer", {}), "edge_rise_ps") == "met"
    assert status(crossings.judge({"edge_rise_ps": 65.0, "edge_fall_ps": 49.9}, "phase_buffer", {}), "edge_fall_ps") == "not met"
    assert status(crossings.judge({"edge_rise_ps": 80.1, "edge_fall_ps": 50.0}, "phase_buffer", {}), "edge_rise_ps") == "not met"


def test_signed_bounds_both_ways():
    assert status(crossings.judge({"vctrl_error_mv": -9.9}, "preset", {}), "vctrl_error_mv") == "met"
    assert status(crossings.judge({"vctrl_error_mv": -10.1}, "preset", {}), "vctrl_error_mv") == "not met"
    assert status(crossings.judge({"vctrl_error_mv": 10.1}, "preset", {}), "vctrl_error_mv") == "not met"


def test_missing_figure_is_not_a_pass():
    rows = crossings.judge({}, "ring_start", {})
    assert status(rows, "start_ns_worst") == "missing"
    rows = crossings.judge({}, "tuning", {"range_low": "met"})
    assert status(rows, "low_mhz") == "missing"


def test_rows_take_the_verdict_signoff_left():
    rows = crossings.judge({"low_mhz": 300.0, "high_mhz": 900.0, "overlap_pct": 20.0}, "tuning",
                           {"range_low": "met", "range_high": "missed"})
    assert status(rows, "low_mhz") == "met"
    assert status(rows, "high_mhz") == "missed"
    assert status(rows, "overlap_pct") == "no signoff verdict"


def test_repeated_spur_keeps_the_largest(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    (tmp_path / "ss_cold").mkdir()
    for order in ("-97.5\n-89.0", "-89.0\n-97.5"):
        first, second = order.split("\n")
        (tmp_path / "ss_cold" / "pump.log").write_text(f"$ python3 bench/pump.py\nspur_dbc = {first}\nspur_dbc = {second}\nexit = 0\n")
        found, _, code, _ = crossings.figures("ss_cold", "pump")
        assert found["spur_dbc"] == pytest.approx(-89.0)
        assert code == 0


def test_a_bench_that_was_not_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    with pytest.raises(FileNotFoundError):
        crossings.figures("ss_cold", "pfd")
