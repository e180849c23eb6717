#!/usr/bin/env python3
"""Reference spur and static phase error of the detector, pump and loop filter on transistors.

The static phase error is the feedback offset at which the charge of one reference cycle into a held
pump output is zero, over the control window, with fb from a copy of the counters' output stage. For every N the ring runs at this corner give the band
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
import measure  # noqa: E402
import oscillator  # noqa: E402
import sim  # noqa: E402

FREF = 50e6
PERIOD = 1 / FREF
DIVIDES = range(12, 17)
VMID = 0.85
LEAVES = ("bias", "pfd", "cp", "loop_filter", "ring", "phase_buffer", "prescaler", "counters")
SWITCH_NETS = {"up", "upb", "dn", "dnb", "fb", "cpout"}

# zero-charge runs: bench/pump_charge.sp, every level of the window in one run, the three central
# offsets of its coarse pass (-60, 0 and +60 ps) after a warm-up cycle. A level whose charge keeps
# its sign over them runs again with the whole coarse pass, from -300 to +300 ps
WINDOW = (0.55, 0.65, 0.75, 0.85, 0.95, 1.05, 1.15)
CHARGE_DECK = pathlib.Path(__file__).resolve().parent / "pump_charge.sp"
COARSE_CYCLES = 7
CENTRAL_CYCLES = 3
DENSE_CYCLES = 7
FIRST = 15e-9
STEP = 200e-12

# feedback: a copy of the counters' output stage (closed_loop.output_stage), driven with the edges of the
# counters' own drive into it, in the charge deck and the ripple runs alike. A short run of the counters
# at this corner, clocked as the prescaler clocks them, with the detector's input and the core's wire
# estimate on fb, measures those edges and the stage's delay, by which the drive leads fb. rst must
# cover three counter clock edges, or the feedback flip-flop may leave reset set and pulse fb at release
PROBE_CLOCK = 200e6
PROBE_RELEASE = 16.5e-9
PROBE_STOP = 46e-9
FEEDBACK_SOURCE = re.compile(r"(?m)^bfb fb_src 0 .*\n(?:\+.*\n)*rfb fb_src fb 50\n")

# ring runs, every one in one ngspice session. The band search's trials at vmid count 4 periods, and
# 8 when a decision lies within SEARCH_MARGIN; the kept band's run at vmid and one GAIN_SPAN away on
# the side of its lock give the gain, and a lock beyond that gets a third run there. Each run lasts
# long enough for a ring SLACK times as fast as its estimate
TRIAL_PERIODS = 4
COUNT_PERIODS = 8
SEARCH_MARGIN = 2e-3
GAIN_SPAN = 0.075
SLACK = 0.85

# locked ripple: the 50 MHz amplitude of the last cycle must agree with the cycle before within 5 %.
# A microvolt ripple needs the tighter tolerance: at reltol 1e-4 single cycles scattered by 30 %, at
# 1e-5 by 0.23 % once settled, and the fourth cycle lies 0.1 to 0.5 % below the settled amplitude
RIPPLE_CYCLES = (4, 8)
RIPPLE_WINDOW = 1
PERIODIC = 0.05
RIPPLE_TOLERANCE = "trtol=1 reltol=1e-5"


# measurements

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


def chord(points, target):
    """Control voltage for TARGET and the gain there, from the line through two (vctrl, Hz) points."""
    points = sorted(points)
    if len(points) != 2 or not all(math.isfinite(value) for point in points for value in point):
        raise measure.MeasureError("the lock point needs two finite (vctrl, Hz) points")
    (low, f_low), (high, f_high) = points
    if not (high > low and f_high > f_low):
        raise measure.MeasureError("the tuning points must lie at distinct levels and rise in frequency")
    gain = (f_high - f_low) / (high - low)
    return low + (target - f_low) / gain, gain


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
xbias en fast ib_cp ib_ring vmid vdd 0 bias
vring ib_ring 0 1.3 $ ring supply node
xpfd ref fb pfd_en up upb dn dnb pe vdd 0 pfd
xcp up upb dn dnb cp_en preset vmid ib_cp cpout vdd 0 cp
{closed_loop.wire_loads(nets)}
"""


def charge_deck(levels, central, dense, feedback):
    """bench/pump_charge.sp for LEVELS, with the central three or all seven offsets of its coarse pass,
    with or without its dense pass, and its feedback source replaced by the lines FEEDBACK at its end."""
    text = CHARGE_DECK.read_text()
    settings = ((r"^set levels = \(.*\)$", "set levels = ( " + " ".join(f"{level:.6g}" for level in levels) + " )"),
                (r"^set central = .*$", f"set central = {int(bool(central))}"),
                (r"^set dense = .*$", f"set dense = {int(bool(dense))}"))
    for pattern, line in settings:
        text, count = re.subn(pattern, line, text, flags=re.M)
        if count != 1:
            raise measure.MeasureError(f"{CHARGE_DECK.name} holds {count} lines for {line.split('=')[0].strip()}, not one")
    text, count = FEEDBACK_SOURCE.subn("", text)
    if count != 1:
        raise measure.MeasureError(f"{CHARGE_DECK.name} holds {count} feedback sources, not one")
    title, body = text.split("\n", 1)
    # the feedback goes last, so that a mismatch sample draws the detector's and pump's devices as it
    # would with the deck's own source
    return title, re.sub(r"(?m)^\.end\s*$", "", body).rstrip() + "\n\n" + feedback.strip() + "\n"


def charge_table(output, count, central=False, dense=False):
    """Coarse cycles (offset, charge), the deck's own zero, and any dense cycles of each of COUNT levels,
    from the lines that bench/pump_charge.sp prints. A level with a line missing, repeated or out of
    order fails."""
    coarse = CENTRAL_CYCLES if central else COARSE_CYCLES
    names = ("index", "coarse_offset", "coarse_charge", "zero", "dense_offset", "dense_charge")
    # ngspice prefixes each name with its plot (const.index, tran1.zero)
    lines = re.findall(r"(?m)^\s*(?:\w+\.)?(" + "|".join(names) + r")\s*=\s*(\S+)\s*$", output)
    expected = []
    for index in range(count):
        expected += [("index", index), ("coarse_offset", None), ("coarse_charge", None)] * coarse
        expected += [("index", index), ("zero", None)]
        if dense:
            expected += [("index", index), ("dense_offset", None), ("dense_charge", None)] * DENSE_CYCLES
    if len(lines) != len(expected):
        raise measure.MeasureError(f"the charge deck printed {len(lines)} figures for {count} levels, not {len(expected)}")
    levels = [{"coarse": [], "zero": None, "dense": []} for _ in range(count)]
    pair = []
    for (name, text), (wanted, index) in zip(lines, expected):
        try:
            value = float(text)
        except ValueError:
            raise measure.MeasureError(f"the charge deck printed {name} = {text}") from None
        if name != wanted or not math.isfinite(value) or (index is not None and value != index):
            raise measure.MeasureError(f"the charge deck printed {name} = {text} where {wanted} was due")
        if name == "index":
            level = levels[index]
        elif name == "zero":
            level["zero"] = value
        else:
            pair.append(value)
            if len(pair) == 2:
                level[name.split("_")[0]].append(tuple(pair))
                pair = []
    return levels


def charge_runs(where, levels, central, feedback):
    """Coarse cycles of every one of LEVELS from one run of bench/pump_charge.sp with the feedback lines FEEDBACK."""
    title, body = charge_deck(levels, central, False, feedback)
    output = sim.run("pump_charge", body, title=title, where=where)
    return [table["coarse"] for table in charge_table(output, len(levels), central)]


def phase_error(where, feedback, levels=WINDOW):
    """Zero-charge offset at every one of LEVELS, interpolated between the coarse cycles either side of
    it, and those cycles, with the feedback lines FEEDBACK."""
    found, points = {}, {}
    for central in (True, False):
        pending = [level for level in levels if level not in found]
        if not pending:
            break
        folder = where / ("phase_central" if central else "phase_coarse")
        folder.mkdir(exist_ok=True)
        for level, cycles in zip(pending, charge_runs(folder, pending, central, feedback)):
            points[level] = cycles
            zero = measure.zero_crossing(*zip(*cycles))
            if zero is not None:
                found[level] = zero
    missing = [level for level in levels if level not in found]
    if missing:
        raise measure.MeasureError(f"the charge at {missing} V keeps its sign from -300 to +300 ps")
    return {level: found[level] for level in levels}, points


def expected(known, code, target):
    """Frequency of CODE at vmid for sizing its run: the period taken as a line in the code through the
    two nearest codes of KNOWN (code: Hz), or TARGET while fewer are known. The period of the ring
    grows with the band capacitance that each code leaves switched in, so nearly as a line."""
    if len(known) < 2:
        return target
    (first, f_first), (second, f_second) = sorted(known.items(), key=lambda item: (abs(item[0] - code), item[0]))[:2]
    period = 1 / f_first + (code - first) * (1 / f_second - 1 / f_first) / (second - first)
    return 1 / period if period > 0 else target


def oscillators(netlist, where):
    """Band, control voltage and gain (Hz/V) for every N, from ring runs as the band search makes them,
    and the number of runs."""
    folder = where / "ring"
    folder.mkdir(exist_ok=True)
    points = oscillator.forced_points([VMID], netlist, folder)
    found, runs = {}, {}
    with oscillator.Held(VMID, points[VMID], netlist, folder, "ring") as held:
        def frequency(band, level, periods, slowest):
            if (band, level, periods) not in runs:
                runs[(band, level, periods)] = held.frequency(band, periods, slowest, level)
            return runs[(band, level, periods)]

        # band search at vmid
        for divide in DIVIDES:
            target = divide * FREF
            for periods in (TRIAL_PERIODS, COUNT_PERIODS):
                def trial(code):
                    known = {key[0]: value for key, value in runs.items() if key[1] == VMID}
                    return frequency(code, VMID, periods, SLACK * expected(known, code, target))

                band, margin = oscillator.search(trial, target)
                if margin >= SEARCH_MARGIN:
                    break
            found[divide] = {"band": band, "margin": margin, "periods": periods, "target": target,
                             "points": [(VMID, runs[(band, VMID, periods)])]}

        # the kept band on the side of its lock, and beyond that side where the lock lies there
        for point in found.values():
            at_vmid = point["points"][0][1]
            level = round(VMID + (GAIN_SPAN if at_vmid < point["target"] else -GAIN_SPAN), 6)
            point["points"].append((level, frequency(point["band"], level, point["periods"], SLACK * at_vmid)))
            vctrl, gain = chord(point["points"], point["target"])
            if abs(vctrl - VMID) > GAIN_SPAN:
                beyond = float(numpy.clip(round(vctrl, 3), 0.55, 1.15))
                point["points"].append((beyond, frequency(point["band"], beyond, point["periods"], SLACK * at_vmid)))
                vctrl, gain = chord(point["points"][1:], point["target"])
            point |= {"vctrl": vctrl, "gain": gain}
    return found, len(runs)


def probe_deck(drive):
    """The counters at N = 16 from the prescaler's output inverter, fb loaded as in the core."""
    period = 1 / PROBE_CLOCK
    return f"""
vsup vdd 0 {{vdd}}
vclock clock_src 0 pulse(0 {{vdd}} 1n 100p 100p {period / 2 - 100e-12:.6g} {period:.6g})
rclock clock_src clock 50
xclockp clk clock vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 nrd=0.17 nrs=0.17
xclockn clk clock 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
vreset reset_src 0 pwl(0 {{vdd}} {PROBE_RELEASE:.6g} {{vdd}} {PROBE_RELEASE + 100e-12:.6g} 0)
rreset reset_src rst 50
vb2 b2 0 {{vdd}}
vlow low 0 0
xcounters clk low low b2 low low rst mc fb vdd 0 counters
cwm mc 0 3f $ wire estimate

* the disabled detector's input and the core's wire estimate on fb
vref ref 0 0
vpfden pfd_en 0 0
xpfd ref fb pfd_en up upb dn dnb pe vdd 0 pfd
{closed_loop.wire_loads({"fb"})}

.options method=trap
.tran 10p {PROBE_STOP:.6g} 0 25p
.control
set num_threads=1
save v(fb) v(xcounters.{drive})
run
wrdata probe.txt v(fb) v(xcounters.{drive})
.endc
"""


def probe_edges(time, fb, drive, vdd):
    """The counters' feedback edge (closed_loop.feedback_edges) at the first feedback edge after the reset,
    refused unless the output stage's delay lies between 0 and 1 ns."""
    found = closed_loop.feedback_edges({"time": time, "fb": fb, "drive": drive}, vdd, PROBE_RELEASE)
    if not 0 < found["stage_delay"] < 1e-9:
        raise measure.MeasureError(f"the output stage's delay is {found['stage_delay'] * 1e12:.1f} ps")
    return found


def feedback_probe(netlist, where):
    """The counters' edges at this corner (probe_edges) and the copy of their output stage."""
    stage, drive = closed_loop.output_stage(netlist)
    folder = where / "feedback"
    folder.mkdir(exist_ok=True)
    sim.run("feedback_probe", probe_deck(drive), title="counters' feedback edge into the detector", where=folder,
            netlist=netlist)
    data = sim.table(folder / "probe.txt", ["fb", "drive"])
    return probe_edges(data["time"], data["fb"], data["drive"], sim.corner()["vdd"]), stage


def feedback_lines(edges, stage, late):
    """fb through STAGE, the copy of the counters' output stage, its drive a tanh with the counters' EDGES,
    so that fb crosses mid-swing LATE (seconds, or an expression of them) after the first reference edge."""
    for name in ("drive_fall", "drive_rise", "stage_delay"):
        value = edges.get(name)
        if not (isinstance(value, float) and math.isfinite(value) and value > 0):
            raise measure.MeasureError(f"the feedback edge needs a positive {name}, not {value!r}")
    late = f"{late:.12g}" if isinstance(late, (int, float)) else late
    phase = f"6.283185307 * {FREF:.6g} * (time - {FIRST + 50e-12 - edges['stage_delay']:.12g} - ({late}))"
    wave = closed_loop.drive_wave(phase, edges["drive_fall"], edges["drive_rise"])
    return "\n".join([f"bdrive drive 0 v = {wave}", "xout drive 0 fb vdd 0 fb_stage", stage])


def ripple_deck(vctrl, offset, cycles, internal, feedback):
    """Detector, pump and filter at VCTRL with fb OFFSET late through the counters' output stage (FEEDBACK
    holds its edges and copy), the ring's control port as its load."""
    held = [f"v(vctrl)={vctrl:.6g}", f"v(cpout)={vctrl:.6g}"] + [f"v(xfilter.{node})={vctrl:.6g}" for node in internal]
    stop = FIRST + (cycles - 0.5) * PERIOD + 1e-9
    return detector_and_pump(FIRST - PERIOD / 2 - 2e-9, SWITCH_NETS | {"vctrl"}) + f"""
{feedback_lines(*feedback, offset)}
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


def last_windows(data, vdd, window=RIPPLE_WINDOW):
    """50 MHz amplitude of vctrl over the WINDOW cycles before the last WINDOW, and over the last, each
    cycle centred on a reference edge."""
    starts = measure.crossings(data["time"], data["ref"], vdd / 2) - PERIOD / 2
    if starts.size < 2 * window + 1:
        raise measure.MeasureError(f"{starts.size} reference edges for two windows of {window} cycles")
    return [ripple_amplitude(data["time"], data["vctrl"], start, periods=window) for start in (starts[-2 * window], starts[-window])]


def ripple(netlist, where, vctrl, offset, name, feedback):
    """50 MHz amplitude of vctrl over the last RIPPLE_WINDOW cycles, once it agrees with the window before,
    and both windows' amplitudes; FEEDBACK holds the counters' edges and the copy of their output stage."""
    _, internal = closed_loop.filter_capacitors(netlist)
    vdd = sim.corner()["vdd"]
    folder = where / name
    folder.mkdir(exist_ok=True)
    for cycles in RIPPLE_CYCLES:
        sim.run("ripple", ripple_deck(vctrl, offset, cycles, internal, feedback), title="locked ripple of detector, pump and filter",
                where=folder, netlist=netlist)
        data = sim.table(folder / "ripple.txt", ["ref", "vctrl"])
        if abs(data["vctrl"][0] - vctrl) > 1e-3:
            raise measure.MeasureError(f"{name}: the run started at {data['vctrl'][0]:.4f} V, not {vctrl:.4f} V")
        try:
            last = last_windows(data, vdd)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{name}: {error}") from None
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

    # the counters' feedback edge
    edges, stage = feedback_probe(netlist, where)
    for name in ("fb_rise", "drive_fall", "drive_rise", "stage_delay"):
        print(f"feedback_{name}_ps = {edges[name] * 1e12:.2f}")
    feedback = (edges, stage)

    # static phase error over the control window
    zeros, _ = phase_error(where, feedback_lines(edges, stage, "v(offset)"))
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
    ring_before = sim.cpu_seconds()
    locks, ring_runs = oscillators(netlist, where)
    ring_cpu = sim.cpu_seconds() - ring_before
    print(f"ring_runs = {ring_runs}")
    levels = numpy.array(WINDOW)
    offsets = numpy.array([zeros[level] for level in WINDOW])
    ripple_before = sim.cpu_seconds()
    for divide, point in locks.items():
        offset = float(numpy.interp(point["vctrl"], levels, offsets))
        amplitude, _ = ripple(netlist, where, point["vctrl"], offset, f"ripple_{divide}", feedback)
        spur = spur_dbc(point["gain"], amplitude)
        print(f"n{divide}_band = {point['band']}")
        print(f"n{divide}_vctrl_v = {point['vctrl']:.4f}")
        print(f"n{divide}_gain_mhz_per_v = {point['gain'] / 1e6:.2f}")
        print(f"n{divide}_offset_ps = {offset * 1e12:.3f}")
        print(f"n{divide}_ripple_uv = {amplitude * 1e6:.4f}")
        print(f"spur_dbc = {spur:.2f}")
    print(f"ring_cpu_s = {ring_cpu:.1f}")
    print(f"ripple_cpu_s = {sim.cpu_seconds() - ripple_before:.1f}")
    print(f"cpu_s = {sim.cpu_seconds() - before:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, sim.SimulationError) as error:
        raise SystemExit(f"pump: {error}")
