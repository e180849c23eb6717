#!/usr/bin/env python3
"""The real-number models fitted at the corner, and the loop's rows that they carry.

For every N the logic and the models start from power-up with the filter at 0 V. The band and
control voltage where that run locks give the bandwidth and phase margin, and the same band held
at the other temperature and supply extremes of the range gives them again.
"""
import json
import os
import pathlib
import re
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
import sv_params  # noqa: E402
import sv_run  # noqa: E402

REFERENCE = 50e6
DIVIDES = (12, 13, 14, 15, 16)
WINDOW = (0.55, 1.15)

# temperature and supply extremes of the range, at this corner's process and passives
EXTREMES = ((-40.0, 1.71), (-40.0, 1.89), (105.0, 1.71), (105.0, 1.89))
HELD_LEVELS = [0.55, 0.75, 0.95, 1.15]
# The three levels nearest a held vctrl are the two inner ones and the end on its side of their
# middle, so the inner ones are run first and an end only where a run's held vctrl needs it. The
# linear estimate from the inner ones lay within 2.1 mV of the held vctrl wherever that was within
# 60 mV of the middle, at the three corners; one this close to the middle takes both ends.
HELD_INNER = [0.75, 0.95]
HELD_CLOSE = 0.005
# Inner slots are sized from the corner's rows. The ring ran up to 9 % slower at 105 C 1.71 V than
# at ff, and its slots then still held two or three edge series' periods.
HELD_MARGIN = 1.1

# ring shifted so that the target lies 4 % beyond the extreme band at vmid, reached only
# through vctrl: the fastest band slow at ss, the slowest band fast at ff
EDGE_CASES = {"ss": (16, 15, 0.96), "ff": (12, 0, 1.04)}


class BenchError(RuntimeError):
    pass


def held_conditions(temp, vdd):
    return [extreme for extreme in EXTREMES if not (abs(extreme[0] - temp) < 0.5 and abs(extreme[1] - vdd) < 1e-3)]


def moved_point(point, vdd):
    """Node voltages of the corner's ring deck scaled to supply VDD, to start an operating point there.

    Unscaled, the operating point at another supply fell back to true gmin stepping (3 s a level)."""
    return {node: value * vdd / sim.corner()["vdd"] for node, value in point.items()}


def held_rows(chosen, temp, vdd, rows, where, point):
    """Frequency (Hz) at TEMP and VDD, as (band, level): Hz, of every band at HELD_INNER and at the
    ends that a held vctrl needs, CHOSEN (n: bands) naming the bands where the run at n may lock."""
    inner = held_inner(sorted({band for bands in chosen.values() for band in bands}), temp, vdd, rows, where, point)
    needs = {}
    for n, bands in chosen.items():
        for band in bands:
            ends = held_ends([inner[(band, level)] for level in HELD_INNER], n * REFERENCE)
            needs[band] = sorted(set(needs.get(band, [])) | set(ends))
    needs = {band: ends for band, ends in needs.items() if ends}
    if not needs:
        return inner
    # the inner run's own operating point starts the ends' run at this temperature and supply
    here = fit.operating_point((where / "ring.log").read_text())
    return {**inner, **held_outer(inner, needs, temp, vdd, where / "ends", here)}


def held_inner(bands, temp, vdd, rows, where, point):
    """Frequency (Hz) of each of BANDS at HELD_INNER, at TEMP and VDD, as (band, level): Hz.

    The slots are sized from the corner's ROWS; POINT, node voltages of the corner's ring deck, starts
    each level's operating point."""
    reference = {band: HELD_MARGIN / float(numpy.interp(fit.VMID, fit.VCTRL, rows[band])) for band in bands}
    table, _ = fit.ring_levels(HELD_INNER, reference, where, sorted(bands), moved_point(point, vdd), fit.SHORT,
                               sim.moved_models(temp, vdd))
    return table


def held_ends(inner, target):
    """End levels among the three nearest the held vctrl for TARGET, from INNER, the frequencies at HELD_INNER."""
    (low, high), (slow, fast) = HELD_INNER, inner
    if not fast > slow > 0:
        raise BenchError("a held band does not rise with vctrl between the inner levels")
    estimate = low + (target - slow) * (high - low) / (fast - slow)
    middle = (low + high) / 2
    return [level for level, wanted in ((HELD_LEVELS[0], estimate < middle + HELD_CLOSE),
                                        (HELD_LEVELS[-1], estimate > middle - HELD_CLOSE)) if wanted]


def held_outer(inner, needs, temp, vdd, where, point):
    """Frequency (Hz) at the end levels that NEEDS (band: levels) names, at TEMP and VDD, as (band, level): Hz.

    The slots are sized from INNER, the same bands' frequencies at HELD_INNER; POINT, node voltages of
    a ring deck at TEMP and VDD, starts each level's operating point."""
    levels = sorted({level for wanted in needs.values() for level in wanted})
    bands = {level: sorted(band for band, wanted in needs.items() if level in wanted) for level in levels}
    # a period at vmid from the slower inner level, as the slots' shape scales it there
    reference = {band: 1.05 * max(1 / (inner[(band, level)] * fit.shape(level)) for level in HELD_INNER) for band in needs}
    table, _ = fit.ring_levels(levels, reference, where, bands, point, fit.SHORT, sim.moved_models(temp, vdd))
    return table


def held_loop(params, n, row, temp, vdd, levels=HELD_LEVELS):
    """Bandwidth and margin with the band's ring row measured at TEMP and VDD, on LEVELS.

    The pump current follows vdd / R of res_high_po and the filter's resistors follow their
    temperature coefficient; the capacitors, the detector and the control-path pole keep this
    corner's values."""
    target = n * params["reference_hz"]
    if not row[0] < target < row[-1]:
        if (target <= row[0] and levels[0] != HELD_LEVELS[0]) or (target >= row[-1] and levels[-1] != HELD_LEVELS[-1]):
            raise BenchError(f"the held target at n = {n} lies beyond levels {levels[0]} to {levels[-1]} V, the ones run")
        return {"vctrl_v": float("nan"), "inside": False}
    vctrl = float(numpy.interp(target, row, levels))
    for _ in range(20):
        frequency, slope = loop.ring_point(levels, row, vctrl)
        vctrl = float(numpy.clip(vctrl - (frequency - target) / slope, levels[0], levels[-1]))
    nearest = sorted(HELD_LEVELS, key=lambda level: abs(level - vctrl))[:3]
    if not set(nearest) <= set(levels):
        raise BenchError(f"the held vctrl {vctrl:.4f} V at n = {n} needs levels {sorted(nearest)} V, not all run")
    frequency, kvco = loop.ring_point(levels, row, vctrl)
    corner = params["corner"]
    resistance = loop_filter.resistor_temperature_factor(temp) / loop_filter.resistor_temperature_factor(corner["temp"])
    pump = params["pump"]
    current = loop.lock_gain(pump, vctrl)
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


def unfitted_bands(where, n):
    """Bands that the lock run at N entered without a fitted row, from its log in WHERE."""
    text = (pathlib.Path(where) / f"lock_{n}.log").read_text()
    return sorted({int(band) for band in re.findall(r"band (\d+) has no fitted ring row", text)})


def check_run(found, kept, where, n):
    """Refuse a run that entered a band without a fitted row, or that locked in a band other than KEPT's,
    those measured over the window for it."""
    if found["band_assertions"]:
        bands = unfitted_bands(where, n)
        raise BenchError(f"the run at n = {n} entered band {' '.join(map(str, bands)) or 'unknown'} with no fitted row")
    if found["lock_time_s"] is not None and found["band"] not in kept:
        raise BenchError(f"the run at n = {n} locked in band {found['band']}, which was not measured over the window for it")


def lock_runs(params, chosen, kept, where, edge):
    """Lock runs for every N and the edge case (n, band, over) if any, one after another in WHERE, which holds the build.

    CHOSEN (n: bands) and KEPT are the bands measured over the window for each N and for the edge case."""
    locks = {}
    for n in DIVIDES:
        locks[n] = sv_run.lock_time(params, n, where)
        check_run(locks[n], chosen[n], where, n)
    if edge is None:
        return locks, None
    n, band, over = edge
    scale = edge_scale(params, band, over, n)
    found = sv_run.lock_time(params, n, where, ring_scale=scale)
    check_run(found, kept, where, n)
    return locks, (n, band, over, scale, found)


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
        edge = EDGE_CASES.get(here["name"])
        targets = [n * REFERENCE for n in DIVIDES] + ([edge[1:]] if edge else [])
        conditions = held_conditions(here["temp"], here["vdd"])
        with fit.Runs(jobs) as runs:
            runs.add("compile", lambda: sv_run.logic_build(where / "lock", "lock_harness", [sv_run.SV / "lock_harness.sv"],
                                                           "verilator"), 1)

            # the held runs start as soon as the rows that size them are measured
            def measured(rows, chosen, point):
                by_n = {n: chosen[n * REFERENCE] for n in DIVIDES}
                for temp, vdd in conditions:
                    runs.add(("held", temp, vdd), lambda temp=temp, vdd=vdd: held_rows(
                        by_n, temp, vdd, rows, where / f"held_{temp:+.0f}C_{vdd:.2f}V", point), 1, "held")

            params, details = fit.fit_details(where / "fit", jobs, targets, runs, measured)
            loop.check_fitted(params)
            (where / "params.json").write_text(json.dumps(params, indent=2) + "\n")
            sv_params.write(sv_params.load(params), where / "model.params",
                            f"the model bench at {here['name']}: {details['ring_note']}")
            runs.wait(["compile"])
            chosen = {n: details["chosen"][n * REFERENCE] for n in DIVIDES}
            runs.add("lock", lambda: lock_runs(params, chosen, details["kept_bands"], where / "lock", edge), 0)
            locks, edge_run = runs.wait(["lock"])["lock"]
            found = runs.wait([("held", temp, vdd) for temp, vdd in conditions])
            held = {(temp, vdd): found[("held", temp, vdd)] for temp, vdd in conditions}

        area_start = sim.cpu_seconds()
        estimate = area.estimate(leaf_text(), "pll_core", logic_cells_um2(where / "synth"))
        area_cpu = sim.cpu_seconds() - area_start
    except (sim.SimulationError, sv_run.SimulationError, fit.FitError, fit.pump_charge.ChargeError, BenchError, area.AreaError, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    fit_cpu = sim.PARTS.get("fit", 0.0)
    held_cpu = sim.PARTS.get("held", 0.0)
    model_cpu = area_start - start - fit_cpu - held_cpu

    print(f"# corner {here['name']}: models fitted to the schematic at this corner")
    print(f"# fit: the models' charge against the transistors' over the swept offsets at "
          f"{', '.join(f'{level:g}' for level in params['pump']['charge']['vctrl_v'])} V")
    print(f"charge_error_fc = {details['charge_error_c'] * 1e15:.4f}")
    print(f"charge_error_pct = {details['charge_error_pct']:.3f}")
    for key, value in details.items():
        if key.startswith("zero_charge_s_"):
            print(f"zero_charge_ps_{float(key.rsplit('_', 1)[1]):.2f}".replace(".", "v") + f" = {value * 1e12:.3f}")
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
        for (temp, vdd), table in held.items():
            levels = [level for level in HELD_LEVELS if (found["band"], level) in table]
            moved = held_loop(params, n, [table[(found["band"], level)] for level in levels], temp, vdd, levels)
            if not moved["inside"]:
                print(f"# n {n}: band {found['band']} held at {temp:+.0f} C {vdd:.2f} V needs vctrl outside the window")
                outside += 1
                continue
            print(f"# n {n}: band {found['band']} held at {temp:+.0f} C {vdd:.2f} V: vctrl {moved['vctrl_v']:.4f} V, "
                  f"k_rel {moved['k_rel_per_v']:.3f} /V")
            print(f"held_vctrl_v = {moved['vctrl_v']:.4f}")
            print(f"bandwidth_mhz = {moved['bandwidth_hz'] / 1e6:.4f}")
            print(f"phase_margin_deg = {moved['margin_deg']:.3f}")
    if edge_run is not None:
        n, band, over, scale, found = edge_run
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
    print(f"area_cpu_s = {area_cpu:.1f}")
    print(f"cpu_s = {sim.cpu_seconds() - start:.1f}")
    # a band that cannot hold lock across the range is a design failure, not a missing figure
    if outside:
        print(f"model bench: {outside} held cases need vctrl outside the window", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
