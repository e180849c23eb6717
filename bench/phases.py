#!/usr/bin/env python3
"""Adjacent-phase spacing of the ring and its eight buffers at 800 MHz, at the band and control voltage
found at this corner, with the lane loads and the prescaler on phase 0's tap as in the core."""
import math
import pathlib
import re
import sys
import time as clock

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import fit  # noqa: E402
import measure  # noqa: E402
import oscillator  # noqa: E402
import sim  # noqa: E402

TARGET = 800e6
SPACING = 1 / (8 * TARGET)
PHASES = [f"ph{k}" for k in range(8)]
VMID = oscillator.VMID
LEAVES = ("bias", "ring", "phase_buffer", "prescaler")

# band survey at vmid: the end codes, one slot each. The period is close to a straight line in the
# code (within a quarter of a code at tt), so the two give the band that the search would keep
SURVEY = (0, 15)
SURVEY_SETTLE = 2.5e-9
SURVEY_SLOTS = (7.0e-9, 4.1e-9)
SURVEY_STEP = oscillator.STEP

# judged run: 200 points a cycle, twenty cycles once the start has settled
CYCLES = 20
STEP = 1 / (200 * TARGET)
JUDGE_START = 6e-9

# control voltage: every run is a judged run that pauses after the first HEAD_CYCLES periods of ph0
# from JUDGE_START. Within SEARCH_TOLERANCE of TARGET there it goes on to the end, otherwise it gives
# the next control voltage, by Newton's step on GAIN from the first run and by secant after that. The
# head read up to 0.011 % below the twenty cycles in CI's runs, so a kept run lies within about 0.02 %,
# where 0.01 % moves the spacing error by about 0.02 ps
HEAD_CYCLES = 6
SEARCH_TOLERANCE = 1e-4
SEARCH_RUNS = 4

# K_rel (/V) over the control window by process, from the control path's 10 mV steps. In CI's 27 runs
# it lay within 4 % of the slope between the former search's two control runs, 7 % once
GAIN = {"tt": ((0.55, 0.896), (0.90, 0.582), (1.15, 0.456)),
        "ss": ((0.55, 0.867), (0.89, 0.559), (1.15, 0.417)),
        "ff": ((0.55, 0.931), (0.93, 0.587), (1.15, 0.475))}

# in CI's runs the survey's straight line read 0.2 to 1.1 % below the judged runs' frequency at vmid
# (25 ps step, two codes), so the first run is aimed from a line 0.5 % higher
SURVEY_LOW = 5e-3

# 0.1 % of frequency moves every gap by 0.16 ps; a run further off is refused
FREQUENCY_TOLERANCE = 1e-3

# the bias's filtered ring gate (prf) sits behind 500 kohm. At ff an operating point can leave it 37 mV
# from its diode node (pr), which holds the ring current 28 % low for the whole run; the survey is then
# run again from pr, and any other run so started is refused
FILTER_TOLERANCE = 1e-3


def phase_edges(time, waves, level, start, cycles, edge):
    """Times of ph0 to ph7 and of the next ph0 in each of CYCLES cycles after START, one row a cycle.

    WAVES are ph0 to ph7 in 45 degree order. A cycle runs from an edge of ph0 to the next one, and its
    edge of ph_k is that nearest k/8 of ph0's median period after the first."""
    if len(waves) != 8:
        raise measure.MeasureError(f"{len(waves)} waves, not eight")
    anchors = measure.crossings(time, waves[0], level, edge)
    anchors = anchors[anchors >= start]
    if anchors.size < cycles + 1:
        raise measure.MeasureError(f"ph0 has {anchors.size} {edge} edges after {start:g} s, fewer than {cycles + 1}")
    anchors = anchors[:cycles + 1]
    period = float(numpy.median(numpy.diff(anchors)))
    edges = numpy.empty((cycles, 9))
    edges[:, 0], edges[:, 8] = anchors[:-1], anchors[1:]
    for k in range(1, 8):
        crossings = measure.crossings(time, waves[k], level, edge)
        if crossings.size == 0:
            raise measure.MeasureError(f"ph{k} has no {edge} edge")
        expected = anchors[:-1] + k * period / 8
        after = numpy.clip(numpy.searchsorted(crossings, expected), 0, crossings.size - 1)
        before = numpy.clip(after - 1, 0, crossings.size - 1)
        nearest = numpy.where(numpy.abs(crossings[before] - expected) < numpy.abs(crossings[after] - expected),
                              crossings[before], crossings[after])
        if numpy.any(numpy.abs(nearest - expected) >= period / 2):
            raise measure.MeasureError(f"ph{k} has no {edge} edge within half a period of its place")
        edges[:, k] = nearest
    return edges


def spacing_errors(time, waves, level, start=0.0, cycles=CYCLES, spacing=SPACING):
    """Largest error of adjacent-phase spacing from SPACING over CYCLES cycles after START, rising and falling.

    The eight gaps of a cycle run from ph0 to ph1 up to ph7 to the next ph0. Returns {edge: (error,
    signed gap error, cycle, k of the gap from ph_k to ph_k+1)}."""
    found = {}
    for edge in ("rise", "fall"):
        deviation = numpy.diff(phase_edges(time, waves, level, start, cycles, edge), axis=1) - spacing
        cycle, k = numpy.unravel_index(numpy.argmax(numpy.abs(deviation)), deviation.shape)
        found[edge] = (float(abs(deviation[cycle, k])), float(deviation[cycle, k]), int(cycle), int(k))
    return found


# band survey

def filter_offset(output):
    """Largest offset of the bias's filtered gate from its diode node over the run's operating points."""
    offsets = [0.0]
    for block in output.split("Initial Transient Solution")[1:]:
        found = dict(re.findall(r"(?m)^(xbias\.prf?)\s+(\S+)", block))
        if len(found) == 2:
            offsets.append(abs(float(found["xbias.prf"]) - float(found["xbias.pr"])))
    return max(offsets)


def checked(name, output):
    offset = filter_offset(output)
    if offset > FILTER_TOLERANCE:
        raise sim.SimulationError(f"{name}: the bias's filtered gate starts {1e3 * offset:.1f} mV from its diode node")
    return output


def survey_deck(guess=None):
    """The oscillator at vmid, the band code stepping through SURVEY."""
    circuit = oscillator.oscillator_circuit(SURVEY[0], VMID) + (fit.nodeset(guess) if guess else "")
    switch = SURVEY_SLOTS[0]
    for bit in range(4):
        first, second = (f"{{{code >> bit & 1}*vdd}}" for code in SURVEY)
        wave = f"pwl(0 {first} {switch:.6g} {first} {switch + 100e-12:.6g} {second})"
        circuit, count = re.subn(rf"(?m)^vband{bit} band{bit}_src 0 .*$", f"vband{bit} band{bit}_src 0 {wave}", circuit)
        if count != 1:
            raise SystemExit(f"phases: {count} sources for band bit {bit}")
    stop = sum(SURVEY_SLOTS)
    return circuit + f"""
.tran 10p {stop:.6g} 0 {SURVEY_STEP:.6g}
.control
set num_threads=1
save {" ".join(f"v({name})" for name in PHASES)}
run
wrdata survey.txt {" ".join(f"v({name})" for name in PHASES)}
.endc
"""


def slot_frequency(wave, begin, end):
    """Frequency from the zero crossings of the four differential pairs, eight a period, from BEGIN to END."""
    inside = (wave["time"] >= begin) & (wave["time"] <= end)
    found = []
    for k in range(4):
        difference = (wave[f"ph{k}"] - wave[f"ph{k + 4}"])[inside]
        for edge in ("rise", "fall"):
            found.append(measure.crossings(wave["time"][inside], difference, 0.0, edge))
    found = numpy.sort(numpy.concatenate(found))
    if found.size < 9:
        raise measure.MeasureError(f"{found.size} crossings from {begin:g} to {end:g} s, fewer than a period's nine")
    return (found.size - 1) / (8 * (found[-1] - found[0]))


def survey(netlist, where):
    """Frequencies of the SURVEY codes at vmid and the operating point, the ring in its forced state."""
    output = sim.run("survey", survey_deck(), title="band survey at vmid", where=where, netlist=netlist)
    if filter_offset(output) > FILTER_TOLERANCE:
        point = fit.operating_point(output)
        guess = {node: point["xbias.pr"] for node in ("xbias.prm", "xbias.prf")}
        output = checked("survey", sim.run("survey", survey_deck(guess), title="band survey at vmid",
                                           where=where, netlist=netlist))
    wave = sim.table(where / "survey.txt", PHASES)
    starts = [oscillator.RING_START, SURVEY_SLOTS[0]]
    ends = [SURVEY_SLOTS[0], sum(SURVEY_SLOTS)]
    frequencies = {code: slot_frequency(wave, begin + SURVEY_SETTLE, end) for code, begin, end in zip(SURVEY, starts, ends)}
    return frequencies, fit.operating_point(output)


def predicted(frequencies):
    """Frequency of every code at vmid from the straight line of the period through the SURVEY codes."""
    (low, f_low), (high, f_high) = sorted(frequencies.items())
    slope = (1 / f_high - 1 / f_low) / (high - low)
    return lambda code: 1 / (1 / f_low + slope * (code - low))


# control voltage

def gain(vctrl):
    """K_rel (/V) expected at VCTRL at this corner's process (tt's for another)."""
    return float(numpy.interp(vctrl, *zip(*GAIN.get(sim.corner()["process"], GAIN["tt"]))))


def first_control(frequency):
    """Control voltage for TARGET from FREQUENCY, the band's frequency at vmid on the survey's line."""
    return VMID + math.log(TARGET / ((1 + SURVEY_LOW) * frequency)) / gain(VMID)


def next_control(points):
    """Control voltage for the next run from the (vctrl, frequency) POINTS of the runs so far."""
    if len(points) == 1:
        vctrl, frequency = points[0]
        return vctrl + math.log(TARGET / frequency) / gain(vctrl)
    return oscillator.secant(points, TARGET)


def head_frequency(time, wave, level, start=JUDGE_START, periods=HEAD_CYCLES):
    """Frequency of WAVE over PERIODS periods from its first rising edge after START, or over as many
    whole periods as there are, and the count used."""
    edges = measure.crossings(time, wave, level)
    edges = edges[edges >= start][:periods + 1]
    if edges.size < 2:
        raise measure.MeasureError(f"{edges.size} rising edges after {start:g} s, not a whole period")
    return (edges.size - 1) / (edges[-1] - edges[0]), edges.size - 1


# judged run

def phases_deck(band, vctrl, start):
    return "\n".join([oscillator.oscillator_circuit(band, vctrl), fit.nodeset(start)])


def judged(band, estimate, start, netlist, where):
    """The judged run at the control voltage for TARGET, from runs that start at ESTIMATE in one session.

    Returns the control voltage, the run's waves, the (vctrl, frequency) of every run's head, and the
    session's CPU before the kept run and in it."""
    saved = " ".join(f"v({name})" for name in PHASES)
    stop = JUDGE_START + (CYCLES + 1.5) / TARGET
    # the head as a count of time points, long enough at 0.98 of TARGET. A pause at a time would put a
    # breakpoint there and move every later step of a kept run. ngspice logs the pause as a run without
    # convergence, which it is not
    pause = math.ceil((JUDGE_START + (HEAD_CYCLES + 1) / (0.98 * TARGET)) / STEP)
    level = sim.corner()["vdd"] / 2
    heads, vctrl = [], estimate
    with sim.Session("phases", phases_deck(band, estimate, start), title="eight phases at 800 MHz",
                     where=where, netlist=netlist) as session:
        for run in range(SEARCH_RUNS):
            if not 0.55 <= vctrl <= 1.15:
                raise SystemExit(f"phases: {vctrl:.4f} V for {TARGET / 1e6:g} MHz in band {band} lies outside the window")
            before = session.cpu()
            checked("phases", session.command("delete all", "destroy all", f"alter vctrl dc={vctrl:.6g}", f"save {saved}",
                                              f"stop after {pause}", f"tran 10p {stop:.6g} 0 {STEP:.6g}",
                                              f"wrdata head{run}.txt {saved}"))
            data = sim.table(where / f"head{run}.txt", PHASES)
            frequency, periods = head_frequency(data["time"], data["ph0"], level)
            heads.append((vctrl, frequency))
            if (periods == HEAD_CYCLES and abs(frequency / TARGET - 1) <= SEARCH_TOLERANCE) or run == SEARCH_RUNS - 1:
                break
            vctrl = next_control(heads)
        session.command("resume", f"wrdata phases.txt {saved}")
        cpu = (before, session.cpu() - before)
    return vctrl, sim.table(where / "phases.txt", PHASES), heads, cpu


def main():
    here = sim.corner()
    vdd = here["vdd"]
    where = sim.folder("phases")
    netlist = oscillator.leaf_netlist(needed=LEAVES)
    cpu = {}
    try:
        before = sim.cpu_seconds()
        frequencies, start = survey(netlist, where)
        surveyed = sim.cpu_seconds() - before
        line = predicted(frequencies)
        band, _ = oscillator.search(line, TARGET)
        vctrl, data, heads, (searched, kept) = judged(band, first_control(line(band)), start, netlist, where)
        cpu["search"] = surveyed + searched
        cpu["judged"] = kept
        waves = [data[name] for name in PHASES]
        errors = spacing_errors(data["time"], waves, vdd / 2, JUDGE_START, CYCLES)
        edges = {edge: phase_edges(data["time"], waves, vdd / 2, JUDGE_START, CYCLES, edge) for edge in ("rise", "fall")}
        gaps = {edge: numpy.diff(times, axis=1).mean(axis=0) for edge, times in edges.items()}
        frequency = CYCLES / (edges["rise"][-1, 8] - edges["rise"][0, 0])
        if abs(frequency / TARGET - 1) > FREQUENCY_TOLERANCE:
            raise measure.MeasureError(f"the judged run ran at {frequency / 1e6:.3f} MHz, over {1e2 * FREQUENCY_TOLERANCE:g} % "
                                       f"from {TARGET / 1e6:g} MHz")
    except (sim.SimulationError, measure.MeasureError, fit.FitError, OSError, ValueError) as error:
        print(f"phases failed: {error}", file=sys.stderr)
        return 1

    print(f"# corner {here['name']}: {here['process']} {vdd:g} V {here['temp']:g} C, schematic")
    print("# survey at vmid: " + ", ".join(f"band {code} {value / 1e6:.1f} MHz" for code, value in frequencies.items()))
    print("# heads of the runs, the last kept: " + ", ".join(f"{v:.4f} V {f / 1e6:.3f} MHz" for v, f in heads))
    for edge in ("rise", "fall"):
        error, signed, cycle, k = errors[edge]
        print(f"# {edge}: mean gaps " + " ".join(f"{1e12 * gap:.2f}" for gap in gaps[edge])
              + f" ps; worst {1e12 * signed:+.2f} ps, ph{k} to ph{(k + 1) % 8}, cycle {cycle}")
    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"frequency_mhz = {frequency / 1e6:.3f}")
    print(f"spacing_error_rise_ps = {1e12 * errors['rise'][0]:.3f}")
    print(f"spacing_error_fall_ps = {1e12 * errors['fall'][0]:.3f}")
    print(f"spacing_error_ps = {1e12 * max(errors['rise'][0], errors['fall'][0]):.3f}")
    for part, seconds in cpu.items():
        print(f"{part}_cpu_s = {seconds:.1f}")
    print(f"cpu_s = {sim.cpu_seconds() + clock.process_time():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
