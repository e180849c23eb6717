#!/usr/bin/env python3
"""Random jitter estimate of the locked loop at 800 MHz, 10 kHz to 25 MHz, by source.

Every figure this bench prints is an estimate. ngspice has no periodic noise analysis and its
devices are silent in a transient, so the ring's phase noise comes from an impulse sensitivity
function (charge kicks in one transient) and from .noise at bias points held along the cycle,
and the other sources from .noise of their blocks at their operating points. model/noise_budget.py
shapes each by the loop model at the corner (pump current, the ring's gain at the lock point,
filter values, control-path pole and delay, measured here) and integrates them.
"""
import json
import math
import os
import pathlib
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(1, str(ROOT / "model"))
import bias_filter  # noqa: E402
import control_path  # noqa: E402
import measure  # noqa: E402
import sim  # noqa: E402
import tuning  # noqa: E402

import fit  # noqa: E402
import loop  # noqa: E402
import noise_budget as budget  # noqa: E402

CARRIER = 800e6
REFERENCE = 50e6
N = 16
K_REL_GUESS = 0.62
FREQUENCY_TOLERANCE = 0.02
COARSE_BANDS = (0, 5, 10, 15)
# slots longer than model/fit.py's period guess, because the coarse bands jump far and the guess is tight at ss
COARSE_MARGIN = 1.3
FINE_MARGIN = 1.15
# control-path runs 30 ns past the step, not 45, which moves the pole by at most 0.5 % (ss)
CONTROL_AFTER = 30e-9

# detector cycles for its delay and reset pulse: two to settle, three judged
DETECTOR_OFFSETS = (0.2e-9, 0.2e-9, 0.2e-9, 0.3e-9, 0.4e-9)

# impulse sensitivity: kicks of alternating sign, each at its own phase, three periods apart, shared
# between runs that start alike
KICK_NODE = 2
KICKS = 24
KICK_RUNS = 2
KICK_CHARGE = 4e-15
KICK_WIDTH = 10e-12
KICK_SPACING = 3
KICK_FIRST = 8e-9
KICK_SETTLE = 1.5
FIT_FROM = 6e-9
DRIFT_DEGREE = 6
STEP = 6.25e-12

# noise at bias points of the cycle, and the .noise sweep
NOISE_POINTS = 16
NOISE_SWEEP = "dec 8 1k 1g"
# the pump's noise is gated by its pulse, so its harmonics up to 10 GHz fold down
PUMP_SWEEP = "dec 8 1k 10g"
NODES = 8

# assumptions, stated as such
REFERENCE_FLOOR_DBC = -150.0
STAGE_DELAY = 50e-12
STAGE_LOAD = 10e-15
EXCESS_NOISE = 1.0
OVERDRIVE = 0.3

SOURCES = ("ring", "bias", "pump", "filter", "reference", "divider_pfd")


class BenchError(RuntimeError):
    pass


# impulse sensitivity

def kick_times(period, run=0):
    """Times and signs of run RUN's share of the kicks, KICK_SPACING periods and 1 / KICKS of a period apart.
    A later run's kicks come KICK_SPACING periods a kick earlier, so that every run starts at KICK_FIRST and
    they still cover all KICKS phases. The signs alternate, so that the steps do not add up to what would
    read as a change of frequency."""
    share = KICKS // KICK_RUNS
    index = numpy.arange(run * share, (run + 1) * share)
    times = KICK_FIRST + (index * (KICK_SPACING + 1 / KICKS) - run * share * KICK_SPACING) * period
    return times, numpy.where(index % 2 == 0, 1.0, -1.0)


def kick_source(times, signs):
    """Triangular current pulses of KICK_CHARGE into the kicked node."""
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for time, sign in zip(times, signs):
        points += [f"{time:.6g} 0", f"{time + KICK_WIDTH / 2:.6g} {sign * peak:.6g}", f"{time + KICK_WIDTH:.6g} 0"]
    return sim.wrap(points, f"ikick 0 ph{KICK_NODE} pwl(") + ")"


def kick_steps(series, kicks, start=FIT_FROM, settle=KICK_SETTLE):
    """Time step of the edges at each kick (s, positive = later), one least-squares fit over all series.

    Each series has its own offset, all share the period, a slow drift (Legendre terms up to
    DRIFT_DEGREE, for the start-up) and one step a kick. Edges within SETTLE periods after a
    kick are left out, because the supply node takes about a period to recover."""
    kicks = numpy.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or kicks.size < 2 or numpy.any(numpy.diff(kicks) <= 0) or kicks[0] <= start:
        raise BenchError("kick times must be increasing and after the fit's start")
    clean = []
    for edges in series:
        edges = numpy.asarray(edges, dtype=float)
        edges = edges[edges >= start]
        if edges.size < 8 or numpy.any(numpy.diff(edges) <= 0):
            raise BenchError("an edge series has fewer than eight increasing edges")
        clean.append(edges)
    period = float(numpy.median(numpy.diff(clean[0])))
    if period <= 0 or clean[0][-1] < kicks[-1] + settle * period:
        raise BenchError("the edges end before the last kick has settled")
    origin = min(edges[0] for edges in clean)
    span = max(edges[-1] for edges in clean) - origin
    rows, targets = [], []
    count = len(clean)
    for index, edges in enumerate(clean):
        cycles = numpy.round((edges - edges[0]) / period)
        if numpy.any(numpy.diff(cycles) != 1):
            raise BenchError("an edge series skips or repeats a cycle")
        keep = numpy.ones(edges.size, bool)
        for kick in kicks:
            keep &= ~((edges > kick - 0.02 * period) & (edges < kick + settle * period))
        drift = numpy.polynomial.legendre.legvander(2 * (edges - origin) / span - 1, DRIFT_DEGREE)[:, 2:]
        offsets = numpy.zeros((edges.size, count))
        offsets[:, index] = 1.0
        steps = (edges[:, None] > kicks[None, :]).astype(float)
        rows.append(numpy.hstack([offsets, cycles[:, None], drift, steps])[keep])
        targets.append((edges - origin)[keep])
    matrix, targets = numpy.vstack(rows), numpy.concatenate(targets)
    if matrix.shape[0] <= 2 * matrix.shape[1]:
        raise BenchError("too few settled edges for the kicks")
    solution, *_ = numpy.linalg.lstsq(matrix, targets, rcond=None)
    residual = float(numpy.sqrt(numpy.mean((targets - matrix @ solution) ** 2)))
    return solution[-kicks.size:], float(solution[count]), residual


def kick_phases(reference_edges, kicks, period):
    """Phase (cycles) of each kick after the last reference edge before it."""
    reference_edges = numpy.asarray(reference_edges, dtype=float)
    phases = []
    for kick in kicks:
        before = reference_edges[reference_edges <= kick]
        if before.size == 0:
            raise BenchError("a kick comes before the first reference edge")
        phases.append(((kick - before[-1]) / period) % 1.0)
    return numpy.array(phases)


def resample(freq, density, target):
    """DENSITY at TARGET frequencies, log-log interpolation; TARGET must lie inside FREQ."""
    freq, density = numpy.asarray(freq, dtype=float), numpy.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or freq.size < 2 or not numpy.all(numpy.isfinite(density)):
        raise BenchError("noise sweep must be two equal finite 1-D arrays")
    if numpy.any(numpy.diff(freq) <= 0) or numpy.any(density <= 0):
        raise BenchError("noise sweep must rise in frequency and hold positive densities")
    target = numpy.asarray(target, dtype=float)
    if target.min() < freq[0] * (1 - 1e-9) or target.max() > freq[-1] * (1 + 1e-9):
        raise BenchError("noise sweep does not cover the band")
    return numpy.exp(numpy.interp(numpy.log(target), numpy.log(freq), numpy.log(density)))


def noise_table(path):
    """Frequency and power density (unit^2/Hz) from a wrdata of onoise_spectrum (a root density)."""
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 or data.shape[0] < 4:
        raise BenchError(f"{path}: not a noise sweep")
    return data[:, 0], data[:, 1] ** 2


# decks

def sense_lines(source):
    """A noiseless current sense on SOURCE, a holding voltage source, and the input that .noise asks for."""
    return [f"hsense sense 0 {source} 1", "vnoisein noisein 0 dc 0 ac 1", "rnoisein noisein 0 1k"]


def sweep_lines(name, sweep=NOISE_SWEEP):
    """The .noise sweep of the sensed current, its root density written to NAME."""
    return [f"noise v(sense) vnoisein {sweep}", "setplot noise1", f"wrdata {name} onoise_spectrum", "destroy all"]


def quiet_control(deck):
    """The ring deck with the bench's control source resistor made negligible; the filter's noise is counted apart."""
    return "\n".join("rvc vc_src vctrl 1m" if line.startswith("rvc ") else line for line in deck.splitlines())


def kick_run(band, vctrl, period, point, where, run=0):
    times, signs = kick_times(period, run)
    stop = times[-1] + (KICK_SPACING + 1) * period
    saved = " ".join(f"v(ph{k})" for k in range(8)) + " v(ib_ring)"
    body = "\n".join([tuning.ring_deck(vctrl, [band], [0.0]), fit.nodeset(point), kick_source(times, signs), f".options method=trap {tuning.SHUNT}",
                      ".control", "set num_threads=1", f"tran {STEP:g} {stop:.6g} 0 {STEP:g}", f"wrdata kicks.txt {saved}",
                      "quit", ".endc"])
    where.mkdir(parents=True, exist_ok=True)
    bias_filter.run("jitter_kicks", body, tuning.bias_instance(), title="ring at 800 MHz with charge kicks on one node", where=where)
    wave = sim.table(where / "kicks.txt", [f"ph{k}" for k in range(8)] + ["ib_ring"])
    return wave, times, signs


def isf(kicked):
    """Phases (cycles after ph2's rising crossing) and time steps per injected charge (s/C) of the kicks, from
    the (wave, times, signs) of every kick run, each fitted on its own; each run's period, and the largest residual."""
    phases, sensitivity, periods, residuals = [], [], [], []
    for wave, times, signs in kicked:
        series = control_path.edges(wave)
        steps, period, residual = kick_steps(series, times + KICK_WIDTH / 2)
        phases.append(kick_phases(series[2 * KICK_NODE], times + KICK_WIDTH / 2, period))
        sensitivity.append(steps / (signs * KICK_CHARGE))
        periods.append(period)
        residuals.append(residual)
    return numpy.concatenate(phases), numpy.concatenate(sensitivity), numpy.array(periods), max(residuals)


def on_frequency(periods):
    """PERIODS of the kick runs, when every one is within FREQUENCY_TOLERANCE of the carrier's."""
    for period in periods:
        if abs(1 / period - CARRIER) > FREQUENCY_TOLERANCE * CARRIER:
            raise BenchError(f"the kicked ring runs at {1e-6 / period:.1f} MHz, not within "
                             f"{100 * FREQUENCY_TOLERANCE:g} % of {CARRIER / 1e6:g} MHz")
    return periods


def node_points(wave, period):
    """Node voltages at NOISE_POINTS instants of the last whole cycle before the first kick."""
    edges = measure.crossings(wave["time"], wave[f"ph{KICK_NODE}"] - wave[f"ph{KICK_NODE + 4}"], 0.0, "rise")
    edges = edges[edges < KICK_FIRST - period]
    if edges.size == 0:
        raise BenchError("no whole cycle before the first kick")
    instants = edges[-1] + numpy.arange(NOISE_POINTS) * period / NOISE_POINTS
    names = [f"ph{k}" for k in range(8)] + ["ib_ring"]
    return numpy.arange(NOISE_POINTS) / NOISE_POINTS, [{name: float(numpy.interp(t, wave["time"], wave[name])) for name in names}
                                                       for t in instants]


def ring_noise(band, vctrl, points, where):
    """Short-circuit noise current of the kicked node with every ring node and the supply node held."""
    names = [f"ph{k}" for k in range(8)] + ["ib_ring"]
    sources = [f"vhold{k}" for k in range(8)] + ["vholdsupply"]
    lines = [quiet_control(tuning.ring_deck(vctrl, [band], [0.0]))]
    lines += [f"{source} {name} 0 dc {points[0][name]:.6f}" for source, name in zip(sources, names)]
    lines += sense_lines(f"vhold{KICK_NODE}") + [".options sparse", ".control", "set num_threads=1"]
    for index, point in enumerate(points):
        lines += [f"alter {source} dc={point[name]:.6f}" for source, name in zip(sources, names)]
        lines += sweep_lines(f"ring_noise{index}.txt")
    lines += ["quit", ".endc"]
    where.mkdir(parents=True, exist_ok=True)
    sim.run("jitter_ring_noise", "\n".join(lines), title="ring node noise at bias points of the cycle", where=where)
    return [noise_table(where / f"ring_noise{index}.txt") for index in range(len(points))]


def control_noise(band, vctrl, supply, where):
    """Noise of the current into the ring's supply node (fixed current and V-to-I), the stages off, and
    the V-to-I's gain from a sweep of vctrl."""
    lines = [quiet_control(tuning.ring_deck(vctrl, [band], [0.0]))]
    lines += [f"vhold{k} ph{k} 0 dc {supply:.6f}" for k in range(8)]
    lines += [f"vholdsupply ib_ring 0 dc {supply:.6f}"]
    lines += sense_lines("vholdsupply") + [".options sparse", ".control", "set num_threads=1"]
    lines += sweep_lines("control_noise.txt")
    lines += [f"dc vvc {vctrl - 0.02:.6f} {vctrl + 0.02 + 1e-6:.6f} 0.01", "wrdata control_sweep.txt i(vholdsupply)", "quit", ".endc"]
    where.mkdir(parents=True, exist_ok=True)
    sim.run("jitter_control_noise", "\n".join(lines), title="ring control current noise, stages held off", where=where)
    sweep = sim.table(where / "control_sweep.txt", ["i"])
    slope = numpy.polyfit(sweep["time"], sweep["i"], 1)[0]
    # the holding source takes the current that the fixed source and the V-to-I push into the node
    gain = float(slope)
    if not gain > 0:
        raise BenchError("the control current does not rise with vctrl")
    return noise_table(where / "control_noise.txt"), gain


def pump_noise(vctrl, where):
    """Noise of the pump's output current with up and dn both on, as in the reset pulse, output held at VCTRL."""
    supply = sim.corner()["vdd"]
    lines = [fit.pump_circuit().strip(),
             f"vup up_src 0 {supply}", "vupb upb_src 0 0", f"vdn dn_src 0 {supply}", "vdnb dnb_src 0 0",
             f"vout out 0 dc {vctrl:.6f}"]
    lines += sense_lines("vout") + [".options sparse", ".control", "set num_threads=1"]
    lines += sweep_lines("pump_noise.txt", PUMP_SWEEP) + ["quit", ".endc"]
    where.mkdir(parents=True, exist_ok=True)
    sim.run("jitter_pump_noise", "\n".join(lines), title="pump output current noise, both switches on", where=where)
    return noise_table(where / "pump_noise.txt")


def filter_noise(pump_side, control_side, where):
    """Open-loop noise at vctrl of the loop filter cell, the pump side open; PUMP_SIDE and CONTROL_SIDE are the
    wire and ring port capacitances added to its nets."""
    lines = ["xfilter cpout vctrl 0 loop_filter", "rleak cpout 0 1t", f"cpump cpout 0 {pump_side:.6g}",
             f"cport vctrl 0 {control_side:.6g}", "vnoisein noisein 0 dc 0 ac 1", "rnoisein noisein 0 1k",
             ".options sparse", ".control", "set num_threads=1", f"noise v(vctrl) vnoisein {NOISE_SWEEP}", "setplot noise1",
             "wrdata filter_noise.txt onoise_spectrum", "quit", ".endc"]
    where.mkdir(parents=True, exist_ok=True)
    sim.run("jitter_filter_noise", "\n".join(lines), title="loop filter noise at vctrl", where=where)
    return noise_table(where / "filter_noise.txt")


# operating point of the loop at the corner

def bracket(frequencies, target):
    """Bands to run next: those between the highest coarse band at or below TARGET and the coarse band above it."""
    bands = sorted(frequencies)
    below = [band for band in bands if frequencies[band] <= target]
    low = max(below) if below else 0
    above = [band for band in bands if band > low]
    return list(range(low + 1, min(above))) if above else []


def fine_periods(frequencies, bands, margin=FINE_MARGIN):
    """Slot periods for BANDS, geometric between the measured bands around each, times MARGIN."""
    measured = sorted(frequencies)
    periods = {}
    for band in bands:
        low = max([code for code in measured if code < band], default=None)
        high = min([code for code in measured if code > band], default=None)
        if low is None or high is None:
            raise BenchError(f"band {band} does not lie between two measured bands")
        share = (band - low) / (high - low)
        periods[band] = margin * (1 / frequencies[low]) ** (1 - share) * (1 / frequencies[high]) ** share
    return periods


def choose_band(frequencies, target):
    """The band search's choice at vmid, as in model/fit.py: the highest band at or below TARGET, or the band
    above it when that one is nearer. FREQUENCIES must hold both candidates."""
    if not frequencies or any(not value > 0 for value in frequencies.values()):
        raise BenchError("no ring frequencies to choose a band from")
    bands = sorted(frequencies)
    if any(frequencies[later] <= frequencies[earlier] for earlier, later in zip(bands, bands[1:])):
        raise BenchError("the ring's frequency does not rise with the band code")
    below = [band for band in bands if frequencies[band] <= target]
    band = max(below) if below else min(bands)
    if band + 1 in frequencies and abs(frequencies[band + 1] - target) < abs(frequencies[band] - target):
        band += 1
    elif band + 1 not in frequencies and band < max(fit.BANDS):
        raise BenchError(f"band {band + 1} was not run")
    return band


def lock(where, runs):
    """Band at vmid for 800 MHz, the control voltage for it, and the ring's gain and control pole there.

    The ring runs go ahead of the block runs waiting in RUNS, because every later run needs the band."""
    slots = {band: COARSE_MARGIN * fit.period_guess(band, fit.VMID) for band in COARSE_BANDS}
    runs.add("ring_coarse", lambda: fit.ring_levels([fit.VMID], slots, where / "ring_coarse", list(COARSE_BANDS)), 0, "ring_coarse")
    coarse, _ = runs.wait(["ring_coarse"])["ring_coarse"]
    # the coarse run starts in band 0, where every band switch is closed
    point = fit.operating_point((where / "ring_coarse" / "ring.log").read_text())
    frequencies = {band: value for (band, _), value in coarse.items()}
    fine = bracket(frequencies, CARRIER)
    if fine:
        periods = fine_periods(frequencies, fine)
        runs.add("ring_fine", lambda: fit.ring_levels([fit.VMID], periods, where / "ring_fine", fine, point), 0, "ring_fine")
        more, _ = runs.wait(["ring_fine"])["ring_fine"]
        frequencies.update({band: value for (band, _), value in more.items()})
    band = choose_band(frequencies, CARRIER)
    at_vmid = frequencies[band]
    guess = float(numpy.clip(fit.VMID + (CARRIER - at_vmid) / (K_REL_GUESS * at_vmid), 0.55, 1.15))

    # the stepped and held runs of the control path, side by side
    fit.control_path_runs(runs, "control_path", band, guess, where / "control_path", fit.nodeset(point), CONTROL_AFTER, "control_path")
    path = runs.wait(["control_path"])["control_path"]
    kvco = path["gain_hz_per_v"]
    vctrl = float(numpy.clip(guess + (CARRIER - path["frequency_hz"]) / kvco, 0.55, 1.15))
    return {"band": band, "vctrl": vctrl, "kvco": kvco, "pole_hz": path["pole_hz"], "point": point,
            "frequency_at_guess": path["frequency_hz"], "guess": guess}


def detector_reading(wave, offsets, supply):
    """Delay (ref to up) and the time both outputs are on, from the up pulses of cycles 2 on.

    Both outputs are on from the later edge until the reset, which is the up width less the feedback's
    lateness. The up pulse is read alone because dn, the later output, may not reach mid-swing."""
    level = supply / 2
    refs = measure.crossings(wave["time"], wave["ref"], level, "rise")
    ups = measure.pulses(wave["time"], wave["up"], level)
    delays, overlaps = [], []
    for cycle in range(2, len(offsets)):
        begin = fit.PFD_START + cycle * fit.PERIOD - fit.PERIOD / 4
        end = begin + fit.PERIOD
        ref = refs[(refs >= begin) & (refs < end)]
        up = [pulse for pulse in ups if begin <= pulse[0] < end]
        if ref.size != 1 or len(up) != 1:
            raise BenchError(f"detector cycle {cycle}: not one reference edge and one up pulse")
        delays.append(up[0][0] - ref[0])
        overlaps.append(up[0][1] - up[0][0] - offsets[cycle])
    if min(overlaps) <= 0 or min(delays) <= 0:
        raise BenchError("the detector's up pulse is shorter than the feedback's lateness")
    return {"reset_s": float(numpy.mean(overlaps)), "delay_s": float(numpy.mean(delays))}


def detector(where):
    """Detector delay and reset pulse from a short run of model/fit.py's detector deck."""
    where.mkdir(parents=True, exist_ok=True)
    sim.run("detector", fit.detector_deck(list(DETECTOR_OFFSETS)), title="detector, feedback 0.2 to 0.4 ns late", where=where)
    wave = sim.table(where / "detector.txt", ["ref", "fb", "up", "dn", "pe"])
    return detector_reading(wave, DETECTOR_OFFSETS, sim.corner()["vdd"])


def edge_jitter(delay_pfd, latency):
    """Thermal jitter of one reference-rate edge through the detector and, for fb, the divider.

    A stage of delay t on load C at overdrive Vov jitters by t sqrt(2 k T gamma / (C vdd Vov)),
    and the stages of a path add in power. Stage delay, load, gamma and overdrive are assumed."""
    here = sim.corner()
    kappa = 2 * budget.BOLTZMANN * (here["temp"] + 273.15) * EXCESS_NOISE / (STAGE_LOAD * here["vdd"] * OVERDRIVE)
    return math.sqrt(kappa * STAGE_DELAY * (2 * delay_pfd + latency))


def plot(source, target):
    """Phase noise by source from a run's phase_noise.json, as a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    table = json.loads(pathlib.Path(source).read_text())
    freq = numpy.array(table["frequency_hz"])
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)
    for name in SOURCES:
        axes.semilogx(freq, table["l_dbc"][name], label=name.replace("_", " and "))
    axes.semilogx(freq, table["total_dbc"], color="black", linewidth=2, label="total")
    corner = table["corner"]
    axes.set_title(f"phase noise estimate at 800 MHz by source, {corner['name']} (schematic)", fontsize=10)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz), estimate")
    axes.set_ylim(max(-170, min(table["total_dbc"]) - 50), max(table["total_dbc"]) + 10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    # the generator and its command, in the PNG's own text fields
    figure.savefig(target, metadata={"Software": "bench/jitter.py --plot, make jitter-plot"})
    return 0


def main():
    if len(sys.argv) == 4 and sys.argv[1] == "--plot":
        return plot(sys.argv[2], sys.argv[3])
    start = sim.cpu_seconds()
    where = sim.folder("jitter")
    here = sim.corner()
    jobs = int(os.environ.get("JITTER_JOBS", "1"))
    try:
        with fit.Runs(jobs) as runs:
            # blocks that need no band
            runs.add("pump", lambda: fit.pump_static(where / "pump"), 1, "pump")
            runs.add("detector", lambda: detector(where / "detector"), 1, "detector")
            runs.add("divider", lambda: fit.divider(where / "divider"), 1, "divider")
            point = lock(where, runs)
            band, vctrl = point["band"], point["vctrl"]

            # the kicked ring, and beside it the runs at vctrl; the port goes first, for the filter's run
            runs.add("port", lambda: fit.port_capacitance(where / "port", vctrl), 0, "port")
            kicks = [f"kicks{run}" for run in range(KICK_RUNS)]
            for run, name in enumerate(kicks):
                runs.add(name, lambda run=run, name=name: kick_run(band, vctrl, 1 / CARRIER, point["point"], where / name, run), 0, "kicks")
            runs.add("pump_noise", lambda: pump_noise(vctrl, where / "pump_noise"), 1, "pump_noise")
            blocks = runs.wait(["pump", "detector", "divider", "port"])
            detector_figures, divider, port = blocks["detector"], blocks["divider"], blocks["port"]
            netlist = fit.netlist_text()
            core = (ROOT / "spice" / "pll_core.spice").read_text()
            values, kit = fit.filter_parts(netlist, fit.header_text(), core)
            cell = fit.loop_filter.netlist_parts(netlist, kit)
            parts = loop.Parts(values["c1_f"], values["c2_f"], values["c3_f"] + port, values["r2_ohm"], values["r3_ohm"])
            runs.add("filter_noise", lambda: filter_noise(values["c1_f"] - cell["c1"], values["c3_f"] - cell["c3"] + port,
                                                          where / "filter_noise"), 1, "filter_noise")

            pump = blocks["pump"]
            current = float(numpy.interp(vctrl, pump["vctrl_v"], pump["up_a"]) + numpy.interp(vctrl, pump["vctrl_v"], pump["down_a"])) / 2
            delay = detector_figures["delay_s"] + divider["latency_s"]

            # the bias points come from the first kick run, so the ring's .noise need not wait for the others
            first = runs.wait(kicks[:1])[kicks[0]]
            noise_x, points = node_points(first[0], on_frequency(isf([first])[2])[0])
            runs.add("ring_noise", lambda: ring_noise(band, vctrl, points, where / "ring_noise"), 0, "ring_noise")
            kicked = list(runs.wait(kicks).values())
            phases, sensitivity, periods, residual = isf(kicked)
            period = float(numpy.mean(on_frequency(periods)))
            supply = float(numpy.mean(numpy.concatenate([wave["ib_ring"][wave["time"] > FIT_FROM] for wave, _, _ in kicked])))
            runs.add("control_noise", lambda: control_noise(band, vctrl, supply, where / "control_noise"), 1, "control_noise")
            noise = runs.wait(["ring_noise", "control_noise", "pump_noise", "filter_noise"])
        node = noise["ring_noise"]
        control, vtoi_gain = noise["control_noise"]
        pump_density, filter_density = noise["pump_noise"], noise["filter_noise"]
        started = bias_filter.report() if tuning.bias_instance() else []
    except (sim.SimulationError, measure.MeasureError, control_path.FitError, fit.FitError, BenchError,
            budget.BudgetError, OSError, ValueError) as error:
        print(f"jitter estimate failed: {error}", file=sys.stderr)
        return 1

    try:
        freq = budget.grid()
        white, flicker = zip(*[budget.white_flicker(*sweep) for sweep in node])
        ring_time = budget.ring_time_density(freq, phases, sensitivity, noise_x, numpy.array(white), numpy.array(flicker), NODES)
        hz_per_amp = point["kvco"] / vtoi_gain
        on_fraction = detector_figures["reset_s"] * REFERENCE
        pump_current = budget.gated_current(freq, *pump_density, on_fraction, REFERENCE)
        sources = {
            "ring": (budget.OSCILLATOR, budget.time_to_phase(ring_time, CARRIER)),
            "bias": (budget.OSCILLATOR, budget.current_phase(freq, resample(*control, freq), hz_per_amp)),
            "pump": (budget.OSCILLATOR, budget.control_phase(
                freq, budget.pump_voltage(freq, pump_current, parts), point["kvco"], point["pole_hz"])),
            "filter": (budget.OSCILLATOR, budget.control_phase(freq, resample(*filter_density, freq), point["kvco"], point["pole_hz"])),
            "reference": (budget.INPUT, budget.reference_phase(freq, REFERENCE_FLOOR_DBC, REFERENCE, CARRIER)),
            "divider_pfd": (budget.INPUT, budget.edge_phase(freq, edge_jitter(detector_figures["delay_s"], divider["latency_s"]),
                                                            REFERENCE, CARRIER)),
        }
        gain = current * point["kvco"] / N
        open_gain = budget.open_loop(freq, parts, gain, REFERENCE, delay, point["pole_hz"])
        bandwidth, margin = loop.margin(parts, gain, REFERENCE, delay, pole_hz=point["pole_hz"])
        found = budget.budget(freq, sources, open_gain, CARRIER)
        resistors = budget.resistor_voltage(freq, parts, here["temp"])
    except (budget.BudgetError, BenchError, ValueError) as error:
        print(f"jitter estimate failed: {error}", file=sys.stderr)
        return 1

    table = {"corner": here, "frequency_hz": freq.tolist(),
             "l_dbc": {name: budget.dbc(found["density"][name]).tolist() for name in SOURCES},
             "total_dbc": budget.dbc(found["total_density"]).tolist()}
    (where / "phase_noise.json").write_text(json.dumps(table) + "\n")

    rms_isf = float(numpy.sqrt(numpy.mean(budget.periodic(phases, sensitivity) ** 2)))
    mean_isf = float(numpy.mean(budget.periodic(phases, sensitivity)))
    middle = numpy.argmin(numpy.abs(freq - 1e6))
    print(f"# random jitter ESTIMATE at {here['name']} ({here['process']} {here['vdd']:g} V {here['temp']:g} C), schematic: "
          "ngspice has no periodic noise analysis, so .noise at held bias points and kicked transients stand in")
    print(f"# estimate inputs: band {point['band']}, vctrl {point['vctrl']:.4f} V, kicked ring at {1e-6 / period:.2f} MHz, "
          f"Kvco {point['kvco'] / 1e6:.1f} MHz/V, Icp {current * 1e6:.2f} uA, pole {point['pole_hz'] / 1e6:.1f} MHz, "
          f"delay {delay * 1e12:.0f} ps, loop {bandwidth / 1e6:.3f} MHz {margin:.1f} deg")
    print(f"# estimate inputs: ISF rms {rms_isf * 1e-3:.4f} ps/fC, mean {mean_isf * 1e-3:+.4f} ps/fC, kick fit residual "
          f"{residual * 1e12:.3f} ps; V-to-I {vtoi_gain * 1e3:.3f} mA/V, df/dI {hz_per_amp / 1e12:.4f} MHz/uA; "
          f"pump on {on_fraction * 100:.2f} % of a cycle; reference floor {REFERENCE_FLOOR_DBC:g} dBc/Hz assumed; "
          f"divider and detector from assumed stage noise")
    print(f"# estimate check: filter .noise over 4kTR at 1 MHz {resample(*filter_density, freq)[middle] / resistors[middle]:.3f}")
    print(f"# estimate L(1 MHz) dBc/Hz: " + ", ".join(f"{name} {budget.dbc(found['density'][name][middle]):.1f}" for name in SOURCES))
    print("# every jitter figure below is an estimate (rms, 10 kHz to 25 MHz at 800 MHz), not a noise simulation")
    print(f"rj_ps = {found['total_s'] * 1e12:.3f}")
    for name in SOURCES:
        print(f"{name}_ps = {found['jitter_s'][name] * 1e12:.3f}")
    for line in started:
        print(line)
    spent = sorted(sim.PARTS.items(), key=lambda item: -item[1])
    print(f"# estimate runs, {jobs} at a time, CPU s: " + ", ".join(f"{name} {seconds:.1f}" for name, seconds in spent))
    print(f"cpu_s = {sim.cpu_seconds() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
