"""Oscillator runs: the ring with the real bias, its eight buffers and lane loads and the prescaler on the
tap, at a held control voltage; the band search at vmid and the secant step to a target frequency."""
import math
import os
import pathlib
import re
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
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

# every ring deck's operating point starts from that of its forced-state run (.nodeset)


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


def forced_point(circuit, conditions, netlist, where, start=None):
    """The node voltages of CIRCUIT's operating point, the ring in its forced state, with initial CONDITIONS.
    START, node voltages of a like circuit, begins its iteration."""
    body = f"""{circuit}
{sim.wrap(conditions, ".ic") if conditions else ""}
{fit.nodeset(start) if start else ""}
.tran 10p 10p
.control
set num_threads=1
run
.endc
"""
    output = sim.run("forced", body, title="ring in its forced state", where=where, netlist=netlist)
    return fit.operating_point(output)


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


def oscillator_deck(band, vctrl, stop, start=None):
    return oscillator_circuit(band, vctrl) + f"""
{fit.nodeset(start) if start else ""}
* the largest step of the ten transistor cycles, whose frequency this run must predict
.tran 10p {stop:.6g} 0 {STEP:.6g}
.control
set num_threads=1
save v(ph0)
run
wrdata oscillator.txt v(ph0)
.endc
"""


def count_frequency(time, wave, level, start=COUNT_START, periods=COUNT_PERIODS):
    """Frequency over PERIODS whole periods of WAVE from its first rising edge after START."""
    edges = measure.crossings(time, wave, level)
    edges = edges[edges >= start]
    if edges.size < periods + 1:
        raise measure.MeasureError(f"{edges.size} edges after {start:g} s, fewer than {periods + 1}")
    return periods / (edges[periods] - edges[0])


def vco_frequency(band, vctrl, netlist, where, runs=None, points=None, periods=COUNT_PERIODS, slowest=SLOWEST):
    """Frequency of phase 0 over PERIODS at BAND and a held VCTRL, the run long enough for that count at
    SLOWEST (Hz); RUNS and POINTS, if given, keep results and forced-state operating points by vctrl."""
    key = (band, round(vctrl, 6), periods)
    if runs is not None and key in runs:
        return runs[key]
    vdd = sim.corner()["vdd"]
    if points is None:
        points = {}
    start = None
    if transistor_ring(netlist):
        if key[1] not in points:
            nearest = min(points, key=lambda known: abs(known - key[1]), default=None)
            points[key[1]] = forced_point(oscillator_circuit(band, vctrl), [], netlist, where,
                                          points[nearest] if nearest is not None else None)
        start = points[key[1]]
    stop = COUNT_START + (periods + 1.5) / slowest
    for attempt in range(2):
        sim.run("vco", oscillator_deck(band, vctrl, stop, start), title="oscillator at a held control voltage",
                where=where, netlist=netlist)
        data = sim.table(where / "oscillator.txt", ["ph0"])
        try:
            frequency = count_frequency(data["time"], data["ph0"], vdd / 2, periods=periods)
            break
        except measure.MeasureError:
            if attempt:
                raise SystemExit(f"loop: no frequency at band {band}, {vctrl} V")
            stop *= 2
    if runs is not None:
        runs[key] = frequency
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


def preset(netlist, where):
    """Band by successive approximation at VMID, as the search makes it, then the control voltage for TARGET.

    The band's runs count TRIAL_PERIODS, and whole counts when a decision lies within SEARCH_MARGIN.
    The line through runs 0.1 V either side gives a first answer, a third run there a secant step."""
    runs, starts = {}, {}
    for periods in (TRIAL_PERIODS, COUNT_PERIODS):
        band, margin = search(lambda code: vco_frequency(code, VMID, netlist, where, runs, starts, periods))
        if margin >= SEARCH_MARGIN:
            break
    points = [(VMID - 0.1, vco_frequency(band, VMID - 0.1, netlist, where, runs, starts)),
              (VMID + 0.1, vco_frequency(band, VMID + 0.1, netlist, where, runs, starts))]
    first = secant(points, TARGET)
    points.append((first, vco_frequency(band, first, netlist, where, runs, starts)))
    vctrl = float(numpy.clip(secant(points, TARGET), 0.55, 1.15))
    return band, vctrl, sorted(points), len(runs), margin


# runs in one process

def forced_points(vctrls, netlist, where):
    """The node voltages of the operating point, the ring in its forced state, at each of VCTRLS, from one run."""
    lines = []
    for vctrl in vctrls:
        lines += [f"alter vctrl dc = {vctrl:.6g}", "tran 10p 10p", "destroy all"]
    body = oscillator_circuit(0, vctrls[0]) + "\n.control\nset num_threads=1\n" + "\n".join(lines) + "\n.endc\n"
    output = sim.run("forced", body, title="ring in its forced state at each control voltage", where=where, netlist=netlist)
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
        body = "\n".join([oscillator_circuit(0, vctrl), fit.nodeset(start)])
        self.session = sim.Session(name, body, title="oscillator at a held control voltage", where=where, netlist=netlist)
        self.session.command("save v(ph0)")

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
            self.session.command(*inputs, f"tran 10p {stop:.6g} 0 {STEP:.6g}", f"wrdata {path} v(ph0)", "destroy all")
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
