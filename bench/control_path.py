#!/usr/bin/env python3
"""Control path of the ring: response of the frequency to a small vctrl step.

The ring runs with its bias, phase buffers and lane loads as in the tuning bench. Two
transients are made in one ngspice process, one with a 10 mV step on the control source
and one without, and the phase lead of the stepped run at its edges is fitted with the
integral of a first-order frequency step driven by the measured port voltage.
"""
import argparse
import math
import os
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import bias_filter  # noqa: E402
import measure  # noqa: E402
import sim  # noqa: E402
import tuning  # noqa: E402

STEP_SIZE = 0.01
EDGE = 100e-12
STEP_AT = 14e-9
AFTER = 45e-9
SETTLED = 15e-9
TIME_STEP = 10e-12
GRID = 5e-12
TAU_RANGE = (5e-12, 200e-9)
KINDS = ("stepped", "held")
SAVED = [f"ph{k}" for k in range(8)] + ["vctrl"]


class FitError(ValueError):
    pass


def deck(band, vctrl, netlist=None, start="", kinds=KINDS, after=AFTER):
    """Ring at BAND with the control source stepped at STEP_AT, then the same run without the step;
    KINDS names the transients run, in that order, and each ends AFTER seconds after the step.

    START holds lines (a .nodeset from a like run) that begin the operating point's iteration."""
    stop = STEP_AT + after
    lines = tuning.ring_deck(vctrl, [band], [0.0]).splitlines() + ([start] if start else [])
    if netlist is not None and ".subckt sky130_fd_sc_hd__clkbuf_4" in netlist.lower():
        lines = [line for line in lines if not (line.startswith(".include") and "sky130_fd_sc_hd.spice" in line)]
    if netlist is not None and ".subckt tap_dummy " in netlist.lower():
        lines = [line for line in lines if line != f".include {tuning.TAP_DUMMY}"]
    sources = {"stepped": f"0 {vctrl:.6g} {STEP_AT:.6g} {vctrl:.6g} {STEP_AT + EDGE:.6g} {vctrl + STEP_SIZE:.6g}",
               "held": f"0 {vctrl:.6g} {STEP_AT:.6g} {vctrl:.6g} {STEP_AT + EDGE:.6g} {vctrl:.6g}"}
    lines = [f"vvc vc_src 0 pwl({sources[kinds[0]]})" if line.startswith("vvc ") else line for line in lines]
    saved = " ".join(f"v({name})" for name in SAVED)
    lines += [f".options method=trap {tuning.SHUNT}", ".control", "set num_threads=1"]
    for index, kind in enumerate(kinds):
        if index:
            lines += ["destroy all", f"alter @vvc[pwl] = [ {sources[kind]} ]"]
        lines += [f"tran {TIME_STEP:g} {stop:g} 0 {TIME_STEP:g}", f"wrdata {kind}.txt {saved}"]
    lines += ["quit", ".endc"]
    return "\n".join(lines)


def bias_instance(netlist):
    """The bias instance of the deck on NETLIST (None: the corner's cells) whose filter start is checked."""
    return bias_filter.instance(netlist if netlist is not None else tuning.netlist_text()) if tuning.have("bias") else None


def edges(wave):
    """Zero crossings of the four differential pairs, both directions, as eight arrays."""
    found = []
    for k in range(4):
        difference = wave[f"ph{k}"] - wave[f"ph{k + 4}"]
        for edge in ("rise", "fall"):
            found.append(measure.crossings(wave["time"], difference, 0.0, edge))
    return found


def phase_lead(held, stepped, start):
    """Edge times of the stepped run from four periods before START, its phase lead there in cycles, and the
    held frequency.

    HELD and STEPPED are matching edge series of one node pair. Edges are paired by index,
    so both runs must hold the same edges before the step and differ by under half a period after it."""
    held = numpy.asarray(held, dtype=float)
    stepped = numpy.asarray(stepped, dtype=float)
    for series in (held, stepped):
        if series.ndim != 1 or series.size < 8 or not numpy.all(numpy.isfinite(series)):
            raise FitError("edge series must be finite 1-D arrays of eight or more edges")
        if numpy.any(numpy.diff(series) <= 0):
            raise FitError("edge times are not increasing")
    count = min(held.size, stepped.size)
    held, stepped = held[:count], stepped[:count]
    period = numpy.median(numpy.diff(held))
    if numpy.max(numpy.abs(held - stepped)) > period / 2:
        raise FitError("the runs' edges drift apart by more than half a period; they do not pair up")
    before = held < start
    if before.sum() < 2:
        raise FitError("fewer than two edges before the step")
    keep = held >= start - 4 * period
    return stepped[keep], (held[keep] - stepped[keep]) / period, 1 / period


def integral(tau, grid, drive):
    """Integral over time of the drive through a first-order lag TAU, on a uniform GRID."""
    step = grid[1] - grid[0]
    decay = math.exp(-step / tau)
    lagged = numpy.empty_like(drive)
    state = 0.0
    # exact for a drive held over each step
    for index, value in enumerate(drive):
        state = value + (state - value) * decay
        lagged[index] = state
    return numpy.concatenate([[0.0], numpy.cumsum((lagged[1:] + lagged[:-1]) / 2 * step)])


def fit_pole(times, lead, grid, drive, tau_range=TAU_RANGE):
    """First-order fit of a phase lead (cycles at TIMES) to the integral of K x lag(drive).

    DRIVE is the port voltage's change (V) on the uniform GRID, which starts before the step.
    Returns pole_hz, the gain K in Hz/V and the rms residual in cycles."""
    times, lead = numpy.asarray(times, dtype=float), numpy.asarray(lead, dtype=float)
    grid, drive = numpy.asarray(grid, dtype=float), numpy.asarray(drive, dtype=float)
    if times.shape != lead.shape or times.ndim != 1 or times.size < 8:
        raise FitError("times and lead must be equal 1-D arrays of eight or more samples")
    if grid.shape != drive.shape or grid.size < 16:
        raise FitError("grid and drive must be equal 1-D arrays")
    for name, values in (("times", times), ("lead", lead), ("grid", grid), ("drive", drive)):
        if not numpy.all(numpy.isfinite(values)):
            raise FitError(f"{name} holds a non-finite value")
    spacing = numpy.diff(grid)
    if numpy.any(spacing <= 0) or numpy.ptp(spacing) > 1e-6 * spacing[0]:
        raise FitError("grid is not uniform")
    if times.min() < grid[0] or times.max() > grid[-1]:
        raise FitError("edge times outside the drive's grid")
    size = numpy.max(numpy.abs(drive))
    if size == 0:
        raise FitError("the drive never moves")

    def residual(tau):
        shape = numpy.interp(times, grid, integral(tau, grid, drive))
        norm = float(shape @ shape)
        gain = float(shape @ lead) / norm if norm > 0 else 0.0
        return float(numpy.sqrt(numpy.mean((lead - gain * shape) ** 2))), gain

    logs = numpy.linspace(math.log(tau_range[0]), math.log(tau_range[1]), 61)
    errors = [residual(math.exp(value))[0] for value in logs]
    best = int(numpy.argmin(errors))
    if best in (0, logs.size - 1):
        raise FitError("the pole lies outside the fitted range")
    low, high = logs[best - 1], logs[best + 1]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        first, second = high - ratio * (high - low), low + ratio * (high - low)
        if residual(math.exp(first))[0] < residual(math.exp(second))[0]:
            high = second
        else:
            low = first
    tau = math.exp((low + high) / 2)
    rms, gain = residual(tau)
    signal = numpy.max(numpy.abs(lead))
    if gain * drive[-1] <= 0:
        raise FitError("the frequency moved against the control step")
    if signal == 0 or rms > 0.05 * signal:
        raise FitError(f"first-order fit leaves {rms:.3g} cycles rms against a lead of {signal:.3g}")
    if tau > (times.max() - grid[0]) / 3:
        raise FitError("the fitted time constant is longer than a third of the run")
    return {"pole_hz": 1 / (2 * math.pi * tau), "gain_hz_per_v": gain, "rms_cycles": rms}


def fit_runs(held, stepped):
    """Pole, K_rel and the held frequency from the two runs' waveforms."""
    leads, times = [], []
    frequencies = []
    for series_held, series_stepped in zip(edges(held), edges(stepped)):
        when, lead, frequency = phase_lead(series_held, series_stepped, STEP_AT)
        times.append(when)
        leads.append(lead)
        frequencies.append(frequency)
    times, leads = numpy.concatenate(times), numpy.concatenate(leads)
    stop = min(held["time"][-1], stepped["time"][-1])
    grid = numpy.arange(STEP_AT - 5e-9, stop, GRID)
    drive = numpy.interp(grid, stepped["time"], stepped["vctrl"]) - numpy.interp(grid, held["time"], held["vctrl"])
    # the response rings for about 10 ns; past that the first-order fit takes the low-frequency delay
    inside = (times >= STEP_AT + SETTLED) & (times <= grid[-1])
    found = fit_pole(times[inside], leads[inside], grid, drive)
    frequency = float(numpy.mean(frequencies))
    step = float(numpy.mean(drive[grid > stop - 10e-9]))
    found["frequency_hz"] = frequency
    found["krel_per_v"] = found["gain_hz_per_v"] / frequency
    found["step_v"] = step
    return found


def measure_path(netlist, band, vctrl, where, start=""):
    """Run the two transients at BAND and VCTRL and fit them; NETLIST None takes the corner's cells.

    Without a START at ff the operating point needed gmin stepping and the ring then ran 13 % slow
    for the whole run (band 8, 0.851 V, 697 against 799 MHz)."""
    where = pathlib.Path(where)
    where.mkdir(parents=True, exist_ok=True)
    bias_filter.run("control_path", deck(band, vctrl, netlist, start), bias_instance(netlist), title="ring control path, 10 mV step",
                    where=where, netlist=netlist)
    held = sim.table(where / "held.txt", SAVED)
    stepped = sim.table(where / "stepped.txt", SAVED)
    return fit_runs(held, stepped)


def transient(netlist, kind, band, vctrl, where, start="", after=AFTER):
    """The waveforms of one of the two transients (KIND stepped or held) run alone in WHERE, for runs side by side.

    Alone, each gives the same waveforms as in measure_path's process, to the last digit written."""
    where = pathlib.Path(where)
    where.mkdir(parents=True, exist_ok=True)
    bias_filter.run("control_path", deck(band, vctrl, netlist, start, (kind,), after), bias_instance(netlist),
                    title=f"ring control path, 10 mV step, {kind} run", where=where, netlist=netlist)
    return sim.table(where / f"{kind}.txt", SAVED)


def pole(netlist_or_cells, band, vctrl, where):
    """Dominant pole (Hz) of vctrl to frequency at BAND and VCTRL, at the corner being run."""
    return measure_path(netlist_or_cells, band, vctrl, where)["pole_hz"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True)
    args = parser.parse_args()
    start = sim.cpu_seconds()
    where = sim.folder("control_path")
    if not os.environ.get("SIGNOFF_DIR"):
        where = where / f"band{args.band}_{args.vctrl:.3f}v"
        where.mkdir(parents=True, exist_ok=True)
    try:
        found = measure_path(None, args.band, args.vctrl, where)
        started = bias_filter.report() if bias_instance(None) else []
    except (sim.SimulationError, measure.MeasureError, FitError, OSError) as error:
        print(f"control path failed: {error}", file=sys.stderr)
        return 1
    here = sim.corner()
    print(f"# corner {here['name']}: {here['process']} {here['vdd']:g} V {here['temp']:g} C, schematic, band {args.band}")
    print(f"pole_mhz = {found['pole_hz'] / 1e6:.4g}")
    print(f"krel_per_v = {found['krel_per_v']:.4f}")
    print(f"frequency_mhz = {found['frequency_hz'] / 1e6:.3f}")
    print(f"step_mv = {found['step_v'] * 1e3:.3f}")
    print(f"rms_cycles = {found['rms_cycles']:.3g}")
    for line in started:
        print(line)
    print(f"cpu_s = {sim.cpu_seconds() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
