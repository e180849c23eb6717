"""Oscillator runs: the ring with the real bias, its eight buffers and lane loads and the prescaler on the
tap, at a held control voltage; the band search at vmid and the secant step to a target frequency."""
import math
import os
import pathlib
import re
import sys
from typing import NamedTuple

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import bias_filter  # noqa: E402
import fit  # noqa: E402
import measure  # noqa: E402
import sim  # noqa: E402
from tuning import SHUNT, SOLVER  # noqa: E402

# the loop bench's lock point, N = 16 at 50 MHz, is the search's default target
TARGET = 800e6
VMID = 0.85
LEAVES = ("bias", "pfd", "cp", "loop_filter", "ring", "phase_buffer", "prescaler", "counters")
LANE_CELL = "sky130_fd_sc_hd__clkbuf_4"
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
NEVER = float("inf")

# ring start
RING_START = 1e-9

# frequency over a whole number of prescaler cycles once the start has settled. The band search's
# trials only decide a band, so they count half as long; a search with a decision closer than
# SEARCH_MARGIN to its threshold is made again with whole counts
COUNT_START = 6e-9
COUNT_PERIODS = 16
TRIAL_PERIODS = 8
SEARCH_MARGIN = 2e-3
SLOWEST = 0.75 * TARGET

# largest time step, that of the loop bench's ten transistor cycles
STEP = 25e-12

# every ring deck's operating point starts from that of a like run (.nodeset)


def subcircuits(text):
    """Each .subckt of a netlist by name, with its text."""
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text):
        found[match.group(1).lower()] = match.group(0)
    return found


def leaf_netlist(standins=(), needed=LEAVES):
    """The leaf cells as simulated: signoff's netlist or build/cells, with any stand-ins swapped in."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        text = pathlib.Path(path).read_text()
    else:
        text = "\n".join(leaf.read_text() for leaf in sorted((sim.ROOT / "build" / "cells").glob("*.spice")))
    cells = subcircuits(text)
    missing = [name for name in needed if name not in cells and name not in standins]
    if missing:
        raise SystemExit(f"loop: no netlist for {', '.join(missing)}")
    if LANE_CELL not in cells:
        cells[LANE_CELL] = subcircuits(KIT_CELLS.read_text())[LANE_CELL]
    parts = [body for name, body in cells.items() if name not in standins]
    if standins:
        spare = (sim.ROOT / "bench" / "standins.spice").read_text()
        models = re.findall(r"(?im)^\.model\b.*$", spare)
        parts += models + [body for name, body in subcircuits(spare).items() if name in standins]
    parts.append(sim.core_text())
    return "\n".join(parts) + "\n"


def logic(name, node, level, rise=None):
    """A logic input from the bench: a source with 1 kohm and 100 ps edges."""
    if rise is None:
        wave = f"dc {level}"
    elif rise == NEVER:
        wave = "dc 0" if level else "dc {vdd}"
    else:
        start, stop = ("0", "{vdd}") if level else ("{vdd}", "0")
        wave = f"pwl(0 {start} {rise:.9g} {start} {rise + 100e-12:.9g} {stop})"
    return f"v{name} {node}_src 0 {wave}\nr{name} {node}_src {node} 1k"


def lane_loads():
    lines = ["* lane loads: wire estimate and the first repeater, on their own supply"]
    for phase in range(8):
        lines.append(f"cl{phase} ph{phase} 0 150f")
        lines.append(f"xl{phase} ph{phase} 0 0 vlane vlane lane{phase} {LANE_CELL}")
    lines.append("vlane vlane 0 {vdd}")
    return "\n".join(lines)


def band_inputs(band):
    return "\n".join(logic(f"band{bit}", f"band{bit}", "{vdd}" if band >> bit & 1 else "0") for bit in range(4))


def transistor_ring(netlist):
    """Whether the ring cell is the transistor one with its band banks (not a stand-in)."""
    return "bk00" in subcircuits(netlist).get("ring", "").lower()


def bias_of(vco, netlist):
    """The bias instance beside the oscillator instance VCO (xvco: xbias, xcore.xvco: xcore.xbias), whose filter
    start every run checks, or None when the netlist's bias is a stand-in without the filter."""
    head = vco.rpartition(".")[0]
    return bias_filter.instance(netlist, f"{head}.xbias" if head else "xbias")


# runs

def oscillator_circuit(band, vctrl):
    """Phase 0 at BAND and a held VCTRL, with the real bias, the prescaler on the tap and the lane loads."""
    return f"""
.options {SOLVER} method=trap {SHUNT}
vsup vdd 0 {{vdd}}
vctrl vctrl 0 {vctrl:.6g}
{logic("en", "en", "{vdd}")}
{logic("fast", "fast", "0")}
{logic("ring", "en_ring", 1, RING_START)}
{band_inputs(band)}
xbias en fast ib_cp ib_ring vmid vdd 0 bias
xcpin ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvco vctrl band0 band1 band2 band3 ib_ring en_ring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 tap vdd 0 vco
* the tap drives the prescaler, dividing by 4 as at N = 16, into the counters' clock input
xpre tap 0 prescaled vdd 0 prescaler
cpre prescaled 0 5f
xcountin prescaled countin vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xcountinn countin prescaled 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
{lane_loads()}
"""


def oscillator_deck(band, vctrl, stop, start=None, saved=("v(ph0)",)):
    return oscillator_circuit(band, vctrl) + f"""
{fit.nodeset(start) if start else ""}
* the largest step of the ten transistor cycles, whose frequency this run must predict
.tran 10p {stop:.6g} 0 {STEP:.6g}
.control
set num_threads=1
save {" ".join(saved)}
run
wrdata oscillator.txt {" ".join(saved)}
.endc
"""


def counted_edges(time, wave, level, start=COUNT_START, periods=COUNT_PERIODS):
    """The PERIODS + 1 rising edges of WAVE from its first one after START."""
    edges = measure.crossings(time, wave, level)
    edges = edges[edges >= start]
    if edges.size < periods + 1:
        raise measure.MeasureError(f"{edges.size} edges after {start:g} s, fewer than {periods + 1}")
    return edges[:periods + 1]


def count_frequency(time, wave, level, start=COUNT_START, periods=COUNT_PERIODS):
    """Frequency over PERIODS whole periods of WAVE from its first rising edge after START."""
    edges = counted_edges(time, wave, level, start, periods)
    return periods / (edges[-1] - edges[0])


def run_key(band, vctrl, periods, lift=None):
    """The key of an oscillator run in vco_frequency's RUNS and OFFSETS."""
    return band, round(vctrl, 6), periods, None if lift is None else round(lift, 7)


def vco_frequency(band, vctrl, netlist, where, runs=None, points=None, periods=COUNT_PERIODS, slowest=SLOWEST, lift=None,
                  offsets=None):
    """Frequency of phase 0 over PERIODS at BAND and a held VCTRL, the run long enough for that count at
    SLOWEST (Hz); RUNS and POINTS, if given, keep results and operating points by vctrl, and the operating
    point of the nearest vctrl begins each run's.

    LIFT (V), if given, starts the bias's filtered ring gate that far above pr (ring_lift), and OFFSETS, if
    given, keeps each run's offset of prf from its running value over the counted periods, by the key of RUNS."""
    key = run_key(band, vctrl, periods, lift)
    if runs is not None and key in runs:
        return runs[key]
    vdd = sim.corner()["vdd"]
    if points is None:
        points = {}
    nearest = min(points, key=lambda known: abs(known - key[1]), default=None)
    start = points[nearest] if nearest is not None else None
    bias = bias_of("xvco", netlist)
    lines = ""
    if lift is not None and bias:
        if start is None:
            raise SystemExit("loop: no operating point gives pr for a lifted start of the bias's filter")
        lines = bias_filter.start_lines(start[f"{bias}.pr"], lift, bias)
    saved = ["v(ph0)"] + ([f"v({bias}.prf)", f"v({bias}.pr)"] if bias else [])
    stop = COUNT_START + (periods + 1.5) / slowest
    for attempt in range(2):
        output = bias_filter.run("vco", oscillator_deck(band, vctrl, stop, start, saved), bias, target=lift if lines else 0.0,
                                 lines=lines, title="oscillator at a held control voltage", where=where, netlist=netlist)
        data = sim.table(where / "oscillator.txt", ["ph0"] + (["prf", "pr"] if bias else []))
        try:
            edges = counted_edges(data["time"], data["ph0"], vdd / 2, periods=periods)
            break
        except measure.MeasureError:
            if attempt:
                raise SystemExit(f"loop: no frequency at band {band}, {vctrl} V")
            stop *= 2
    frequency = periods / (edges[-1] - edges[0])
    # the run's own operating point starts the next run's nearby
    if transistor_ring(netlist):
        points[key[1]] = fit.operating_point(output)
    if runs is not None:
        runs[key] = frequency
    if bias and offsets is not None:
        offsets[key] = bias_filter.running(data["time"], data["prf"], data["pr"], edges[0], edges[-1])
    return frequency


def secant(points, target):
    """Control voltage for TARGET from the last point and the earlier one on the other side of it (or the nearer)."""
    (v_last, f_last) = points[-1]
    others = points[:-1]
    across = [point for point in others if (point[1] - target) * (f_last - target) < 0]
    v_other, f_other = min(across or others, key=lambda point: abs(point[0] - v_last))
    if f_last == f_other:
        raise measure.MeasureError("two oscillator runs give the same frequency")
    return v_last + (target - f_last) * (v_last - v_other) / (f_last - f_other)


def search(frequency, target=TARGET):
    """The band search at vmid on FREQUENCY(code), and its margin.

    Successive approximation keeps a bit if the trial is at most TARGET, then the final code or the
    next faster one, whichever is nearer. The margin is the least relative distance of a trial from
    TARGET or of the final two codes' distances from each other."""
    measured = {}

    def at(code):
        if code not in measured:
            value = frequency(code)
            if not (math.isfinite(value) and value > 0):
                raise measure.MeasureError(f"band {code}: frequency {value!r} is not positive")
            measured[code] = value
        return measured[code]

    band, margins = 0, []
    for bit in (3, 2, 1, 0):
        trial = band | 1 << bit
        margins.append(abs(at(trial) / target - 1))
        if at(trial) <= target:
            band = trial
    candidates = [band] + ([band + 1] if band < 15 else [])
    distances = [abs(at(code) - target) for code in candidates]
    band = candidates[int(numpy.argmin(distances))]
    if len(candidates) == 2:
        margins.append(abs(distances[0] - distances[1]) / target)
    return band, min(margins)


# The ring's start pulls its supply node ib_ring down by 40 to 60 mV, and the ring mirror's gate-drain
# capacitance carries about 1.6 % of that onto the filtered gate: prf runs 0.8 to 1 mV below pr, and
# creeps back through the filter over some 6 us, which speeds the ring by about 0.5 % and then lets it
# drift. Runs that must hold the ring's frequency start prf lifted by as much. The kick moves by about
# 0.3 mV over 0.1 V of vctrl, so the lift is taken at each run's own vctrl.
def ring_kicks(offsets, band):
    """The kick (V), prf's running offset less its lift, at each vctrl of BAND's runs among OFFSETS (vco_frequency's),
    from the run with the most periods at each."""
    found = {}
    for (code, vctrl, periods, lift), offset in sorted(offsets.items(), key=lambda item: item[0][2]):
        if code == band:
            found[vctrl] = offset - (lift or 0.0)
    return found


def ring_lift(kicks, vctrl):
    """prf's start above pr (V) that puts it at its running value at VCTRL: minus the kick there, linear
    between the nearest two of KICKS (vctrl: kick), constant with one; None with none."""
    if not kicks:
        return None
    known = sorted(kicks, key=lambda level: abs(level - vctrl))[:2]
    if len(known) == 1:
        return -kicks[known[0]]
    (low, high) = sorted(known)
    return -(kicks[low] + (kicks[high] - kicks[low]) * (vctrl - low) / (high - low))


class Preset(NamedTuple):
    band: int
    vctrl: float
    points: list
    runs: int
    margin: float
    lift: float
    residual: float
    start: dict


def lifted_runs(band, netlist, where, runs, starts, offsets):
    """A function of vctrl that gives BAND's frequency there with prf lifted to its running value, and the
    largest running offset kept so far (a one-item list). A run left more than bias_filter.RUNNING_TOLERANCE
    from its running value is made again, its lift corrected by that offset, and fails a second time."""
    kept = [None]

    def at(vctrl):
        lift = ring_lift(ring_kicks(offsets, band), vctrl)
        for attempt in range(2):
            frequency = vco_frequency(band, vctrl, netlist, where, runs, starts, lift=lift, offsets=offsets)
            residual = offsets.get(run_key(band, vctrl, COUNT_PERIODS, lift)) if lift is not None else None
            if residual is None or abs(residual) <= bias_filter.RUNNING_TOLERANCE:
                if residual is not None and (kept[0] is None or abs(residual) > abs(kept[0])):
                    kept[0] = residual
                return frequency
            lift -= residual
        raise SystemExit(f"loop: the oscillator run at {vctrl:.4f} V kept its filtered ring gate {1e3 * residual:+.4f} mV from its "
                         f"running value with prf started {1e3 * (lift + residual):+.4f} mV above pr "
                         f"(tolerance {1e3 * bias_filter.RUNNING_TOLERANCE:g} mV)")
    return at, kept


def preset(netlist, where):
    """Band by successive approximation at VMID, as the search makes it, then the control voltage for TARGET.

    The band's runs count TRIAL_PERIODS, and whole counts when a decision lies within SEARCH_MARGIN.
    The line through runs 0.1 V either side gives a first answer, a third run there a secant step. Those
    three start the bias's filtered ring gate lifted to its running value (ring_lift), as the loop's
    transistor runs do; LIFT is the one for the control voltage found, and START the operating point of the
    run nearest to it."""
    runs, starts, offsets = {}, {}, {}
    for periods in (TRIAL_PERIODS, COUNT_PERIODS):
        band, margin = search(lambda code: vco_frequency(code, VMID, netlist, where, runs, starts, periods, offsets=offsets))
        if margin >= SEARCH_MARGIN:
            break
    at, kept = lifted_runs(band, netlist, where, runs, starts, offsets)
    points = [(VMID - 0.1, at(VMID - 0.1)), (VMID + 0.1, at(VMID + 0.1))]
    first = secant(points, TARGET)
    points.append((first, at(first)))
    vctrl = float(numpy.clip(secant(points, TARGET), 0.55, 1.15))
    nearest = min(starts, key=lambda known: abs(known - vctrl), default=None)
    return Preset(band, vctrl, sorted(points), len(runs), margin, ring_lift(ring_kicks(offsets, band), vctrl), kept[0],
                  starts.get(nearest))


# runs in one process

def forced_points(vctrls, netlist, where):
    """The node voltages of the operating point, the ring in its forced state, at each of VCTRLS, from one run."""
    lines = []
    for vctrl in vctrls:
        lines += [f"alter vctrl dc = {vctrl:.6g}", "tran 10p 10p", "destroy all"]
    body = oscillator_circuit(0, vctrls[0]) + "\n.control\nset num_threads=1\n" + "\n".join(lines) + "\n.endc\n"
    output = bias_filter.run("forced", body, bias_of("xvco", netlist), title="ring in its forced state at each control voltage",
                             where=where, netlist=netlist)
    points = output.split("Initial Transient Solution")[1:]
    if len(points) != len(vctrls):
        raise SystemExit(f"loop: {len(points)} operating points for {len(vctrls)} forced states")
    return {vctrl: fit.operating_point("Initial Transient Solution" + point) for vctrl, point in zip(vctrls, points)}


class Held:
    """Oscillator runs at held control voltages in one ngspice session, the band and the voltage set by
    their sources before each run. Every run's operating point starts from START, that of the forced state
    at VCTRL."""

    def __init__(self, vctrl, start, netlist, where, name):
        self.vctrl = vctrl
        self.where, self.name, self.runs = where, name, 0
        self.body = "\n".join([oscillator_circuit(0, vctrl), fit.nodeset(start)])
        self.netlist, self.bias = netlist, bias_of("xvco", netlist)
        self.session = self.open("")

    def open(self, lines):
        """The session on the deck with LINES added (prm and prf at pr once a start was settled)."""
        session = sim.Session(self.name, self.body + ("\n" + lines if lines else ""), title="oscillator at a held control voltage",
                              where=self.where, netlist=self.netlist)
        session.command("save v(ph0)")
        return session

    def run(self, lines):
        """Output of the batch LINES, its bias filter start checked; a start over the tolerance makes the
        session again with prm and prf at pr, and the batch again in it."""
        def attempt(more):
            if more:
                self.session.close()
                self.session = self.open(more)
            return self.session.command(*lines)
        return bias_filter.settled(f"{self.name} run {self.runs}", attempt, self.bias)

    def frequency(self, band, periods, slowest, vctrl=None):
        """Frequency of phase 0 over PERIODS at BAND and VCTRL (the session's own by default), the run long
        enough for that count at SLOWEST (Hz)."""
        vdd = sim.corner()["vdd"]
        vctrl = self.vctrl if vctrl is None else vctrl
        inputs = [f"alter vband{bit} dc = {vdd if band >> bit & 1 else 0:g}" for bit in range(4)]
        inputs.append(f"alter vctrl dc = {vctrl:.6g}")
        stop = COUNT_START + (periods + 1.5) / slowest
        for attempt in range(2):
            self.runs += 1
            path = f"{self.name}_{self.runs}.txt"
            self.run([*inputs, f"tran 10p {stop:.6g} 0 {STEP:.6g}", f"wrdata {path} v(ph0)", "destroy all"])
            data = sim.table(self.where / path, ["ph0"])
            try:
                return count_frequency(data["time"], data["ph0"], vdd / 2, periods=periods)
            except measure.MeasureError:
                if attempt:
                    raise SystemExit(f"loop: no frequency at band {band} in {self.name}")
                stop *= 2

    def close(self):
        return self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        code = self.close()
        if kind is None and code != 0:
            raise sim.SimulationError(f"{self.name}: ngspice exit {code}")
