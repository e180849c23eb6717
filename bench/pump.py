#!/usr/bin/env python3
"""Reference spur and static phase error of the detector, pump and loop filter on transistors.

The static phase error is the feedback offset at which the charge of one reference cycle into a held
pump output is zero, over the control window. For every N the ring runs at this corner give the band
that the band search keeps, its control voltage and its gain there; the locked ripple on vctrl at
that voltage and zero-charge offset then gives the 50 MHz sideband by narrowband FM.
"""
import argparse
import math
import os
import pathlib
import re
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import closed_loop  # noqa: E402
import lock  # noqa: E402
import measure  # noqa: E402
import oscillator  # noqa: E402
import sim  # noqa: E402

FREF = 50e6
PERIOD = 1 / FREF
DIVIDES = range(12, 17)
VMID = 0.85
LEAVES = ("bias", "pfd", "cp", "loop_filter", "ring", "phase_buffer", "prescaler")
SWITCH_NETS = {"up", "upb", "dn", "dnb", "fb", "cpout"}

# zero-charge runs: the pump's output held at each level, one feedback offset a cycle after a warm-up
# cycle. The step limit barely matters under the tight tolerance: 25, 100 and 400 ps gave zero-charge
# offsets within 0.05 ps at tt
WINDOW = (0.55, 0.65, 0.75, 0.85, 0.95, 1.05, 1.15)
OFFSETS = (-60e-12, -20e-12, 20e-12)
WARMUP = 1
RETRIES = 2
FIRST = 15e-9
STEP = 200e-12
TIGHT = "trtol=1 reltol=1e-4"

# ring runs: the band search's trials count 8 periods, the gain points 16; three points of the kept
# band give its tuning curve, and a lock outside them gets a fourth run there
GAIN_LEVELS = (0.70, 0.85, 1.00)
TRIAL_PERIODS = 8
COUNT_PERIODS = 16
SEARCH_MARGIN = 2e-3

# locked ripple: the 50 MHz amplitude over the last four cycles must agree with the four before within
# 5 %. A microvolt ripple needs the tighter tolerance: at reltol 1e-4 single cycles scattered by 30 %
RIPPLE_CYCLES = (12, 24)
RIPPLE_WINDOW = 4
PERIODIC = 0.05
RIPPLE_TOLERANCE = "trtol=1 reltol=1e-5"


# measurements

def line_zero(offsets, charges):
    """Zero of the least-squares line through the charge per cycle, for the next run's offsets."""
    offsets = numpy.asarray(offsets, dtype=float)
    charges = numpy.asarray(charges, dtype=float)
    slope, intercept = numpy.polyfit(offsets, charges, 1)
    if not (math.isfinite(slope) and slope > 0):
        raise measure.MeasureError(f"the charge per cycle does not rise with the feedback offset (slope {slope:.3g} C/s)")
    return -intercept / slope


def largest_magnitude(values):
    """The value of largest magnitude, with its sign."""
    values = numpy.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not numpy.all(numpy.isfinite(values)):
        raise measure.MeasureError("no finite values to pick the largest from")
    return float(values[numpy.argmax(numpy.abs(values))])


def ripple_amplitude(time, value, start, period=PERIOD, periods=1, points=4000):
    """Amplitude of the 1 / PERIOD component of VALUE over PERIODS whole periods from START.

    The chord from the window's first to its last value is taken off first, so a slow drift of the
    held level does not read as ripple."""
    time, value = numpy.asarray(time, dtype=float), numpy.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise measure.MeasureError("time and value must be equal 1-D arrays of two or more samples")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(value))) or numpy.any(numpy.diff(time) < 0):
        raise measure.MeasureError("the waveform is not finite or its time is not monotonic")
    if not (isinstance(periods, int) and periods >= 1):
        raise measure.MeasureError(f"periods must be a whole number of one or more, not {periods!r}")
    if start < time[0] or start + periods * period > time[-1] * (1 + 1e-12):
        raise measure.MeasureError("the window lies outside the waveform")
    phase = numpy.arange(points * periods) / points
    sampled = numpy.interp(start + phase * period, time, value)
    end = numpy.interp(start + periods * period, time, value)
    sampled = sampled - (sampled[0] + (end - sampled[0]) * phase / periods)
    component = 2 * numpy.mean(sampled * numpy.exp(-2j * numpy.pi * phase))
    return float(abs(component))


def spur_dbc(gain, amplitude, reference=FREF):
    """First sideband of narrowband FM, GAIN (Hz/V) times a ripple AMPLITUDE (V) at REFERENCE (Hz), in dBc."""
    for name, number in (("gain", gain), ("amplitude", amplitude), ("reference", reference)):
        if not (isinstance(number, (int, float)) and math.isfinite(number) and number > 0):
            raise measure.MeasureError(f"{name} must be a positive finite number, not {number!r}")
    return 20 * math.log10(gain * amplitude / (2 * reference))


def tuning(points, target):
    """Control voltage for TARGET and the gain there, from a quadratic through three or more (vctrl, Hz) points."""
    points = sorted(points)
    levels = numpy.array([level for level, _ in points])
    frequencies = numpy.array([frequency for _, frequency in points])
    if levels.size < 3 or numpy.any(numpy.diff(levels) <= 0) or numpy.any(numpy.diff(frequencies) <= 0):
        raise measure.MeasureError("the tuning points must be three or more, at distinct levels, rising in frequency")
    curve = numpy.polyfit(levels, frequencies, 2)
    roots = [root.real for root in numpy.roots(curve - numpy.array([0, 0, target])) if abs(root.imag) < 1e-12]
    slope = numpy.polyder(curve)
    roots = [root for root in roots if numpy.polyval(slope, root) > 0]
    if not roots:
        raise measure.MeasureError(f"the tuning curve does not reach {target:.6g} Hz with a rising slope")
    level = min(roots, key=lambda root: abs(root - numpy.mean(levels)))
    return float(level), float(numpy.polyval(slope, level))


# circuits

def leaf_netlist():
    return oscillator.leaf_netlist(needed=LEAVES)


def detector_and_pump(first_enable, nets):
    """Bias, detector and pump as in pll_core, the pump enabled and settled, the detector released at
    FIRST_ENABLE, with the core's wire estimates on NETS."""
    return f"""
vsup vdd 0 {{vdd}}
{oscillator.logic("en", "en", "{vdd}")}
{oscillator.logic("fast", "fast", "0")}
{oscillator.logic("cpen", "cp_en", "{vdd}")}
{oscillator.logic("pfden", "pfd_en", 1, first_enable)}
{oscillator.logic("preset", "preset", "0")}
vref ref_src 0 pulse(0 {{vdd}} {FIRST:.6g} 100p 100p 9.9n {PERIOD:.6g})
rref ref_src ref 50
rfb fb_src fb 50
xbias en fast ib_cp ib_ring vmid vdd 0 bias
vring ib_ring 0 1.3 $ ring supply node
xpfd ref fb pfd_en up upb dn dnb pe vdd 0 pfd
xcp up upb dn dnb cp_en preset vmid ib_cp cpout vdd 0 cp
{closed_loop.wire_loads(nets)}
"""


def feedback_wave(offsets):
    """fb from 50 ohm with 100 ps edges, each cycle's rise OFFSETS[k] after that of ref."""
    points = ["0 0"]
    for cycle, offset in enumerate(offsets):
        rise = FIRST + cycle * PERIOD + offset
        fall = rise + PERIOD / 2 - 100e-12
        points.append(f"{rise:.12g} 0 {rise + 100e-12:.12g} {{vdd}} {fall:.12g} {{vdd}} {fall + 100e-12:.12g} 0")
    return sim.wrap(points, "vfb fb_src 0 pwl(") + " )"


def phase_deck(levels, feedback, cycles, delays=None):
    """Charge into the held pump output over CYCLES at each of LEVELS, with fb from FEEDBACK (the vfb
    line), or with that pulse moved to DELAYS[k] after ref at level k."""
    stop = FIRST + (cycles - 0.5) * PERIOD + 1e-9
    runs = []
    for index, level in enumerate(levels):
        runs.append(f"alter vhold dc = {level:.6g}")
        if delays is not None:
            runs.append(f"alter @vfb[pulse] = [ 0 $&supply {FIRST + delays[index]:.12g} 100p 100p 9.9n {PERIOD:.6g} ]")
        runs += [f"tran 10p {stop:.6g} 0 {STEP:.6g}", f"wrdata phase_{index}.txt v(ref) v(fb) i(vhold)"]
    return detector_and_pump(FIRST - PERIOD / 2 - 2e-9, SWITCH_NETS) + f"""
{feedback}
vhold cpout 0 {VMID}

.csparam supply={{vdd}}
.options method=trap {TIGHT}
.control
set num_threads=1
save v(ref) v(fb) i(vhold)
{chr(10).join(runs)}
.endc
"""


def cycle_charges(path, vdd, warmup=WARMUP):
    """Offset and charge of each judged cycle of one level's run."""
    data = sim.table(path, ["ref", "fb", "pump"])
    reference = measure.crossings(data["time"], data["ref"], vdd / 2)
    feedback = measure.crossings(data["time"], data["fb"], vdd / 2)
    nearest, error = lock.offsets(reference, feedback, PERIOD)
    charge = lock.charges(data["time"], data["pump"], nearest, PERIOD)
    return error[warmup:], charge[warmup:]


def phase_error(netlist, where):
    """Zero-charge offset at every level of WINDOW, and the cycles it came from.

    A run steps the offset once a cycle at every level; a level whose charge keeps its sign runs again
    around its line's zero. A last run at each level's interpolated zero gives the secant step."""
    vdd = sim.corner()["vdd"]
    offsets = {level: OFFSETS for level in WINDOW}
    points = {level: [] for level in WINDOW}
    found = {}

    def measured(folder, levels):
        for index, level in enumerate(levels):
            error, charge = cycle_charges(folder / f"phase_{index}.txt", vdd)
            points[level] += list(zip(error, charge))

    for attempt in range(RETRIES + 1):
        pending = [level for level in WINDOW if level not in found]
        if not pending:
            break
        groups = {}
        for level in pending:
            groups.setdefault(offsets[level], []).append(level)
        for number, (steps, levels) in enumerate(groups.items()):
            folder = where / f"phase_{attempt}_{number}"
            folder.mkdir(exist_ok=True)
            sim.run("phase", phase_deck(levels, feedback_wave((steps[0],) * WARMUP + steps), WARMUP + len(steps)),
                    title="detector and pump charge against the feedback offset, output held", where=folder, netlist=netlist)
            measured(folder, levels)
            for level in levels:
                error, charge = zip(*points[level])
                zero = measure.zero_crossing(error, charge)
                if zero is not None:
                    found[level] = zero
                else:
                    centre = line_zero(error, charge)
                    offsets[level] = tuple(round(centre + step, 13) for step in (-30e-12, 0.0, 30e-12))
    missing = [level for level in WINDOW if level not in found]
    if missing:
        raise measure.MeasureError(f"no zero-charge offset at {missing} V after {RETRIES + 1} runs")

    # secant step at every level
    folder = where / "phase_secant"
    folder.mkdir(exist_ok=True)
    delays = [found[level] for level in WINDOW]
    sim.run("phase", phase_deck(WINDOW, f"vfb fb_src 0 pulse(0 {{vdd}} {FIRST:.6g} 100p 100p 9.9n {PERIOD:.6g})", WARMUP + 1, delays),
            title="detector and pump charge at the interpolated zero-charge offset, output held", where=folder, netlist=netlist)
    measured(folder, WINDOW)
    for level in WINDOW:
        error, charge = zip(*points[level])
        found[level] = measure.zero_crossing(error, charge)
        if found[level] is None:
            raise measure.MeasureError(f"the charge at {level} V lost its sign change")
    return found, points


def oscillators(netlist, where):
    """Band, control voltage and gain (Hz/V) for every N, from ring runs as the band search makes them."""
    runs, levels = {}, {}
    folder = where / "ring"
    folder.mkdir(exist_ok=True)

    def frequency(band, level, periods=COUNT_PERIODS):
        return oscillator.vco_frequency(band, level, netlist, folder, runs, levels, periods)

    found = {}
    for divide in DIVIDES:
        target = divide * FREF
        for periods in (TRIAL_PERIODS, COUNT_PERIODS):
            band, margin = oscillator.search(lambda code: frequency(code, VMID, periods), target)
            if margin >= SEARCH_MARGIN:
                break
        points = [(level, frequency(band, level)) for level in GAIN_LEVELS]
        vctrl, gain = tuning(points, target)
        if not GAIN_LEVELS[0] <= vctrl <= GAIN_LEVELS[-1]:
            level = float(numpy.clip(round(vctrl, 3), 0.55, 1.15))
            points.append((level, frequency(band, level)))
            vctrl, gain = tuning(sorted(points, key=lambda point: abs(point[0] - level))[:3], target)
        found[divide] = {"band": band, "vctrl": vctrl, "gain": gain, "margin": margin}
    return found, len(runs)


def ripple_deck(vctrl, offset, cycles, internal):
    """Detector, pump and filter at VCTRL with fb OFFSET late, the ring's control port as its load."""
    held = [f"v(vctrl)={vctrl:.6g}", f"v(cpout)={vctrl:.6g}"] + [f"v(xfilter.{node})={vctrl:.6g}" for node in internal]
    stop = FIRST + (cycles - 0.5) * PERIOD + 1e-9
    return detector_and_pump(FIRST - PERIOD / 2 - 2e-9, SWITCH_NETS | {"vctrl"}) + f"""
vfb fb_src 0 pulse(0 {{vdd}} {FIRST + offset:.12g} 100p 100p 9.9n {PERIOD:.6g})
xfilter cpout vctrl 0 loop_filter
cport vctrl 0 {closed_loop.PORT_CAPACITANCE:.6g} $ ring control port
{sim.wrap(held, ".ic")}

.options method=trap {RIPPLE_TOLERANCE}
.tran 10p {stop:.6g} 0 {STEP:.6g}
.control
set num_threads=1
save v(ref) v(vctrl)
run
wrdata ripple.txt v(ref) v(vctrl)
.endc
"""


def ripple(netlist, where, vctrl, offset, name):
    """50 MHz amplitude of vctrl over the last RIPPLE_WINDOW cycles, once it agrees with the window before."""
    _, internal = closed_loop.filter_capacitors(netlist)
    vdd = sim.corner()["vdd"]
    folder = where / name
    folder.mkdir(exist_ok=True)
    for cycles in RIPPLE_CYCLES:
        sim.run("ripple", ripple_deck(vctrl, offset, cycles, internal), title="locked ripple of detector, pump and filter",
                where=folder, netlist=netlist)
        data = sim.table(folder / "ripple.txt", ["ref", "vctrl"])
        if abs(data["vctrl"][0] - vctrl) > 1e-3:
            raise measure.MeasureError(f"{name}: the run started at {data['vctrl'][0]:.4f} V, not {vctrl:.4f} V")
        starts = measure.crossings(data["time"], data["ref"], vdd / 2) - PERIOD / 2
        if starts.size < 2 * RIPPLE_WINDOW + 1:
            raise measure.MeasureError(f"{name}: {starts.size} reference edges for two windows of {RIPPLE_WINDOW} cycles")
        last = [ripple_amplitude(data["time"], data["vctrl"], start, periods=RIPPLE_WINDOW)
                for start in (starts[-2 * RIPPLE_WINDOW], starts[-RIPPLE_WINDOW])]
        if abs(last[1] - last[0]) <= PERIODIC * max(last):
            return last[1], last
    raise measure.MeasureError(f"{name}: the ripple is not periodic after {RIPPLE_CYCLES[-1]} cycles ({last[0]:.4g} V, {last[1]:.4g} V)")


def mismatch_sample():
    """Whether this run is a mismatch sample (its models carry the mismatch switch)."""
    path = os.environ.get("SIGNOFF_HEADER")
    if not path:
        return False
    text = pathlib.Path(path).read_text()
    switch = re.search(r"(?im)^\.param\s+mc_mm_switch\s*=\s*(\S+)", text)
    return bool(switch and float(switch.group(1)) != 0) or bool(re.search(r"(?im)^\.lib\s+\S+\s+\w+_mm\s*$", text))


def skew(where):
    """The switch-gate skew deck, bench/pump_skew.sp, with this corner's models and cells."""
    text = (sim.ROOT / "bench" / "pump_skew.sp").read_text()
    title, body = text.split("\n", 1)
    body = re.sub(r"(?m)^\.end\s*$", "", body)
    output = sim.run("pump_skew", body, title=title, where=where)
    found = {name: value for name, value in sim.values(output).items() if name.startswith("skew_")}
    if len(found) != 12:
        raise measure.MeasureError(f"the skew deck printed {len(found)} of its 12 figures")
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--skew", action="store_true", help="only the switch-gate skew at this corner")
    args = parser.parse_args()
    where = sim.folder("pump")
    before = sim.cpu_seconds()

    if args.skew:
        for name, value in skew(where).items():
            print(f"{name} = {value:.3f}")
        print(f"cpu_s = {sim.cpu_seconds() - before:.1f}")
        return

    netlist = leaf_netlist()

    # static phase error over the control window
    zeros, _ = phase_error(netlist, where)
    with open(where / "phase_error.csv", "w") as table:
        table.write("vctrl_v,zero_charge_offset_ps\n")
        for level in WINDOW:
            table.write(f"{level:.3f},{zeros[level] * 1e12:.3f}\n")
    for level in WINDOW:
        print(f"zero_charge_offset_ps_{level:.2f}".replace(".", "v") + f" = {zeros[level] * 1e12:.3f}")
    worst = largest_magnitude([zeros[level] for level in WINDOW])
    phase_cpu = sim.cpu_seconds() - before
    print(f"phase_error_ps = {abs(worst) * 1e12:.3f}")
    print(f"phase_error_signed_ps = {worst * 1e12:.3f}")
    print(f"phase_cpu_s = {phase_cpu:.1f}")

    # reference spur for every N; a mismatch sample judges the phase error only
    if mismatch_sample():
        print(f"cpu_s = {sim.cpu_seconds() - before:.1f}")
        return
    locks, ring_runs = oscillators(netlist, where)
    print(f"ring_runs = {ring_runs}")
    levels = numpy.array(WINDOW)
    offsets = numpy.array([zeros[level] for level in WINDOW])
    for divide, point in locks.items():
        offset = float(numpy.interp(point["vctrl"], levels, offsets))
        amplitude, _ = ripple(netlist, where, point["vctrl"], offset, f"ripple_{divide}")
        spur = spur_dbc(point["gain"], amplitude)
        print(f"n{divide}_band = {point['band']}")
        print(f"n{divide}_vctrl_v = {point['vctrl']:.4f}")
        print(f"n{divide}_gain_mhz_per_v = {point['gain'] / 1e6:.2f}")
        print(f"n{divide}_offset_ps = {offset * 1e12:.3f}")
        print(f"n{divide}_ripple_uv = {amplitude * 1e6:.4f}")
        print(f"spur_dbc = {spur:.2f}")
    print(f"cpu_s = {sim.cpu_seconds() - before:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, sim.SimulationError) as error:
        raise SystemExit(f"pump: {error}")
