#!/usr/bin/env python3
"""Closed loop at N = 16: a settling run around a fitted oscillator and divider, and ten cycles on transistors.

The band and the control voltage come from short oscillator runs made here, at the same corner, as
the band search would make them, with a secant step on a third run. A short open-loop probe of the
whole core finds the feedback edges and their shape. The detector and pump's zero-charge offset
comes from a run of its own, the settling run starts with the feedback edge 1 ns late, and the ten
transistor cycles start 50 ps from the zero-charge offset and are judged against it. The real-number
model, fitted in the loop's band at this corner, is then started from each run's state and compared
with it cycle by cycle.
"""
import argparse
import concurrent.futures
import json
import math
import os
import pathlib
import re
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import agreement  # noqa: E402
import bias_filter  # noqa: E402
import control_path  # noqa: E402
import fit  # noqa: E402
import lock  # noqa: E402
import measure  # noqa: E402
import sim  # noqa: E402
from oscillator import (COUNT_START, NEVER, RING_START, SHUNT, SOLVER, STEP, band_inputs, bias_of,  # noqa: E402
                        count_frequency, lane_loads, leaf_netlist, lifted_runs, logic, preset, ring_kicks,
                        ring_lift, subcircuits, transistor_ring, vco_frequency)
import sv_run  # noqa: E402

FREF = 50e6
DIVIDE = 16
TARGET = DIVIDE * FREF
PORT_CAPACITANCE = 20e-15  # ring control port, 19 to 22 fF over the corners (bench/vtoi.py)

# the counters' reset, which must last three prescaler cycles of a running ring
DIVIDER_RELEASE = 20e-9

# settling run: within 5 ps of its settled offset by 0.7 us at tt and 1 us at ss, then the
# judged cycles. It has no ring, so its step follows the detector's and pump's edges under a tight
# truncation error; the settled offset then moves by under 0.05 ps for a largest step of 100 ps to 1 ns
SETTLE = 1.2e-6
JUDGED = 20
SETTLED_SPREAD = 5e-12
SETTLING_STEP = 1e-9
TIGHT = "trtol=1 reltol=1e-4"
START_LATE = 1e-9

# ten cycles on transistors, started CHECK_START late of the zero-charge offset. The comparison's
# own floor, the run's drift that vctrl does not explain and its zero-charge offset's spread with
# the numerics, reached 6.5 ps at ff; it must stay under a quarter of the 20 % row, so the step is
# the 200 ps that the comparison allows at most
CHECK_CYCLES = 10
CHECK_STEP = STEP
CHECK_START = 200e-12
FLOOR_LIMIT = 5.0
DEADBAND = 10e-12

# zero-charge run: detector and pump on transistors, offsets stepped one a cycle
ZERO_OFFSETS = tuple(1e-12 * offset for offset in range(-100, 61, 20))
ZERO_WARMUP = 2
ZERO_STEP = 25e-12


# pieces of the core

def stage_gate(devices, output):
    """The static gate that drives OUTPUT: every device whose drain or source reaches it through other
    such devices, the nets of their channels, and their inputs."""
    supplies = {"vdd", "vss"}
    nets, gate = {output}, []
    grown = True
    while grown:
        grown = False
        for words in devices:
            if words not in gate and {words[1].lower(), words[3].lower()} & nets:
                gate.append(words)
                nets |= {words[1].lower(), words[3].lower()} - supplies
                grown = True
    return gate, nets, {words[2].lower() for words in gate} - nets - supplies


def output_stage(netlist):
    """A copy of the counters' output stage as subcircuit fb_stage (drive rst fb fb_logic vdd vss).

    The stage is the chain of static gates from fb back to the gate that takes rst. Every gate before
    that one must have a single input, and that gate's inputs must be rst and one node of the counters,
    which becomes drive. fb_logic's buffer is followed back the same way to the net of that chain from
    which it branches, which must not be fb, so the copy loads the chain as the counters do."""
    body = subcircuits(netlist).get("counters")
    if body is None:
        raise SystemExit("loop: no counters cell to copy the feedback output stage from")
    lines = re.sub(r"\n\+", " ", body).splitlines()
    devices = [line.split() for line in lines[1:] if line[:1].lower() == "x"]

    # fb back to the gate that takes rst
    stage, chain, output = [], set(), "fb"
    while True:
        gate, nets, inputs = stage_gate(devices, output)
        stage += gate
        chain |= nets
        if "rst" in inputs or len(inputs) != 1 or len(stage) > len(devices):
            break
        output = inputs.pop()
    if "rst" not in inputs or len(inputs) != 2:
        raise SystemExit(f"loop: the counters' output stage has inputs {sorted(inputs)}, not rst and one more")
    drive = (inputs - {"rst"}).pop()

    # fb_logic back to the chain
    branch, output = [], "fb_logic"
    while True:
        gate, _, inputs = stage_gate(devices, output)
        if not gate or len(inputs) != 1 or len(branch) > len(devices):
            raise SystemExit(f"loop: fb_logic does not reach the output stage through single-input gates (at {output})")
        branch += gate
        output = inputs.pop()
        if output in chain:
            break
    if output == "fb":
        raise SystemExit("loop: fb_logic branches from fb, so the logic's load would sit on the detector's net")
    missed = [words[0] for words in devices if words[2].lower() in chain and words not in stage + branch]
    if missed:
        raise SystemExit(f"loop: the output stage also drives {', '.join(missed)}, which its copy would leave out")

    rename = {drive: "drive"}
    text = [sim.wrap([rename.get(word.lower(), word) for word in words[1:]], words[0]) for words in stage + branch]
    return "\n".join([".subckt fb_stage drive rst fb fb_logic vdd vss", *text, ".ends fb_stage"]), drive


def wire_loads(nets):
    """pll_core's wire estimates on NETS, as bench lines."""
    found = []
    for line in (sim.ROOT / "spice" / "pll_core.spice").read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0].lower().startswith("c") and words[1].lower() in nets and words[2].lower() == "vss":
            found.append(f"{words[0]} {words[1]} 0 {words[3]}")
    return "\n".join(found)


def drive_wave(phase, fall, rise, vdd="v(vdd)"):
    """The counters' drive into their output stage: low for a quarter of each cycle of PHASE (radians).

    Its fall starts the feedback pulse. The tanh edges have 20 to 80 % times FALL and RISE at 50 MHz."""
    sharp_fall = math.atanh(0.6) * 2 / (2 * math.pi * FREF * fall)
    sharp_rise = math.atanh(0.6) * 2 / (2 * math.pi * FREF * rise)
    return (f"{vdd} * (1 - 0.25 * (1 + tanh({sharp_fall:.6g} * sin({phase}))) "
            f"* (1 + tanh({sharp_rise:.6g} * cos({phase}))))")


FITTED_VCO = """
* oscillator fitted to the transistor runs of this corner, for the settling run;
* tap carries the phase lead over the nominal frequency, in ring cycles, not a logic level
.subckt vco vctrl band0 band1 band2 band3 ib_ring en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 tap vdd vss
{path}
bdrift vss tap i = (time > 0 ? 1 : 0) * (pwl(v(control), {table}) - fit_nominal)
cdrift tap vss 1
rdrift tap vss 1e15
cport vctrl vss {{fit_port}}
rib ib_ring vss 1.25k
rph0 ph0 vss 1k
rph1 ph1 vss 1k
rph2 ph2 vss 1k
rph3 ph3 vss 1k
rph4 ph4 vss 1k
rph5 ph5 vss 1k
rph6 ph6 vss 1k
rph7 ph7 vss 1k
.ends vco
"""

FITTED_DIVIDER = """
* divider fitted to the ring phase; its edge comes from a copy of the counters' output stage,
* driven with the edge that the transistor counters give it
.subckt divider clk b0 b1 b2 a0 a1 rst fb fb_logic vdd vss
bdrive drive vss v = {drive}
xout drive rst fb fb_logic vdd vss fb_stage
.ends divider
"""


def fitted_netlist(netlist, points, pole, edges):
    """The leaf netlist with the oscillator and divider replaced by models fitted at this corner.

    POINTS (vctrl, Hz) make the tuning line, POLE (Hz, or None) lags vctrl into it, and EDGES
    holds the measured 20 to 80 % times of the counters' drive into their output stage."""
    points = sorted(points)
    slope_low = (points[1][1] - points[0][1]) / (points[1][0] - points[0][0])
    slope_high = (points[-1][1] - points[-2][1]) / (points[-1][0] - points[-2][0])
    table = [(0.0, points[0][1] - slope_low * points[0][0])] + points + [(1.8, points[-1][1] + slope_high * (1.8 - points[-1][0]))]
    if pole:
        path = ("* control path: its dominant pole\n"
                "blag lag_in vss v = v(vctrl)\nrlag lag_in control 1k\n"
                f"clag control vss {1 / (2 * math.pi * 1e3 * pole):.6g}")
    else:
        path = "bcontrol control vss v = v(vctrl)"
    stage, _ = output_stage(netlist)
    # the feedback rises half a cycle after the counters' reset falls, as long as the ring runs at TARGET
    phase = f"6.283185307 * ((fit_nominal * (time - {DIVIDER_RELEASE:.6g}) + v(clk)) / fit_divide + 0.5)"
    values = {"fit_nominal": TARGET, "fit_divide": DIVIDE, "fit_port": PORT_CAPACITANCE}
    params = ".param " + " ".join(f"{key}={value:.9g}" for key, value in values.items())
    cells = subcircuits(netlist)
    kept = [body for name, body in cells.items() if name not in ("vco", "divider", "fb_stage")]
    models = re.findall(r"(?im)^\.model\b.*$", netlist)
    vco = FITTED_VCO.format(path=path, table=", ".join(f"{v:.6g}, {f:.9g}" for v, f in table))
    divider = FITTED_DIVIDER.format(drive=drive_wave(phase, edges["drive_fall"], edges["drive_rise"]))
    return "\n".join([params, *models, *kept, stage, vco, divider]) + "\n"


def filter_capacitors(netlist):
    """Current probes and orientation of every capacitor in the loop filter, and its inner nodes."""
    body = subcircuits(netlist).get("loop_filter", "")
    probes = []
    for line in re.sub(r"\n\+", " ", body).splitlines():
        words = line.split()
        if not words:
            continue
        name = words[0].lower()
        if name.startswith("x") and "cap_mim" in line.lower():
            probes.append((f"@c.xcore.xfilter.{name}.c1[i]", -1.0 if words[1].lower() in ("vss", "0") else 1.0))
        elif name.startswith("c"):
            probes.append((f"@c.xcore.xfilter.{name}[i]", -1.0 if words[1].lower() in ("vss", "0") else 1.0))
    if not probes:
        raise SystemExit("loop: the loop filter has no capacitor to measure the pump's charge with")
    internal = set()
    ports = body.split("\n", 1)[0].split()[2:]
    for line in re.sub(r"\n\+", " ", body).splitlines()[1:]:
        words = line.split()
        if words and words[0][0].lower() in "xrc":
            internal |= {word.lower() for word in words[1:3] if "=" not in word}
    internal -= {port.lower() for port in ports} | {"0", "vss"}
    return probes, sorted(internal)


def filter_start(vctrl, internal):
    """Initial conditions that hold the loop filter at VCTRL."""
    return [f"v(vctrl)={vctrl:.6g}", f"v(xcore.cpout)={vctrl:.6g}"] + [f"v(xcore.xfilter.{node})={vctrl:.6g}" for node in internal]


def loop_circuit(band, reference_delay, enable, options=SHUNT):
    """The core at N = 16 with the pump enabled and the detector released at ENABLE."""
    return f"""
.options {SOLVER} method=trap {options}
vsup vdd 0 {{vdd}}
vref ref_src 0 pulse(0 {{vdd}} {reference_delay:.6g} 100p 100p 9.9n 20n)
rref ref_src ref 50
{logic("en", "en", "{vdd}")}
{logic("fast", "fast", "0")}
{logic("ring", "en_ring", 1, RING_START)}
* the pump is enabled with the bias, long before the detector is released
{logic("cpen", "cp_en", "{vdd}")}
{logic("pfden", "pfd_en", 1, enable)}
{logic("preset", "preset", "0")}
{logic("divrst", "div_rst", 0, DIVIDER_RELEASE)}
{band_inputs(band)}
{logic("b0", "b0", "0")}
{logic("b1", "b1", "0")}
{logic("b2", "b2", "{vdd}")}
{logic("a0", "a0", "0")}
{logic("a1", "a1", "0")}
xcore ref en fast en_ring cp_en pfd_en preset div_rst band0 band1 band2 band3 b0 b1 b2 a0 a1
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb_logic pe vctrl vdd 0 pll_core
{lane_loads()}
{sim.logic_load()}
"""


def loop_deck(band, vctrl, netlist, stop, reference_delay, enable, step, extra=(), options=SHUNT, start=None):
    """The core deck; START, the node voltages of a like run, begins its operating point. The bias's
    filter nodes prf and pr are saved where the bias has them."""
    probes, internal = filter_capacitors(netlist)
    held = filter_start(vctrl, internal)
    nodes = [f"xfilter.{node}" for node in internal]
    bias = bias_of("xcore.xvco", netlist)
    filtered = [f"v({bias}.prf)", f"v({bias}.pr)"] if bias else []
    saved = ["v(ref)", "v(xcore.fb)", "v(ph0)", "v(vctrl)", "i(vsup)", "v(xcore.cpout)"] + [f"v(xcore.{node})" for node in nodes]
    saved += [probe for probe, _ in probes] + list(extra) + filtered
    body = loop_circuit(band, reference_delay, enable, options) + f"""
{sim.wrap(held, ".ic")}
{fit.nodeset(start) if start else ""}
.tran 10p {stop:.6g} 0 {step:.6g}
.control
set num_threads=1
save {" ".join(saved)}
run
wrdata loop.txt {" ".join(saved)}
.endc
"""
    names = ["ref", "fb", "ph0", "vctrl", "supply", "cpout"] + nodes + [f"c{index}" for index in range(len(probes))]
    names += [f"extra{index}" for index in range(len(extra))] + (["prf", "pr"] if bias else [])
    return body, names, [sign for _, sign in probes]


def simulate(band, vctrl, netlist, where, stop, reference_delay, enable, name, step, extra=(), options=SHUNT, start=None, lift=None,
             pr=None):
    """A core run and its waves; LIFT (V), if given, starts the bias's filtered ring gate that far above PR, the
    bias's diode node at the operating point (oscillator.ring_lift)."""
    body, names, signs = loop_deck(band, vctrl, netlist, stop, reference_delay, enable, step, extra, options, start)
    bias = bias_of("xcore.xvco", netlist)
    lines = ""
    if lift is not None and bias:
        if pr is None:
            raise SystemExit(f"loop: {name}: no pr for a lifted start of the bias's filter")
        lines = bias_filter.start_lines(pr, lift, bias)
    where.mkdir(parents=True, exist_ok=True)
    before = sim.cpu_seconds()
    bias_filter.run(name, body, bias, target=lift if lines else 0.0, lines=lines, title="closed loop at N = 16", where=where,
                    netlist=netlist)
    cpu = sim.cpu_seconds() - before
    data = sim.table(where / "loop.txt", names)
    # a failed operating point falls back to a transient one, which drops the .ic preset
    if abs(data["vctrl"][0] - vctrl) > 0.01:
        raise SystemExit(f"loop: {name} started at vctrl {data['vctrl'][0]:.3f} V, not the preset {vctrl:.3f} V")
    data["pump"] = sum(sign * data[f"c{index}"] for index, sign in enumerate(signs))
    return data, cpu


def running_offset(data, start, stop, name):
    """prf's offset from its running value (V) from START to STOP of a core run, over the tolerance it fails."""
    if "prf" not in data:
        return None
    offset = bias_filter.running(data["time"], data["prf"], data["pr"], start, stop)
    if abs(offset) > bias_filter.RUNNING_TOLERANCE:
        raise SystemExit(f"loop: in the {name} the filtered ring gate runs {1e3 * offset:+.4f} mV from its running value "
                         f"(tolerance {1e3 * bias_filter.RUNNING_TOLERANCE:g} mV)")
    return offset


# zero-charge offset of the transistor detector and pump

def zero_deck(vctrl, edges, offsets, netlist, options=TIGHT):
    """Bias, detector and pump on transistors with out held at VCTRL, one feedback offset a cycle."""
    first = 15e-9
    times = [first + 1 / FREF * (index + 0.5) for index in range(len(offsets))]
    schedule = [f"0 {offsets[0]:.6g}"]
    for time, before, after in zip(times, offsets, offsets[1:]):
        schedule.append(f"{time:.6g} {before:.6g} {time + 1e-9:.6g} {after:.6g}")
    # the drive leads the feedback edge by the output stage's delay, as measured on the counters
    phase = f"6.283185307 * {FREF:.6g} * (time - {first + 50e-12 - edges['stage_delay']:.6g} - v(offset))"
    stop = first + (len(offsets) - 0.5) / FREF + 1e-9
    stage, _ = output_stage(netlist)
    body = f"""
.options {SOLVER} method=trap {options}
vsup vdd 0 {{vdd}}
{logic("en", "en", "{vdd}")}
{logic("fast", "fast", "0")}
{logic("cpen", "cp_en", "{vdd}")}
{logic("pfden", "pfd_en", 1, first - 0.5 / FREF)}
{logic("preset", "preset", "0")}
vref ref_src 0 pulse(0 {{vdd}} {first:.6g} 100p 100p 9.9n 20n)
rref ref_src ref 50
* feedback: the counters' output stage, driven with their measured edge, one offset a cycle
{sim.wrap(schedule, "voffset offset 0 pwl(")} )
bdrive drive 0 v = {drive_wave(phase, edges["drive_fall"], edges["drive_rise"])}
xout drive 0 fb fb_logic vdd 0 fb_stage
{sim.logic_load()}
xbias en fast ib_cp ib_ring vmid vdd 0 bias
vring ib_ring 0 1.3 $ ring supply node
xpfd ref fb pfd_en up upb dn dnb pe vdd 0 pfd
xcp up upb dn dnb cp_en preset vmid ib_cp cpout vdd 0 cp
vhold cpout 0 {vctrl:.6g}
{wire_loads({"up", "upb", "dn", "dnb", "fb", "cpout"})}
{stage}
.tran 10p {stop:.6g} 0 {ZERO_STEP:.6g}
.control
set num_threads=1
save v(ref) v(fb) i(vhold)
run
wrdata zero.txt v(ref) v(fb) i(vhold)
.endc
"""
    return body


def zero_crossing(offsets, charges):
    """Offset where the charge per cycle crosses zero (measure.zero_crossing); a run without a sign change fails."""
    zero = measure.zero_crossing(offsets, charges)
    if zero is None:
        raise measure.MeasureError("the charge does not change sign over the stepped offsets")
    return zero


def zero_charge(vctrl, edges, netlist, where, options=TIGHT):
    """The transistor detector and pump's zero-charge offset at VCTRL, with the counters' feedback edge, at the
    numerics of OPTIONS; the stepped offsets and their charges beside it."""
    offsets = [ZERO_OFFSETS[0]] * ZERO_WARMUP + list(ZERO_OFFSETS)
    vdd = sim.corner()["vdd"]
    where.mkdir(parents=True, exist_ok=True)
    sim.run("zero_charge", zero_deck(vctrl, edges, offsets, netlist, options), title="detector and pump charge against the feedback offset",
            where=where, netlist=netlist)
    data = sim.table(where / "zero.txt", ["ref", "fb", "pump"])
    reference = measure.crossings(data["time"], data["ref"], vdd / 2)
    feedback = measure.crossings(data["time"], data["fb"], vdd / 2)
    nearest, error = lock.offsets(reference, feedback, 1 / FREF)
    if error.size != len(offsets):
        raise measure.MeasureError(f"zero-charge run: {error.size} feedback edges for {len(offsets)} cycles")
    charge = lock.charges(data["time"], data["pump"], nearest, 1 / FREF)
    return zero_crossing(error[ZERO_WARMUP:], charge[ZERO_WARMUP:]), error[ZERO_WARMUP:], charge[ZERO_WARMUP:]


# measurements

def edge_times(time, wave, low, high, edge, after):
    """20 to 80 % time of the first EDGE of WAVE (swing LOW to HIGH) after AFTER, and its mid-swing time."""
    span = high - low
    levels = [low + 0.2 * span, low + 0.5 * span, low + 0.8 * span]
    found = []
    for level in levels:
        crossings = measure.crossings(time, wave, level, edge)
        crossings = crossings[crossings > after]
        if crossings.size == 0:
            raise measure.MeasureError(f"no {edge} edge after {after:g} s")
        found.append(crossings[0])
    if not (found[0] < found[1] < found[2] if edge == "rise" else found[2] < found[1] < found[0]):
        raise measure.MeasureError(f"the {edge} edge is not monotonic")
    return abs(found[2] - found[0]), found[1]


def feedback_edges(probe, vdd, release=DIVIDER_RELEASE):
    """First feedback edge after the counters' reset at RELEASE, and the shape of the transistor feedback
    edge: fb's rise and fall, the rise and fall of the counters' drive into their output stage, the
    stage's delay from the drive's fall to fb's rise at mid-swing, and fb_logic's rise and its delay
    from fb's at mid-swing."""
    if probe.get("fb_logic") is None:
        raise measure.MeasureError("the probe holds no fb_logic wave")
    edges = measure.crossings(probe["time"], probe["fb"], vdd / 2)
    edges = edges[edges > release]
    if edges.size < 1:
        raise measure.MeasureError("the counters gave no feedback edge after their reset")
    first = edges[0]
    found = {"first": first}
    found["fb_rise"], fb_mid = edge_times(probe["time"], probe["fb"], 0.0, vdd, "rise", first - 1e-9)
    found["drive_fall"], drive_mid = edge_times(probe["time"], probe["drive"], 0.0, vdd, "fall", first - 2e-9)
    found["fb_fall"], _ = edge_times(probe["time"], probe["fb"], 0.0, vdd, "fall", first)
    found["drive_rise"], _ = edge_times(probe["time"], probe["drive"], 0.0, vdd, "rise", first)
    found["stage_delay"] = fb_mid - drive_mid
    found["logic_rise"], logic_mid = edge_times(probe["time"], probe["fb_logic"], 0.0, vdd, "rise", first - 1e-9)
    found["logic_delay"] = logic_mid - fb_mid
    return found


def figures(data, enable, vdd, judged=JUDGED):
    """Lock error, settled offset and settling of the settling run."""
    level = vdd / 2
    reference = measure.crossings(data["time"], data["ref"], level)
    feedback = measure.crossings(data["time"], data["fb"], level)
    feedback = feedback[feedback > enable]
    nearest, error = lock.offsets(reference, feedback, 1 / FREF)
    whole = nearest + 0.5 / FREF <= data["time"][-1]
    nearest, error = nearest[whole], error[whole]
    if error.size < judged + 1:
        raise measure.MeasureError(f"{error.size} cycles in the settling run, fewer than {judged + 1}")
    settled = float(numpy.mean(error[-judged:]))
    charge = lock.charges(data["time"], data["pump"], nearest, 1 / FREF)
    wrong, judged_cycles = lock.sign_errors(error, charge, settled, deadband=DEADBAND)
    outside = numpy.nonzero(numpy.abs(error - settled) > SETTLED_SPREAD)[0]
    settle = (nearest[outside[-1]] + 1 / FREF - nearest[0]) if outside.size else 0.0
    return {
        "lock_error_ps": lock.lock_error(error, judged) * 1e12,
        "initial_error_ps": error[0] * 1e12,
        "settled_error_ps": settled * 1e12,
        "settled_spread_ps": float(numpy.ptp(error[-judged:])) * 1e12,
        "settle_us": settle * 1e6,
        "judged_from_us": (nearest[-judged] - nearest[0]) * 1e6,
        "cycles": error.size,
        "settling_sign_errors": wrong,
        "settling_judged_cycles": judged_cycles,
        "vctrl_final_v": float(numpy.mean(data["vctrl"][data["time"] > nearest[-1] - 10 / FREF])),
    }, error, nearest


def settled(found):
    """Whether the judged cycles of the settling run lie after its settling and within SETTLED_SPREAD."""
    return found["settle_us"] <= found["judged_from_us"] + 1e-9 and found["settled_spread_ps"] <= SETTLED_SPREAD * 1e12


def in_lock(data, enable, vdd, zero, pole=None):
    """Count, sign, drift and power over a short transistor run started in lock; signs judged against ZERO.

    The drift is the offset's change that the control voltage, through the control path's pole POLE,
    does not explain (lock.own_drift), so the ring's own frequency error."""
    level = vdd / 2
    reference = measure.crossings(data["time"], data["ref"], level)
    feedback = measure.crossings(data["time"], data["fb"], level)
    feedback = feedback[feedback > enable]
    ring = measure.crossings(data["time"], data["ph0"], level)
    nearest, error = lock.offsets(reference, feedback, 1 / FREF)
    whole = nearest + 0.5 / FREF <= data["time"][-1]
    nearest, error = nearest[whole], error[whole]
    charge = lock.charges(data["time"], data["pump"], nearest, 1 / FREF)
    wrong, judged = lock.sign_errors(error, charge, zero, deadband=DEADBAND)
    counted, _ = lock.count_errors(feedback, ring, DIVIDE)
    start, stop = nearest[0] - 0.5 / FREF, nearest[0] + (error.size - 0.5) / FREF
    watts = -lock.power(data["time"], data["supply"], vdd, start, stop)
    drift, gain = lock.own_drift(data["time"], data["vctrl"], nearest + error, DIVIDE, pole)
    return {"count_errors": counted, "sign_errors": wrong, "power_mw": watts * 1e3, "judged_cycles": judged,
            "check_cycles": error.size, "check_initial_ps": error[0] * 1e12, "check_final_ps": error[-1] * 1e12,
            "check_offset_change_ps": lock.drift(error) * 1e12,
            "check_drift_ps": drift * 1e12, "check_krel_per_v": gain}, error, nearest, charge


def start_state(data, nearest, error, nodes, periods=3):
    """State of the first PERIODS feedback periods of a run, from which the model is started.

    For each: the reference and feedback edges, the offset, the frequency over the period (N ring
    cycles between feedback edges), and vctrl and the filter's nodes at the reference edge, where the
    model's step harness sets its filter. With the feedback late the detector has not yet acted there."""
    feedback = nearest + error
    if feedback.size < periods + 1:
        raise measure.MeasureError(f"{feedback.size} feedback edges, fewer than {periods + 1}")
    states = []
    for index in range(periods):
        state = {"reference_s": float(nearest[index]), "feedback_s": float(feedback[index]), "offset_s": float(error[index]),
                 "frequency_hz": DIVIDE / float(feedback[index + 1] - feedback[index])}
        voltages = agreement.node_voltages(data["time"], {node: data[node] for node in ["vctrl", "cpout", *nodes]}, nearest[index])
        state |= {f"{node}_v": value for node, value in voltages.items()}
        states.append(state)
    return states


# the real-number model against the transistor runs

def model_runner(params, where):
    """Step runs of the model with PARAMS in WHERE; a run that raised an assertion is refused."""
    def run(state, cycles):
        found = sv_run.step_run(params, state, cycles, where)
        if found["assertions"]:
            raise measure.MeasureError(f"the model raised {found['assertions']} assertions (log in {where})")
        return found
    return run


def model_agreement(run, states, nearest, error, static, band):
    """The model against one run: started from its first state, compared over every cycle of ERROR."""
    first = states[0]
    if "xfilter.zero_v" not in first:
        raise measure.MeasureError("the run's state has no voltage of the loop filter's zero node (xfilter.zero)")
    state = {"band": band, "n": DIVIDE, "vin_v": first["cpout_v"], "zero_v": first["xfilter.zero_v"], "vctrl_v": first["vctrl_v"]}
    target = agreement.mean_frequency(nearest + error, DIVIDE)
    return agreement.compare(run, state, error, static, target, DIVIDE, 1 / FREF)


def save_agreement(path, found):
    cycles = numpy.arange(found["cycles"])
    transistor = found["model_offsets_s"] - found["difference_s"]
    numpy.savetxt(path, numpy.column_stack([cycles, transistor, found["model_offsets_s"]]), delimiter=",",
                  header="cycle,transistor_s,model_s", comments="")


def save_traces(where, data, error, nearest):
    numpy.savetxt(where / "phase_error.csv", numpy.column_stack([nearest, error]), delimiter=",", header="reference_s,offset_s", comments="")
    step = slice(None, None, max(1, data["time"].size // 20000))
    numpy.savetxt(where / "vctrl.csv", numpy.column_stack([data["time"][step], data["vctrl"][step]]), delimiter=",", header="time_s,vctrl_v", comments="")


def control_pole(netlist, band, vctrl, where, given):
    """The control path's dominant pole (Hz) from bench/control_path.py at this corner, unless GIVEN, and the
    node voltages of that run's operating point (the tuning bench's ring deck in BAND), which start the fit's."""
    if given is not None:
        return (given if given > 0 else None), None
    folder = where / "control_path"
    # the stepped and the held transients side by side; their CPU counts in this thread's part
    found, spent = in_parallel({kind: (lambda kind=kind: control_path.transient(netlist, kind, band, vctrl, folder / kind))
                                for kind in control_path.KINDS})
    sim.book(sum(spent.values()))
    pole = control_path.fit_runs(found["held"], found["stepped"])["pole_hz"]
    return pole, fit.operating_point((folder / "held" / "control_path.log").read_text())


def in_parallel(parts):
    """Run PARTS (name: callable) in threads of their own; their results and the CPU of each one's ngspice runs."""
    def counted(task):
        with sim.ledger() as runs:
            result = task()
        return result, sum(runs)

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(parts)) as pool:
        futures = {name: pool.submit(counted, task) for name, task in parts.items()}
        done = {name: future.result() for name, future in futures.items()}
    return {name: result for name, (result, _) in done.items()}, {name: cpu for name, (_, cpu) in done.items()}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--standin", default=os.environ.get("LOOP_STANDIN", ""), help="blocks replaced by bench/standins.spice")
    parser.add_argument("--band", type=int, help="skip the search: this band")
    parser.add_argument("--vctrl", type=float, help="skip the search: this control voltage")
    parser.add_argument("--pole", type=float, help="control path pole in Hz instead of its measurement (0: none)")
    parser.add_argument("--settling-step", type=float, default=SETTLING_STEP, help="settling run's largest time step, s")
    parser.add_argument("--settle", type=float, default=SETTLE, help="settling run's time before the judged cycles, s")
    parser.add_argument("--check-start", type=float, default=CHECK_START, help="ten cycles' first offset from the zero-charge offset, s")
    args = parser.parse_args()
    if (args.band is None) != (args.vctrl is None):
        parser.error("--band and --vctrl go together")
    standins = tuple(name for name in args.standin.split(",") if name)
    vdd = sim.corner()["vdd"]
    where = sim.folder("loop")
    netlist = leaf_netlist(standins)
    cpu = {}
    found = {}
    begin = sim.cpu_seconds()

    # band and control voltage
    with sim.ledger() as runs:
        if args.band is None:
            band, vctrl, points, count, margin, lift, residual, ring_start = preset(netlist, where)
        else:
            band, count, margin = args.band, 0, None
            known, starts, offsets = {}, {}, {}
            vco_frequency(band, args.vctrl, netlist, where, known, starts, offsets=offsets)
            at, kept = lifted_runs(band, netlist, where, known, starts, offsets)
            points = sorted((args.vctrl + delta, at(args.vctrl + delta)) for delta in (-0.1, 0.1, 0.0))
            vctrl = args.vctrl
            lift, residual = ring_lift(ring_kicks(offsets, band), vctrl), kept[0]
            ring_start = starts.get(round(vctrl, 6))
    cpu["search"] = sum(runs)
    slope = numpy.polyfit(*zip(*points), 1)[0]
    expected = float(numpy.interp(vctrl, *zip(*points)))

    # the control path's pole, and an open-loop probe of the whole core: where the feedback edges
    # fall, and their shape
    _, drive = output_stage(netlist)
    probe_stop = DIVIDER_RELEASE + (DIVIDE + 6 + 5) / TARGET + 2e-9

    # the oscillator run's operating point starts the probe's ring and bias, and the probe's starts the ten cycles'
    core_start = {f"xcore.{node}": value for node, value in (ring_start or {}).items() if node.startswith(("xvco.", "xbias."))}
    bias = bias_of("xcore.xvco", netlist)
    pr = core_start.get(f"{bias}.pr") if bias else None

    def probe_run():
        folder = where / "probe"
        probe, _ = simulate(band, vctrl, netlist, folder, probe_stop, 0.0, NEVER, "probe", CHECK_STEP,
                            extra=[f"v(xcore.xdiv.xcount.{drive})", "v(fb_logic)"], start=core_start or None, lift=lift, pr=pr)
        return probe, fit.operating_point((folder / "probe.log").read_text()) if transistor_ring(netlist) else None

    results, spent = in_parallel({"control_path": lambda: control_pole(netlist, band, vctrl, where, args.pole), "probe": probe_run})
    cpu |= spent
    pole, ring_point = results["control_path"]
    probe, start = results["probe"]
    probe["drive"], probe["fb_logic"] = probe["extra0"], probe["extra1"]
    try:
        edges = feedback_edges(probe, vdd)
    except measure.MeasureError as error:
        raise SystemExit(f"loop: the probe run: {error}") from None
    probe_hz = count_frequency(probe["time"], probe["ph0"], vdd / 2)
    probe_offset = running_offset(probe, COUNT_START, probe["time"][-1], "probe")
    first = edges["first"]
    check_enable = first - 0.5 / FREF
    _, internal = filter_capacitors(netlist)
    nodes = [f"xfilter.{node}" for node in internal]

    def ten_cycles(zero, distance, name):
        """Ten reference cycles on transistors started DISTANCE late of ZERO, judged against it."""
        delay = (first - (zero + distance) - 50e-12) % (1 / FREF)
        stop = first + (CHECK_CYCLES - 0.5) / FREF + 1e-9
        data, _ = simulate(band, vctrl, netlist, where / name, stop, delay, check_enable, "in_lock", CHECK_STEP, start=start,
                           lift=lift, pr=pr)
        found, error, nearest, charge = in_lock(data, check_enable, vdd, zero, pole)
        # the filter's offset from its running value over the first and the last judged cycle
        for key, cycle in (("first", 0), ("last", nearest.size - 1)):
            offset = running_offset(data, nearest[cycle] - 0.5 / FREF, nearest[cycle] + 0.5 / FREF, f"ten cycles' {key} cycle")
            if offset is not None:
                found[f"bias_filter_running_{key}_mv"] = offset * 1e3
        return data, found, error, nearest, charge

    def check_part():
        zero, offsets, charges = zero_charge(vctrl, edges, netlist, where / "zero")
        return zero, offsets, charges, ten_cycles(zero, args.check_start, "check")

    def settling_part():
        folder = where / "settling"
        fitted = fitted_netlist(netlist, points, pole, edges)
        fitted_probe, _ = simulate(band, vctrl, fitted, folder, DIVIDER_RELEASE + 0.5 / FREF + 2e-9, 0.0, NEVER,
                                   "settling_probe", args.settling_step, options=TIGHT)
        fitted_edges = measure.crossings(fitted_probe["time"], fitted_probe["fb"], vdd / 2)
        fitted_edges = fitted_edges[fitted_edges > DIVIDER_RELEASE]
        if fitted_edges.size < 1:
            raise SystemExit("loop: the fitted divider gave no feedback edge")
        settle_first = fitted_edges[0]
        fitted_rise, _ = edge_times(fitted_probe["time"], fitted_probe["fb"], 0.0, vdd, "rise", settle_first - 1e-9)
        settle_enable = settle_first - 0.5 / FREF
        # the source's edge crosses mid-swing half its 100 ps rise after its delay
        settle_delay = (settle_first - START_LATE - 50e-12) % (1 / FREF)
        settle_stop = settle_first + args.settle + (JUDGED + 0.5) / FREF
        data, _ = simulate(band, vctrl, fitted, folder, settle_stop, settle_delay, settle_enable, "settling", args.settling_step, options=TIGHT)
        settling, error, nearest = figures(data, settle_enable, vdd)
        save_traces(where, data, error, nearest)
        # the zero-charge offset at the ten cycles' own numerics, for the spread of their static offset
        loose, _, _ = zero_charge(vctrl, edges, netlist, where / "zero_loose", options="")
        return settling, error, nearest, start_state(data, nearest, error, nodes), fitted_rise, loose

    def fit_part():
        return fit.fit_band(where / "fit", band, vctrl, pole, frequency_hz=expected, point=ring_point, fb_rise_s=edges["fb_rise"])

    # the ten cycles, the settling run and the fit side by side; the fit may fail and is reported
    def guarded_fit():
        try:
            return fit_part(), None
        except (fit.FitError, control_path.FitError, fit.pump_charge.ChargeError, sim.SimulationError, sv_run.SimulationError,
                measure.MeasureError, ValueError, OSError) as error_text:
            return None, error_text

    results, spent = in_parallel({"check": check_part, "settling": settling_part, "fit": guarded_fit})
    cpu |= spent
    settling, error, nearest, settling_state, fitted_rise, zero_loose = results["settling"]
    fitted_params, fit_failure = results["fit"]
    zero, zero_offsets, zero_charges, (check, checked, check_error, check_nearest, check_charge) = results["check"]
    found |= settling

    # the comparison's own floor
    spread = zero_loose - zero
    floor = agreement.floor_pct(checked["check_drift_ps"] * 1e-12, spread, check_error[0] - zero)
    found |= checked
    states = {"settling": settling_state, "in_lock": start_state(check, check_nearest, check_error, nodes)}
    (where / "start_state.json").write_text(json.dumps(states, indent=1) + "\n")
    numpy.savetxt(where / "in_lock.csv", numpy.column_stack([check_nearest, check_error, check_charge]), delimiter=",",
                  header="reference_s,offset_s,charge_c", comments="")
    numpy.savetxt(where / "zero_charge.csv", numpy.column_stack([zero_offsets, zero_charges]), delimiter=",",
                  header="offset_s,charge_c", comments="")
    floors = {"settling": agreement.floor_pct(0.0, settling["settled_error_ps"] * 1e-12 - zero, error[0] - settling["settled_error_ps"] * 1e-12),
              "check": floor}

    # the real-number model fitted in this band at this corner, against both runs
    compared, failure = {}, None
    if fit_failure is not None:
        failure = f"loop: the model comparison failed: {fit_failure}"
    else:
        params, fit_figures = fitted_params
        (where / "model_params.json").write_text(json.dumps(params, indent=1) + "\n")
        try:
            before = sim.cpu_seconds()
            run = model_runner(params, where / "model")
            compared["settling"] = model_agreement(run, states["settling"], nearest, error, settling["settled_error_ps"] * 1e-12, band)
            compared["check"] = model_agreement(run, states["in_lock"], check_nearest, check_error, zero, band)
            cpu["model"] = sim.cpu_seconds() - before
            for name, result in compared.items():
                save_agreement(where / f"model_{name}.csv", result)
        except (sim.SimulationError, sv_run.SimulationError, measure.MeasureError, ValueError, OSError) as error_text:
            failure = f"loop: the model comparison failed: {error_text}"

    print(f"band = {band}")
    print(f"vctrl_preset_v = {vctrl:.4f}")
    print(f"preset_mhz = {expected / 1e6:.3f}")
    print(f"preset_error_pct = {(expected / TARGET - 1) * 100:.4f}")
    print(f"krel_per_v = {slope / expected:.4f}")
    print(f"oscillator_runs = {count}")
    if margin is not None:
        print(f"search_margin_pct = {margin * 100:.3f}")
    print(f"probe_error_pct = {(probe_hz / TARGET - 1) * 100:.4f}")
    if lift is not None:
        print("# the bias's filtered ring gate starts lifted above pr by the ring start's kick at the control voltage")
        print(f"bias_filter_lift_mv = {lift * 1e3:.4f}")
        print(f"bias_filter_search_mv = {residual * 1e3:.4f}")
        print(f"bias_filter_probe_mv = {probe_offset * 1e3:.4f}")
    print(f"pole_mhz = {pole / 1e6 if pole else 0:.4g}")
    print(f"divider_latency_ns = {(first - DIVIDER_RELEASE - DIVIDE / expected) * 1e9:.4f}")
    print(f"feedback_rise_ps = {edges['fb_rise'] * 1e12:.2f}")
    print(f"fitted_feedback_rise_ps = {fitted_rise * 1e12:.2f}")
    print(f"drive_fall_ps = {edges['drive_fall'] * 1e12:.2f}")
    print(f"stage_delay_ps = {edges['stage_delay'] * 1e12:.2f}")
    print(f"logic_rise_ps = {edges['logic_rise'] * 1e12:.2f}")
    print(f"logic_delay_ps = {edges['logic_delay'] * 1e12:.2f}")
    for key, value in found.items():
        print(f"{key} = {value:.6g}")
    print(f"zero_charge_offset_ps = {zero * 1e12:.3f}")
    print(f"zero_charge_loose_ps = {zero_loose * 1e12:.3f}")
    print(f"offset_difference_ps = {settling['settled_error_ps'] - zero * 1e12:.3f}")
    print(f"check_start_ps = {args.check_start * 1e12:.0f}")
    if fit_failure is None:
        print(f"# fit: the models' charge against the transistors' over the swept offsets, {len(params['pump']['charge']['vctrl_v'])} levels")
        print(f"charge_error_fc = {fit_figures['charge_error_c'] * 1e15:.4f}")
        print(f"charge_error_pct = {fit_figures['charge_error_pct']:.3f}")
    if compared:
        print(f"# model: real-number models fitted in band {band} at this corner, Icarus; offsets as they are, the floor "
              "beside each: the run's drift that vctrl does not explain and its static offset's spread with the numerics")
        names = {"settling": f"settling run (fitted oscillator and divider), {START_LATE * 1e9:g} ns step",
                 "check": f"ten cycles on transistors, {args.check_start * 1e12:.0f} ps step from the zero-charge offset"}
        for name, result in compared.items():
            print(f"# model against the {names[name]}: {result['cycles']} cycles")
            print(f"model_error_pct = {result['error_pct']:.3f}")
            print(f"model_floor_pct = {floors[name]:.3f}")
            if floors[name] > FLOOR_LIMIT:
                print(f"# the {name} comparison's floor lies over {FLOOR_LIMIT:g} % of its step: it cannot resolve the model better")
            print(f"{name}_model_step_ps = {result['step_s'] * 1e12:.3f}")
            print(f"{name}_model_static_ps = {result['model_static_s'] * 1e12:.3f}")
            print(f"{name}_transistor_static_ps = {result['transistor_static_s'] * 1e12:.3f}")
            print(f"{name}_model_trim_pct = {result['trim'] * 100:.4f}")
            print(f"{name}_model_worst_cycle = {result['worst_cycle']}")
    for part, seconds in cpu.items():
        print(f"{part}_cpu_s = {seconds:.1f}")
    for part, seconds in fit.CPU.items():
        print(f"fit_{part}_cpu_s = {seconds:.1f}")
    print(f"standins = {len(standins)}")
    print(f"cpu_s = {sim.cpu_seconds() - begin:.1f}")
    if failure:
        raise SystemExit(failure)
    if not settled(settling):
        raise SystemExit(f"loop: the settling run has not settled before its last {JUDGED} cycles"
                         f" (settled {settling['settle_us']:.3f} us, spread {settling['settled_spread_ps']:.2f} ps)")


if __name__ == "__main__":
    main()
