import copy
import json
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
import logic  # noqa: E402
import sv_params  # noqa: E402

PASSED = "lock at n = 16: 25.5 us\ncase lock_16 result pass checks 13 failures 0 window 0 expected 0\n"
FAILED = ("check failed in r4_reference_stop at 29.0 us: locked fell 223.0 ns after the reference stopped\n"
          "case r4_reference_stop result fail checks 16 failures 1 window 1 expected 1\n")


def test_passing_case_is_read():
    result = logic.parse_case(PASSED, "lock_16")
    assert result["failures"] == 0 and result["checks"] == 13 and not result["window_expected"]


def test_failing_case_keeps_its_message():
    result = logic.parse_case(FAILED, "r4_reference_stop")
    assert result["failures"] == 1 and result["window"] == 1 and result["window_expected"]
    assert "223.0 ns" in result["messages"][0]


@pytest.mark.parametrize("text, name", [
    ("", "lock_16"),
    (PASSED, "lock_15"),
    (PASSED.replace("failures 0", "failures 1"), "lock_16"),
    (FAILED.replace("result fail", "result pass"), "r4_reference_stop"),
    (PASSED.replace("checks 13", "checks x"), "lock_16"),
    (PASSED + PASSED, "lock_16"),
])
def test_missing_or_inconsistent_result_raises(text, name):
    with pytest.raises(logic.BenchError):
        logic.parse_case(text, name)


def test_every_case_of_the_bench_is_run():
    text = (ROOT / "tb" / "logic" / "logic_tb.sv").read_text()
    named = set(re.findall(r'^\s*"([\w.\-]+)": \w+\(', text, re.M))
    assert named == set(logic.CASES) | set(logic.RANDOM_CASES)
    assert len(logic.CASES) == len(set(logic.CASES))


def test_hold_offset_is_the_models_static_offset():
    params = sv_params.load(ROOT / "tests" / "cases" / "model_nominal.json")
    state = logic.hold_state(params)
    assert state["band"] == 10 and state["n"] == 16
    # the nominal curve's zero near 0.9 V lies near -46 ps of width; the skew of -17.8 ps comes off
    assert state["offset_s"] == pytest.approx(-28.7e-12, abs=0.2e-12)
    mirrored = copy.deepcopy(params)
    mirrored["pfd"]["skew_s"] = -params["pfd"]["skew_s"]
    assert logic.hold_state(mirrored)["offset_s"] == pytest.approx(state["offset_s"] - 2 * 17.82e-12, abs=1e-15)
    assert logic.hold_state(mirrored)["vctrl_v"] == pytest.approx(state["vctrl_v"])
