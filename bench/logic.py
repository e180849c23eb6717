#!/usr/bin/env python3
"""Logic bench: the reset test, then the self-checking bench of pll_ctrl closed around the
real-number models with the nominal parameters of tests/cases/model_nominal.json.

The bench runs in Verilator, once with rtl/sync_bit.sv and once with tb/logic/sync_bit_random.sv.
The hold case of the model (design review R11) runs the step harness in Icarus at 1 fs and again at
1 ps, where it is expected to fail.
"""
import argparse
import concurrent.futures
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
import reset_test  # noqa: E402
import sv_params  # noqa: E402
import sv_run  # noqa: E402

PARAMETERS = ROOT / "tests" / "cases" / "model_nominal.json"
BENCH = ROOT / "tb" / "logic" / "logic_tb.sv"
RANDOM_SYNC = ROOT / "tb" / "logic" / "sync_bit_random.sv"
CONFIG = ROOT / "tb" / "logic" / "lint.vlt"
PARALLEL = 2

CASES = ["lock_12", "lock_13", "lock_14", "lock_15", "lock_16", "sequence",
         "r1_count_0.50", "r1_count_0.99", "r1_count_1.01", "r1_count_1.50", "r1_count_2.00",
         "r1_offset_-200ps", "r1_offset_-60ps", "r1_offset_0ps", "r1_offset_60ps", "r1_offset_200ps",
         "r3_band0_fast", "r3_band15_slow", "r4_reference_stop", "r10_compliance", "n_change", "r18_dead_ring"]
RANDOM_CASES = ["r16_random_sync", "r4_reference_stop"]

# the model started in lock at N = 16, its feedback at the models' static offset; the filter starts at
# rest, without the ripple of the pump's pulses and their correction charge, and is judged once it has
# settled into it
HOLD_N = 16
HOLD_SETTLE = 50
HOLD_CYCLES = 1000
HOLD_LIMIT_HZ = 50.0

RESULT = re.compile(r"case (\S+) result (pass|fail) checks (\d+) failures (\d+) window (\d+) expected ([01])")


class BenchError(RuntimeError):
    pass


def folder():
    base = os.environ.get("SIGNOFF_DIR")
    path = pathlib.Path(base) / "logic" if base else ROOT / "build" / "run" / "logic"
    path.mkdir(parents=True, exist_ok=True)
    return path


def logic_binary(where, sync_bit=None):
    extra = [CONFIG, BENCH]
    return sv_run.logic_build(where, "logic_tb", extra, "verilator", sync_bit)


def run_case(command, params, name, where, build=""):
    output = sv_run._run(command + [f"+model_params={params}", f"+case={name}"], where, f"case {name}")
    (pathlib.Path(where) / f"{name}.log").write_text(output)
    return parse_case(output, name) | {"label": f"{name} ({build})" if build else name}


def parse_case(output, name):
    """A case's checks and failures from its result line, cross-checked with its messages."""
    found = [RESULT.fullmatch(line.strip()) for line in output.splitlines() if line.startswith("case ")]
    if len(found) != 1 or found[0] is None or found[0].group(1) != name:
        raise BenchError(f"case {name}: no result line")
    _, result, checks, failures, window, expected = found[0].groups()
    failed = [line.strip() for line in output.splitlines() if line.startswith("check failed")]
    if int(failures) != len(failed) or (result == "pass") != (int(failures) == 0):
        raise BenchError(f"case {name}: result line disagrees with the checks it printed")
    return {"name": name, "checks": int(checks), "failures": int(failures), "window": int(window),
            "window_expected": expected == "1", "messages": failed}


def hold_state(params):
    """Lock point of N = 16 in the band the search keeps, with the models' static offset there."""
    target = HOLD_N * params["reference_hz"]
    vmid = params["bias"]["vmid_v"]
    band = min(range(16), key=lambda code: abs(sv_run.ring_frequency(params, code, vmid) - target))
    vctrl = sv_run.lock_vctrl(params, band, target)
    offset = sv_run.static_offset(params, vctrl)
    return {"band": band, "n": HOLD_N, "vin_v": vctrl, "zero_v": vctrl, "vctrl_v": vctrl, "offset_s": offset}


def hold_case(params, where, precision):
    state = hold_state(params)
    run = sv_run.step_run(params, state, HOLD_SETTLE + HOLD_CYCLES, pathlib.Path(where) / precision, "icarus", precision)
    worst = float(abs(run["frequencies_hz"][HOLD_SETTLE:] - HOLD_N * params["reference_hz"]).max())
    return worst, run["assertions"]


def main():
    argparse.ArgumentParser(description=__doc__.splitlines()[0]).parse_args()
    where = folder()
    params = sv_params.load(PARAMETERS)
    data = sv_params.write(params, where / "model_nominal.params", "tests/cases/model_nominal.json")

    log = reset_test.run(where / "reset")
    unknowns = reset_test.unknowns(log)

    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        plain = pool.submit(logic_binary, where / "plain")
        random = pool.submit(logic_binary, where / "random", RANDOM_SYNC)
        plain, random = plain.result(), random.result()

        jobs = [pool.submit(run_case, plain, data, name, where / "plain") for name in CASES]
        jobs += [pool.submit(run_case, random, data, name, where / "random", "random sync") for name in RANDOM_CASES]
        fine = pool.submit(hold_case, params, where / "hold", "1fs")
        coarse = pool.submit(hold_case, params, where / "hold", "1ps")
        results = [job.result() for job in jobs]
        fine_hz, fine_assertions = fine.result()
        coarse_hz, _ = coarse.result()

    failures = 0
    lines = []
    for result in results:
        failures += result["failures"]
        note = ", vctrl left its window as expected" if result["window_expected"] and result["window"] else ""
        if result["failures"]:
            lines.append(f"case {result['label']}: fail, {result['failures']} of {result['checks']} checks failed{note}")
            lines += [f"  {message}" for message in result["messages"]]
        else:
            lines.append(f"case {result['label']}: pass, {result['checks']} checks{note}")

    held = fine_hz <= HOLD_LIMIT_HZ and fine_assertions == 0
    failures += 0 if held else 1
    lines.append(f"case r11_hold: {'pass' if held else 'fail'}, worst {fine_hz:.1f} Hz over "
                 f"{HOLD_CYCLES} reference cycles after {HOLD_SETTLE} at 1 fs (limit {HOLD_LIMIT_HZ:.0f} Hz)")
    shown = coarse_hz > HOLD_LIMIT_HZ
    failures += 0 if shown else 1
    lines.append(f"case r11_hold_1ps: {'fails as expected' if shown else 'fail, the 1 ps run did not fail'}, "
                 f"worst {coarse_hz:.1f} Hz at 1 ps precision")

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    for line in lines:
        print(line)
    print(f"cpu_s = {reset_test.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, sv_run.SimulationError, sv_params.ParameterError, reset_test.ResetTestError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
