#!/usr/bin/env python3
"""The real-number models fitted at the corner, and the loop's rows that they carry.

For every N the logic and the models start from power-up with the filter at 0 V. The band and
control voltage where that run locks give the bandwidth and phase margin, and the same band held
at the other temperature and supply extremes of the range gives them again.
"""
import concurrent.futures
import json
import os
import pathlib
import subprocess
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
import area  # noqa: E402
import fit  # noqa: E402
import loop  # noqa: E402
import loop_filter  # noqa: E402
import sim  # noqa: E402
import sv_run  # noqa: E402
import tuning  # noqa: E402

REFERENCE = 50e6
DIVIDES = (12, 13, 14, 15, 16)
WINDOW = (0.55, 1.15)

# temperature and supply extremes of the range, at this corner's process and passives
EXTREMES = ((-40.0, 1.71), (-40.0, 1.89), (105.0, 1.71), (105.0, 1.89))
HELD_LEVELS = [0.55, 0.75, 0.95, 1.15]

# ring shifted so that the target lies 4 % beyond the extreme band at vmid, reached only
# through vctrl: the fastest band slow at ss, the slowest band fast at ff
EDGE_CASES = {"ss": (16, 15, 0.96), "ff": (12, 0, 1.04)}


class BenchError(RuntimeError):
    pass


def held_conditions(temp, vdd):
    return [extreme for extreme in EXTREMES if not (abs(extreme[0] - temp) < 0.5 and abs(extreme[1] - vdd) < 1e-3)]


def held_rows(bands, temp, vdd, params, where):
    """Frequency of each of BANDS at HELD_LEVELS, at TEMP and VDD, one transient a level."""
    ring = params["ring"]
    slowest = {band: 1.4 / numpy.interp(HELD_LEVELS[0], ring["vctrl_v"], ring["frequency_hz"][band]) for band in bands}
    where.mkdir(parents=True, exist_ok=True)
    mhz, _ = tuning.sweep(HELD_LEVELS, sorted(bands), "held", where, slowest, sim.moved_models(temp, vdd))
    return {band: [mhz[(band, level)] * 1e6 for level in HELD_LEVELS] for band in bands}


def held_loop(params, n, row, temp, vdd):
    """Bandwidth and margin with the band's ring row measured at TEMP and VDD.

    The pump current follows vdd / R of res_high_po and the filter's resistors follow their
    temperature coefficient; the capacitors, the detector and the control-path pole keep this
    corner's values."""
    target = n * params["reference_hz"]
    if not row[0] < target < row[-1]:
        return {"vctrl_v": float("nan"), "inside": False}
    vctrl = float(numpy.interp(target, row, HELD_LEVELS))
    for _ in range(20):
        frequency, slope = loop.ring_point(HELD_LEVELS, row, vctrl)
        vctrl = float(numpy.clip(vctrl - (frequency - target) / slope, HELD_LEVELS[0], HELD_LEVELS[-1]))
    frequency, kvco = loop.ring_point(HELD_LEVELS, row, vctrl)
    corner = params["corner"]
    resistance = loop_filter.resistor_temperature_factor(temp) / loop_filter.resistor_temperature_factor(corner["temp"])
    pump = params["pump"]
    current = float(numpy.interp(vctrl, pump["vctrl_v"], (numpy.asarray(pump["up_a"]) + numpy.asarray(pump["down_a"])) / 2))
    current *= vdd / corner["vdd"] / resistance
    parts = loop.fitted_parts(params)._replace(r2=params["filter"]["r2_ohm"] * resistance, r3=params["filter"]["r3_ohm"] * resistance)
    delay = params["pfd"]["delay_s"] + params["divider"]["latency_s"]
    bandwidth, phase = loop.margin(parts, current * kvco / n, params["reference_hz"], delay, pole_hz=params["ring"]["pole_hz"])
    return {"vctrl_v": vctrl, "inside": WINDOW[0] <= vctrl <= WINDOW[1], "bandwidth_hz": bandwidth, "margin_deg": phase,
            "k_rel_per_v": kvco / frequency}


def edge_scale(params, band, over, n):
    """Ring scale that puts BAND's vmid frequency OVER times the target."""
    vmid = params["bias"]["vmid_v"]
    return over * n * params["reference_hz"] / float(numpy.interp(vmid, params["ring"]["vctrl_v"], params["ring"]["frequency_hz"][band]))


def leaf_text():
    """The leaf cells as simulated, then the hand-written levels above them."""
    return fit.netlist_text() + "\n" + sim.core_text()


def logic_cells_um2(where):
    """Cell area of the logic mapped by the synthesis target, run into WHERE."""
    done = subprocess.run(["make", "-s", "synth", f"RTL_BUILD={where}"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"logic synthesis failed: {(done.stdout + done.stderr).strip()[-400:]}")
    return area.logic_area((pathlib.Path(where) / "synth_stat.txt").read_text())


def main():
    start = sim.cpu_seconds()
    here = sim.corner()
    where = sim.folder("model")
    try:
        jobs = int(os.environ.get("FIT_JOBS", "1"))
        params, _ = fit.fit_details(where / "fit", jobs)
        loop.check_fitted(params)
        (where / "params.json").write_text(json.dumps(params, indent=2) + "\n")
        fit_cpu = sim.cpu_seconds() - start

        locks = {}
        for n in DIVIDES:
            locks[n] = sv_run.lock_time(params, n, where / "lock")
        edge = None
        if here["name"] in EDGE_CASES:
            n, band, over = EDGE_CASES[here["name"]]
            scale = edge_scale(params, band, over, n)
            edge = (n, band, over, scale, sv_run.lock_time(params, n, where / "lock", ring_scale=scale))
        model_cpu = sim.cpu_seconds() - start - fit_cpu

        # one folder and one ngspice thread for each condition, JOBS of them at once
        bands = {locks[n]["band"] for n in DIVIDES}
        conditions = held_conditions(here["temp"], here["vdd"])
        with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = {(temp, vdd): pool.submit(held_rows, bands, temp, vdd, params, where / f"held_{temp:+.0f}C_{vdd:.2f}V")
                       for temp, vdd in conditions}
            held = {condition: future.result() for condition, future in futures.items()}
        held_cpu = sim.cpu_seconds() - start - fit_cpu - model_cpu

        estimate = area.estimate(leaf_text(), "pll_core", logic_cells_um2(where / "synth"))
    except (sim.SimulationError, sv_run.SimulationError, fit.FitError, BenchError, area.AreaError, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    print(f"# corner {here['name']}: models fitted to the schematic at this corner")
    outside = 0
    for n in DIVIDES:
        found = locks[n]
        if found["lock_time_s"] is None:
            # the run's length stands as the lock time, so the row fails
            print(f"# n {n}: no lock by {found['end_s'] * 1e6:.2f} us (cal_fail {int(found['cal_fail'])}, "
                  f"lock_fail {int(found['lock_fail'])})")
            print(f"lock_time_us = {found['end_s'] * 1e6:.4f}")
            continue
        point = loop.fitted_loop(params, n, found["band"], found["vctrl_v"])
        print(f"# n {n}: band {found['band']}, vctrl {found['vctrl_v']:.4f} V, k_rel {point['k_rel_per_v']:.3f} /V, "
              f"lock {found['lock_time_s'] * 1e6:.2f} us")
        print(f"lock_time_us = {found['lock_time_s'] * 1e6:.4f}")
        print(f"bandwidth_mhz = {point['bandwidth_hz'] / 1e6:.4f}")
        print(f"phase_margin_deg = {point['margin_deg']:.3f}")
        for (temp, vdd), rows in held.items():
            moved = held_loop(params, n, rows[found["band"]], temp, vdd)
            if not moved["inside"]:
                print(f"# n {n}: band {found['band']} held at {temp:+.0f} C {vdd:.2f} V needs vctrl outside the window")
                outside += 1
                continue
            print(f"# n {n}: band {found['band']} held at {temp:+.0f} C {vdd:.2f} V: vctrl {moved['vctrl_v']:.4f} V, "
                  f"k_rel {moved['k_rel_per_v']:.3f} /V")
            print(f"held_vctrl_v = {moved['vctrl_v']:.4f}")
            print(f"bandwidth_mhz = {moved['bandwidth_hz'] / 1e6:.4f}")
            print(f"phase_margin_deg = {moved['margin_deg']:.3f}")
    if edge is not None:
        n, band, over, scale, found = edge
        print(f"# edge case: n {n}, ring scaled by {scale:.4f} so that band {band} runs {over:.2f} x target at vmid; "
              f"band {found['band']}, cal_fail {int(found['cal_fail'])}")
        print(f"lock_time_us = {(found['lock_time_s'] or found['end_s']) * 1e6:.4f}")
        print(f"edge_cal_fail = {int(found['cal_fail'])}")
    print(f"held_outside_window = {outside}")
    print(f"analog_area_um2 = {estimate['analog_um2']:.0f}")
    print(f"logic_area_um2 = {estimate['logic_um2']:.0f}")
    print(f"area_estimate_um2 = {estimate['area_estimate_um2']:.0f}")
    print(f"fit_cpu_s = {fit_cpu:.1f}")
    print(f"model_cpu_s = {model_cpu:.1f}")
    print(f"held_cpu_s = {held_cpu:.1f}")
    print(f"cpu_s = {sim.cpu_seconds() - start:.1f}")
    # a band that cannot hold lock across the range is a design failure, not a missing figure
    if outside:
        print(f"model bench: {outside} held cases need vctrl outside the window", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
