#!/usr/bin/env python3
"""Block runs at the corner and the parameters that the real-number models are fitted to.

Every run takes its models and cells from $SIGNOFF_HEADER and $SIGNOFF_NETLIST inside a bench
(bench/sim.py), or from the kit and build/cells outside one. Independent runs may go side by
side, each in its own folder with one thread.
"""
import argparse
import concurrent.futures
import itertools
import json
import math
import os
import pathlib
import sys
from typing import NamedTuple

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
import bias_filter  # noqa: E402
import control_path  # noqa: E402
import measure  # noqa: E402
import sim  # noqa: E402
import tuning  # noqa: E402

import loop  # noqa: E402
import loop_filter  # noqa: E402
import pump_charge  # noqa: E402
import sv_run  # noqa: E402
import sv_params  # noqa: E402

REFERENCE = 50e6
TARGET = 800e6
VCTRL = [0.45, 0.55, 0.70, 0.85, 1.00, 1.15, 1.25]
# the ring may flatten or fall beyond the window's top (4 % from 1.15 to 1.25 V at ff)
CONTROL = (0.55, 1.15)
PUMP_VCTRL = [round(0.45 + 0.05 * index, 2) for index in range(17)]
BANDS = list(range(16))
VMID = 0.85

# ring: each band slot settles, then measures; periods at 0.85 V about 13 % longer than the slow
# corner's (band 0 at 3.01 ns and band 15 at 1.16 ns at ss), so that a short slot still holds its periods
RING_FIRST = 8e-9
SETTLE_PERIODS = 2.5
MEASURE_PERIODS = 3.0
STEPS_PER_CYCLE = 50
GUESS = {0: 3.4e-9, 15: 1.32e-9}


class Slots(NamedTuple):
    first: float
    settle: float
    measure: float
    skip: int
    least: int
    every: bool
    below: float
    above: float


# slot timing: first slot's start (s); periods settled, then counted; crossings of each edge series
# dropped after the settling; whole periods a series must hold, and whether every series must; the
# period's relative change a volt below and above vmid. In the full table band 0 at ff ran 1.77
# times slower at 0.45 V than at vmid when it was set.
FULL = Slots(RING_FIRST, SETTLE_PERIODS, MEASURE_PERIODS, 0, 2, True, 2.0, 0.0)
# The model bench's slot drops each series' first crossing after the band switch, because the
# period that it starts is off by up to 11 %, and counts the next period of every series that holds
# it (two or three of the eight in 2.2 periods). The period at a level follows the three corners'
# tables to within 3 % (0.45 V: 1.39 times that at vmid, 1.25 V: 0.83 times).
SHORT = Slots(3e-9, 0.0, 2.2, 1, 1, False, 1.0, 0.45)

# model bench: two bands at vmid size every slot, because the period is linear in the band code
# to within 1 % (binary-weighted band capacitors)
PROBE_BANDS = (0, 15)
# the search's first trial code
FIRST_TRIAL = 8
# The first trial starts while the preset still charges the filter (20 mV under vmid at ss in a
# traced run); every later trial sees vmid to within 0.5 mV.
FIRST_TRIAL_DIP = 0.05
TRIAL_DIP = 0.005
# A trial or a final choice this close to a tie is followed both ways. A count of 64 or 256 cycles
# is off by under one edge, so a trial is sure beyond one count and a final choice beyond two; the
# margins over that cover the preset's and the bias's settling. The probe's estimates at vmid, with
# the relative gain of every band near vmid at the three corners (0.60 to 0.66 /V), lie within
# 0.6 % of the tables, and their trials get 1 % more.
TRIAL_SPREAD = 0.025
FINAL_SPREAD = 2.2 / 256
ESTIMATE_SPREAD = 0.01
ESTIMATE_KREL = 0.65

# pump
TAIL_LEVELS = (0.55, 0.85, 1.15)
PULSE = 1e-9
PULSE_EDGE = 50e-12
UP_AT = 20e-9
DOWN_AT = 50e-9
TAIL_STOP = 80e-9

# detector: the feedback edge slips later each cycle, coarsely and then finely around pe's threshold
PERIOD = 20e-9
PFD_START = 5e-9
PFD_SETTLE = 2
COARSE = (0.2e-9, 0.1e-9, 20)
FINE_STEP = 12.5e-12
FINE_CYCLES = 16

# divider
DIVIDER_CLOCK = TARGET
DIVIDE = 16

# bias
EN_AT = 0.1e-6
BIAS_WAIT = 2e-6
DECAY = 20e-6


class FitError(RuntimeError):
    pass


# operating points

def operating_point(output):
    """Node voltages (name: volts) of the first initial transient solution in an ngspice run's output."""
    head = "Initial Transient Solution"
    if head not in output:
        raise FitError("the run printed no operating point")
    found, started = {}, False
    for line in output.split(head, 1)[1].splitlines():
        words = line.split()
        if not started:
            started = words[:1] == ["----"]
            continue
        if not words:
            if found:
                break
            continue
        try:
            name, value = words
            number = float(value)
        except ValueError:
            raise FitError(f"unreadable line in the operating point: {line.strip()}") from None
        if not math.isfinite(number):
            raise FitError(f"non-finite value in the operating point: {line.strip()}")
        # branch currents carry a '#'
        if "#" not in name:
            found[name.lower()] = number
    if not found:
        raise FitError("the operating point holds no node voltage")
    return found


def nodeset(point, width=100):
    """.nodeset lines that start an operating point's iteration from POINT (node: volts).

    The iteration is released from them once it converges, so the answer is the circuit's own;
    they save the gmin stepping that a start from nothing needs at ff."""
    return sim.wrap([f"v({node})={value:.6g}" for node, value in point.items()], ".nodeset", width)


def netlist_text():
    """The leaf cells' netlist as simulated."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        return pathlib.Path(path).read_text()
    cells = sorted((ROOT / "build" / "cells").glob("*.spice"))
    if not cells:
        raise FitError("no netlist: neither $SIGNOFF_NETLIST nor build/cells")
    return "\n".join(cell.read_text() for cell in cells)


def header_text():
    path = os.environ.get("SIGNOFF_HEADER")
    return pathlib.Path(path).read_text() if path else sim.models()


def vdd():
    return sim.corner()["vdd"]


# ring

def shape(level, slots=SHORT):
    """The ring's period at LEVEL relative to that at VMID, as SLOTS size it before their margin."""
    return 1 + slots.below * max(0.0, VMID - level) - slots.above * max(0.0, level - VMID)


def period_guess(band, level, reference=None, slots=FULL):
    """A period at least as long as the ring's at BAND and LEVEL, from REFERENCE (periods at 0.85 V) or GUESS."""
    if reference is None:
        base = GUESS[0] * (GUESS[15] / GUESS[0]) ** (band / 15)
    else:
        base = 1.05 * reference[band]
    return base * shape(level, slots)


def ring_schedule(level, reference=None, bands=BANDS, slots=FULL):
    """Slot starts, stop time and time step for one control level, one slot for each of BANDS."""
    starts, time = [], slots.first
    for band in bands:
        starts.append(time)
        time += (slots.settle + slots.measure) * period_guess(band, level, reference, slots)
    fastest = min(period_guess(band, level, reference, slots) for band in bands)
    step = min(20e-12, max(8e-12, fastest / STEPS_PER_CYCLE))
    return starts, time, step


def band_points(starts, bands=BANDS):
    """Band code waveforms, one list of (time, volts) a bit, 100 ps edges."""
    supply = vdd()
    waves = []
    for bit in range(4):
        points = [(0.0, supply * (bands[0] >> bit & 1))]
        for index in range(1, len(bands)):
            edge = starts[index]
            points += [(edge, supply * (bands[index - 1] >> bit & 1)), (edge + 100e-12, supply * (bands[index] >> bit & 1))]
        waves.append(points)
    return waves


def level_bands(bands, level):
    """The bands run at LEVEL: BANDS itself, or its entry for LEVEL when it maps levels to bands."""
    return list(bands[level]) if isinstance(bands, dict) else list(bands)


def ring_deck(levels, reference, bands=BANDS, point=None, slots=FULL):
    """One ngspice process stepping through BANDS at each of LEVELS; returns the deck and the schedules.

    BANDS may map each level to its own bands. POINT, node voltages of the same ring deck, starts
    every level's operating point."""
    schedules = [ring_schedule(level, reference, level_bands(bands, level), slots) for level in levels]
    first = level_bands(bands, levels[0])
    body = [tuning.ring_deck(levels[0], first, schedules[0][0])] + ([nodeset(point)] if point else [])
    # KLU gives the sparse solver's results to round-off in about 40 % less CPU on these decks
    body += [f".options {tuning.SOLVER} method=trap {tuning.SHUNT}", ".control", "set num_threads=1"]
    saved = " ".join(f"v(ph{k})" for k in range(8)) + " v(en)"
    for index, (level, (starts, stop, step)) in enumerate(zip(levels, schedules)):
        these = level_bands(bands, level)
        body.append(f"alter vvc dc={level:.6g}")
        # a single band holds its code from the start
        for bit, points in enumerate(band_points(starts, these) if len(these) > 1 or these != first else []):
            body.append(f"alter @vband{bit}[pwl] = [ " + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + " ]")
        body += [f"tran {step:.4g} {stop:.6g} 0 {step:.4g}", f"wrdata ring{index}.txt {saved}", "destroy all"]
    body += ["quit", ".endc"]
    return "\n".join(body), schedules


def slot_frequency(wave, begin, end, settle, least=2, skip=0, every=True):
    """Mean frequency of the four differential pairs, both edges, from BEGIN + SETTLE to END.

    SKIP crossings of each series are dropped first. Every series must hold LEAST periods, or with
    EVERY false the series that do are averaged, one at least."""
    inside = (wave["time"] >= begin) & (wave["time"] <= end)
    found = []
    for k in range(4):
        difference = (wave[f"ph{k}"] - wave[f"ph{k + 4}"])[inside]
        for edge in ("rise", "fall"):
            edges = measure.crossings(wave["time"][inside], difference, 0.0, edge)
            edges = edges[edges >= begin + settle][skip:]
            if edges.size < least + 1:
                if every:
                    raise measure.MeasureError(f"{edges.size} edges after {begin + settle:g} s, fewer than {least + 1}")
                continue
            found.append((edges.size - 1) / (edges[-1] - edges[0]))
    if not found:
        raise measure.MeasureError(f"no edge series holds {least} periods from {begin + settle:g} to {end:g} s")
    return float(numpy.mean(found))


def first_edge(wave):
    """En at mid-swing to the first crossing of ph0 and ph4, the ring's first edge."""
    enabled = measure.crossings(wave["time"], wave["en"], vdd() / 2, "rise")
    if enabled.size == 0:
        raise FitError("ring en never rises")
    difference = wave["ph0"] - wave["ph4"]
    edges = numpy.sort(numpy.concatenate([measure.crossings(wave["time"], difference, 0.0, edge) for edge in ("rise", "fall")]))
    edges = edges[edges > enabled[0]]
    if edges.size == 0:
        raise FitError("the ring never starts")
    return float(edges[0] - enabled[0])


def ring_levels(levels, reference, where, bands=BANDS, point=None, slots=FULL, model_lines=None):
    """Frequency of each of BANDS at each of LEVELS (Hz), and the start time of the first band at the first level.

    BANDS may map each level to its own bands. MODEL_LINES, the corner's with another temperature or
    supply, replace the corner's own."""
    where.mkdir(parents=True, exist_ok=True)
    body, schedules = ring_deck(levels, reference, bands, point, slots)
    bias_filter.run("ring", body, tuning.bias_instance(), title="ring bands at fixed control levels", where=where, model_lines=model_lines)
    names = [f"ph{k}" for k in range(8)] + ["en"]
    table, start = {}, None
    for index, (level, (starts, stop, _)) in enumerate(zip(levels, schedules)):
        wave = sim.table(where / f"ring{index}.txt", names)
        if index == 0:
            start = first_edge(wave)
        these = level_bands(bands, level)
        for slot, band in enumerate(these):
            end = starts[slot + 1] if slot + 1 < len(these) else stop
            settle = slots.settle * period_guess(band, level, reference, slots)
            table[(band, level)] = slot_frequency(wave, starts[slot], end, settle, slots.least, slots.skip, slots.every)
    return table, start


def search_bands(at, target, trial_spread=0.0, final_spread=0.0):
    """Bands that the band search visits and keeps for TARGET (Hz), AT(band) giving a band's frequency at vmid.

    A trial keeps its bit when the band runs at most at the target, and the final choice takes the
    nearer of the code found and the next, the code found on a tie. A trial within TRIAL_SPREAD of
    the target, or a choice whose two distances lie within FINAL_SPREAD of the target, is followed
    both ways. Returns (visited, kept) as sorted lists."""
    visited, kept = set(), set()

    def final(code):
        codes = [code] + ([code + 1] if code < len(BANDS) - 1 else [])
        visited.update(codes)
        if len(codes) == 1:
            kept.add(code)
            return
        lower, upper = (abs(at(each) - target) for each in codes)
        if lower <= upper + final_spread * target:
            kept.add(code)
        if upper < lower + final_spread * target:
            kept.add(code + 1)

    def trial(code, bit):
        if bit < 0:
            final(code)
            return
        trying = code | 1 << bit
        visited.add(trying)
        frequency = at(trying)
        if frequency <= target * (1 + trial_spread):
            trial(trying, bit - 1)
        if frequency > target * (1 - trial_spread):
            trial(code, bit - 1)

    trial(0, 3)
    return sorted(visited), sorted(kept)


def lock_point(grid, rows, vmid, target=TARGET):
    """Band that the search keeps at VMID, and the control voltage for TARGET in it."""
    def at(band):
        if rows[band] is None:
            raise FitError(f"the search for {target / 1e6:g} MHz visits band {band}, which has no row")
        return float(numpy.interp(vmid, grid, rows[band]))

    _, (band,) = search_bands(at, target)
    inside = [index for index, level in enumerate(grid) if CONTROL[0] <= level <= CONTROL[1]]
    row = numpy.asarray(rows[band])[inside]
    if numpy.any(numpy.diff(row) <= 0):
        raise FitError(f"band {band} does not rise with vctrl inside the control window")
    return band, float(numpy.clip(numpy.interp(target, row, numpy.asarray(grid)[inside]), *CONTROL))


def window_levels():
    return [level for level in VCTRL if CONTROL[0] <= level <= CONTROL[1]]


def levels_around(low, high):
    """Grid points of every segment that control voltages from LOW to HIGH interpolate in."""
    if not VCTRL[0] <= low <= high <= VCTRL[-1]:
        raise FitError(f"control voltages {low:.4f} to {high:.4f} V lie outside the grid")
    below = max(level for level in VCTRL if level <= low)
    above = min(level for level in VCTRL if level >= high)
    return [level for level in VCTRL if below <= level <= above]


def ring_plan(vmid, at, targets, trial_spread, final_spread):
    """Grid levels to measure in each band (band: levels) for searches at VMID towards each of TARGETS,
    the bands that a search may keep, and those for each target (target: bands).

    A band that a search may keep gets the control window, and every other band that it may visit
    the grid points around vmid, those of the first trial from FIRST_TRIAL_DIP under it."""
    visited, kept, chosen = set(), set(), {}
    for target in targets:
        seen, chosen[target] = search_bands(at, target, trial_spread, final_spread)
        visited.update(seen)
        kept.update(chosen[target])
    plan = {band: sorted(set(visit_levels(band, vmid)) | (set(window_levels()) if band in kept else set()))
            for band in sorted(visited)}
    return plan, sorted(kept), chosen


def visit_levels(band, vmid):
    """Grid points that a search visiting BAND at VMID interpolates in, from FIRST_TRIAL_DIP under vmid for
    the first trial and from TRIAL_DIP under it for any later one."""
    return levels_around(vmid - (FIRST_TRIAL_DIP if band == FIRST_TRIAL else TRIAL_DIP), vmid)


def probe_periods(table, level=VMID):
    """Period of every band at LEVEL, linear in the band code between the PROBE_BANDS measured in TABLE."""
    low, high = PROBE_BANDS
    first, last = (table.get((band, level), 0.0) for band in PROBE_BANDS)
    if not first > 0 or not last > 0:
        raise FitError(f"the probe holds no frequency for bands {low} and {high} at {level} V")
    return {band: 1 / first + (1 / last - 1 / first) * (band - low) / (high - low) for band in BANDS}


def plan_runs(plan, measured):
    """The slots of PLAN (band: levels) not yet in MEASURED, as level: bands."""
    runs = {}
    for band, levels in sorted(plan.items()):
        for level in levels:
            if (band, level) not in measured:
                runs.setdefault(level, []).append(band)
    return dict(sorted(runs.items()))


def fill_rows(table, plan, kept):
    """Rows on VCTRL from the measured TABLE ((band, level): Hz) for every band of PLAN, None for the rest.

    A kept band is measured over the control window; its points beyond the window extend the end
    segments linearly. Any other band's unmeasured points follow the row of the nearest kept band,
    scaled at the band's nearest measured level. Returns the rows and a line naming what was written."""
    if not kept:
        raise FitError("no band is measured over the control window")
    window = window_levels()
    rows = [None] * len(BANDS)
    for band in kept:
        missing = [level for level in window if (band, level) not in table]
        if missing:
            raise FitError(f"band {band} was not run at {missing} V")
        inner = [float(table[(band, level)]) for level in window]
        if not all(value > 0 for value in inner) or any(later <= earlier for earlier, later in zip(inner, inner[1:])):
            raise FitError(f"band {band} does not rise with vctrl inside the control window")
        row = []
        for level in VCTRL:
            if level < window[0]:
                row.append(inner[0] + (inner[1] - inner[0]) * (level - window[0]) / (window[1] - window[0]))
            elif level > window[-1]:
                row.append(inner[-1] + (inner[-1] - inner[-2]) * (level - window[-1]) / (window[-1] - window[-2]))
            else:
                row.append(inner[window.index(level)])
        rows[band] = row
    scaled = {}
    for band in sorted(plan):
        if band in kept:
            continue
        source = min(kept, key=lambda code: (abs(code - band), code))
        measured = [level for level in VCTRL if (band, level) in table]
        if not measured:
            raise FitError(f"band {band} has no measured level")
        row = []
        for level in VCTRL:
            if level in measured:
                row.append(float(table[(band, level)]))
                continue
            anchor = min(measured, key=lambda point: (abs(point - level), point))
            row.append(rows[source][VCTRL.index(level)] * float(table[(band, anchor)]) / rows[source][VCTRL.index(anchor)])
        if not all(value > 0 for value in row):
            raise FitError(f"band {band} has a frequency at or below zero")
        rows[band] = row
        scaled[band] = (measured, source)
    outside = [level for level in VCTRL if not window[0] <= level <= window[-1]]
    lines = [f"bands {' '.join(map(str, kept))} measured from {window[0]:g} to {window[-1]:g} V, "
             f"their {' and '.join(f'{level:g}' for level in outside)} V points extended from the window's end segments"]
    lines += [f"band {band} measured at {' '.join(f'{level:g}' for level in measured)} V only, its other points "
              f"scaled from band {source} at the nearest of them" for band, (measured, source) in scaled.items()]
    unmeasured = [band for band in BANDS if rows[band] is None]
    if unmeasured:
        lines.append(f"bands {' '.join(map(str, unmeasured))} not run")
    return rows, "; ".join(lines)


# pump

def pump_circuit():
    return """
vdd vdd 0 {vdd}
vbiasen bias_en_src 0 {vdd}
rbiasen bias_en_src bias_en 50
vbiasfast bias_fast_src 0 0
rbiasfast bias_fast_src bias_fast 50
xbias bias_en bias_fast ib_cp ib_ring vmid vdd 0 bias
vring ring_src 0 1.25
rring ring_src ib_ring 1
xdut up upb dn dnb cp_en preset vmid ib_cp out vdd 0 cp
vcpen cp_en_src 0 {vdd}
rcpen cp_en_src cp_en 50
vpreset preset_src 0 0
rpreset preset_src preset 50
rup up_src up 50
rupb upb_src upb 50
rdn dn_src dn 50
rdnb dnb_src dnb 50
"""


def pump_static(where):
    """Up and down currents over PUMP_VCTRL, the idle current, the preset sweep and vmid, with the bias cell."""
    where.mkdir(parents=True, exist_ok=True)
    supply = vdd()
    span = f"{PUMP_VCTRL[0]} {PUMP_VCTRL[-1] + 0.025} 0.05"
    body = pump_circuit() + f"""
vup up_src 0 {supply}
vupb upb_src 0 0
vdn dn_src 0 0
vdnb dnb_src 0 {supply}
vout out 0 {VMID}
.options method=trap
.control
set num_threads=1
dc vout {span}
wrdata up.txt i(vout)
alter vup dc=0
alter vupb dc={supply}
alter vdn dc={supply}
alter vdnb dc=0
dc vout {span}
wrdata down.txt i(vout)
alter vdn dc=0
alter vdnb dc={supply}
dc vout {span}
wrdata idle.txt i(vout) v(vmid)
alter vpreset dc={supply}
dc vout {span}
wrdata preset.txt i(vout) v(vmid)
quit
.endc
"""
    sim.run("pump_static", body, title="pump currents with the bias cell", where=where)
    waves = {name: sim.table(where / f"{name}.txt", ["i"] if name in ("up", "down") else ["i", "vmid"])
             for name in ("up", "down", "idle", "preset")}
    return pump_figures(waves)


def pump_figures(waves):
    """Currents on the grid, the preset resistance at its zero crossing and the idle current at vmid."""
    grid = waves["up"]["time"]
    if grid.size != len(PUMP_VCTRL) or numpy.max(numpy.abs(grid - PUMP_VCTRL)) > 1e-6:
        raise FitError("pump sweep is not on the grid")
    up, down = waves["up"]["i"], -waves["down"]["i"]
    if numpy.any(up <= 0) or numpy.any(down <= 0):
        raise FitError("a pump current has the wrong sign")
    vmid = float(numpy.mean(waves["idle"]["vmid"]))
    leak = float(numpy.interp(vmid, grid, waves["idle"]["i"]))
    preset = waves["preset"]["i"]
    crossing = numpy.nonzero((preset[:-1] > 0) & (preset[1:] <= 0))[0]
    if crossing.size != 1:
        raise FitError("the preset current does not cross zero once over the grid")
    index = int(crossing[0])
    ohm = (grid[index + 1] - grid[index]) / (preset[index] - preset[index + 1])
    return {"vctrl_v": [float(value) for value in grid], "up_a": [float(value) for value in up],
            "down_a": [float(value) for value in down], "preset_ohm": float(ohm), "leak_a": leak, "vmid_v": vmid}


def pulse_wave(start, high, low):
    edge = PULSE_EDGE
    return f"pwl(0 {low} {start:.6g} {low} {start + edge:.6g} {high} {start + PULSE + edge:.6g} {high} {start + PULSE + 2 * edge:.6g} {low})"


def pump_tail(where):
    """Charge 5 to 20 ns after a 1 ns up and a 1 ns down pulse, as a share of the pulse's, at TAIL_LEVELS."""
    where.mkdir(parents=True, exist_ok=True)
    supply = vdd()
    body = pump_circuit() + f"""
vup up_src 0 {pulse_wave(UP_AT, supply, 0)}
vupb upb_src 0 {pulse_wave(UP_AT, 0, supply)}
vdn dn_src 0 {pulse_wave(DOWN_AT, supply, 0)}
vdnb dnb_src 0 {pulse_wave(DOWN_AT, 0, supply)}
vout out 0 {TAIL_LEVELS[0]}
.options method=trap
.control
set num_threads=1
"""
    for index, level in enumerate(TAIL_LEVELS):
        body += f"alter vout dc={level}\ntran 5p {TAIL_STOP:g} 0 20p\nwrdata tail{index}.txt i(vout)\ndestroy all\n"
    body += "quit\n.endc\n"
    sim.run("pump_tail", body, title="pump charge after a 1 ns pulse", where=where)
    fractions = {}
    for index, level in enumerate(TAIL_LEVELS):
        wave = sim.table(where / f"tail{index}.txt", ["i"])
        for name, start in (("up", UP_AT), ("down", DOWN_AT)):
            fractions[(name, level)] = tail_fraction(wave["time"], wave["i"], start)
    return fractions


def tail_fraction(time, current, start):
    """Charge 5 to 20 ns after the pulse that starts at START, over the pulse's own charge, idle current removed."""
    def charge(begin, end):
        inside = (time >= begin) & (time <= end)
        if inside.sum() < 4:
            raise FitError("too few samples to integrate the pump's charge")
        return float(numpy.trapezoid(current[inside], time[inside]))

    idle_begin, idle_end = start - 6e-9, start - 1e-9
    idle = charge(idle_begin, idle_end) / (idle_end - idle_begin)
    finish = start + PULSE + 2 * PULSE_EDGE
    pulse = charge(start - 1e-9, finish + 5e-9) - idle * (finish + 6e-9 - start)
    tail = charge(finish + 5e-9, finish + 20e-9) - idle * 15e-9
    if abs(pulse) < 1e-15:
        raise FitError("the pulse delivered no charge")
    return tail / pulse


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise FitError("nothing to choose from")
    return max(values, key=abs)


# detector

def detector_deck(offsets):
    """Detector from 50 ohm, 100 ps sources, the feedback edge OFFSETS later than the reference in each cycle,
    loaded by the pump."""
    supply = vdd()
    stop = PFD_START + len(offsets) * PERIOD
    points = [(0.0, 0.0)]
    for cycle, offset in enumerate(offsets):
        middle = PFD_START + cycle * PERIOD + 50e-12 + offset
        points += [(middle - 50e-12, 0.0), (middle + 50e-12, supply),
                   (middle + PERIOD / 2 - 50e-12, supply), (middle + PERIOD / 2 + 50e-12, 0.0)]
    wave = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
    return f"""
vdd vdd 0 {{vdd}}
vref ref_src 0 pulse(0 {{vdd}} {PFD_START:g} 100p 100p {PERIOD / 2 - 100e-12:g} {PERIOD:g})
rref ref_src ref 50
vfb fb_src 0 pwl({wave})
rfb fb_src fb 50
ven en_src 0 pwl(0 0 1n 0 1.1n {{vdd}})
ren en_src en 50
xdut ref fb en up upb dn dnb pe vdd 0 pfd
* the pump as the load, its bias and output from the bench
vpump vdd_pump 0 {{vdd}}
xpump up upb dn dnb vdd_pump 0 vmid ib out vdd_pump 0 cp
iib vdd_pump ib 10u
vmid vmid 0 {VMID}
vout out 0 {VMID}
cpe pe 0 3f
* tight truncation error lets a 50 ps step limit hold edges to 0.3 ps
.options method=trap trtol=1 reltol=1e-4
.save v(ref) v(fb) v(up) v(dn) v(pe)
.tran 2p {stop:g} 0 50p
.control
set num_threads=1
run
wrdata detector.txt v(ref) v(fb) v(up) v(dn) v(pe)
quit
.endc
"""


def detector_cycles(wave, cycles, supply):
    """For each judged cycle: up width, dn width, ref-to-up and fb-to-dn delays, and pe before the next edge."""
    level = supply / 2
    time = wave["time"]
    ups, downs = measure.pulses(time, wave["up"], level), measure.pulses(time, wave["dn"], level)
    refs = measure.crossings(time, wave["ref"], level, "rise")
    fbs = measure.crossings(time, wave["fb"], level, "rise")
    rows = []
    for cycle in range(PFD_SETTLE, cycles):
        begin = PFD_START + cycle * PERIOD - PERIOD / 4
        end = begin + PERIOD
        up = [pair for pair in ups if begin <= pair[0] < end]
        down = [pair for pair in downs if begin <= pair[0] < end]
        ref = refs[(refs >= begin) & (refs < end)]
        fb = fbs[(fbs >= begin) & (fbs < end)]
        if len(up) != 1 or len(down) != 1 or ref.size != 1 or fb.size != 1:
            raise FitError(f"detector cycle {cycle}: not one edge and one pulse on each side")
        sample = PFD_START + (cycle + 1) * PERIOD - 2.5e-9
        rows.append({"up_width": up[0][1] - up[0][0], "dn_width": down[0][1] - down[0][0],
                     "up_delay": up[0][0] - ref[0], "dn_delay": down[0][0] - fb[0],
                     "pe": bool(numpy.interp(sample, time, wave["pe"]) > level)})
    return rows


def window(rows):
    """Pump pulse length (the up width) at which pe turns on: midway between the last cycle without and
    the first with it, with every longer pulse setting pe and every shorter one not."""
    widths = numpy.array([row["up_width"] for row in rows])
    flags = numpy.array([row["pe"] for row in rows])
    if flags.all() or not flags.any():
        raise FitError("pe does not change over the pulse lengths run")
    order = numpy.argsort(widths)
    widths, flags = widths[order], flags[order]
    first = int(numpy.argmax(flags))
    if first == 0 or not flags[first:].all() or flags[:first].any():
        raise FitError("pe does not turn on at one pulse length")
    return float((widths[first - 1] + widths[first]) / 2), float(widths[first] - widths[first - 1])


def detector(where, fine=True):
    """Reset pulse, delay and phase window of the detector; without the FINE pass the window comes from
    the coarse one, at its 100 ps resolution."""
    where.mkdir(parents=True, exist_ok=True)
    supply = vdd()
    names = ["ref", "fb", "up", "dn", "pe"]
    start, step, count = COARSE
    offsets = [start] * PFD_SETTLE + [start + step * index for index in range(count)]
    sim.run("detector_coarse", detector_deck(offsets), title="detector, feedback slipping 100 ps a cycle", where=where)
    coarse = detector_cycles(sim.table(where / "detector.txt", names), len(offsets), supply)
    centre, resolution = window(coarse)
    near = [row for row, offset in zip(coarse, offsets[PFD_SETTLE:]) if offset <= 0.5e-9]
    found = {"reset_s": float(numpy.mean([row["dn_width"] for row in near])),
             "delay_s": float(numpy.mean([row[key] for row in coarse for key in ("up_delay", "dn_delay")])),
             "skew_s": float(numpy.mean([row["dn_delay"] - row["up_delay"] for row in coarse])),
             "window_s": centre, "window_resolution_s": resolution}
    if not fine:
        return found
    # widths follow offsets one for one, so the fine ramp is centred on the coarse threshold
    lead = numpy.mean([row["up_width"] - offset for row, offset in zip(coarse, offsets[PFD_SETTLE:])])
    first = centre - lead - (FINE_CYCLES - PFD_SETTLE) * FINE_STEP / 2
    fine_offsets = [first] * PFD_SETTLE + [first + FINE_STEP * index for index in range(FINE_CYCLES - PFD_SETTLE)]
    sim.run("detector_fine", detector_deck(fine_offsets), title="detector, feedback slipping 12.5 ps a cycle",
            where=where)
    fine = detector_cycles(sim.table(where / "detector.txt", names), len(fine_offsets), supply)
    found["window_s"], found["window_resolution_s"] = window(fine)
    return found


# divider

def divider_deck(stop, release):
    period = 1 / DIVIDER_CLOCK
    return f"""
vdut vdd 0 {{vdd}}
vtap vddt 0 {{vdd}}
vload vddl 0 {{vdd}}
* bench clock through an inverter of the tap's size
vclock clock_source 0 pulse(0 {{vdd}} 0.2n 30p 30p {period / 2 - 30e-12:.6g} {period:.6g})
rclock clock_source clock 50
xtapp clk clock vddt vddt sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.22 nrs=0.22
xtapn clk clock 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 nrd=0.45 nrs=0.45
vreset reset_source 0 pwl(0 {{vdd}} {release:.6g} {{vdd}} {release + 100e-12:.6g} 0)
rreset reset_source rst 50
* N = 16: B = 4, A = 0
vb2 b2_source 0 {{vdd}}
rb0 0 b0 50
rb1 0 b1 50
rb2 b2_source b2 50
ra0 0 a0 50
ra1 0 a1 50
xprescaler clk mc out vdd 0 prescaler
xcounters out b0 b1 b2 a0 a1 rst mc fb fb_logic vdd 0 counters
* wire estimates and the detector's input as the feedback load
cclk clk 0 5f
cout out 0 10f
cmc mc 0 5f
cfb fb 0 10f
xloadp fbl fb vddl vddl sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 nrd=0.23 nrs=0.23
xloadn fbl fb 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 nrd=0.45 nrs=0.45
{sim.logic_load()}
.options method=trap
.control
set num_threads=1
save v(clk) v(out) v(fb)
tran {period / 50:.4g} {stop:.6g} 0 {period / 50:.4g}
wrdata divider.txt v(clk) v(out) v(fb)
quit
.endc
"""


def latency(time, clock, prescaled, feedback, level, after):
    """Prescaler clock edge to each feedback rise: the clock edge is the last one before the prescaler output
    edge that precedes the feedback edge. Returns the mean and the spread."""
    clocks = measure.crossings(time, clock, level, "rise")
    outs = measure.crossings(time, prescaled, level, "rise")
    edges = measure.crossings(time, feedback, level, "rise")
    edges = edges[edges > after]
    if edges.size < 2:
        raise FitError(f"{edges.size} feedback edges after reset; two or more are needed")
    found = []
    for edge in edges:
        out = outs[outs < edge]
        if not out.size:
            raise FitError("a feedback edge with no prescaler edge before it")
        clock_edges = clocks[clocks < out[-1]]
        if not clock_edges.size:
            raise FitError("a prescaler edge with no clock edge before it")
        found.append(edge - clock_edges[-1])
    found = numpy.array(found)
    return float(numpy.mean(found)), float(numpy.ptp(found))


def divider(where):
    where.mkdir(parents=True, exist_ok=True)
    period = 1 / DIVIDER_CLOCK
    release = 6e-9 + 0.37 * period
    stop = release + (DIVIDE * 3 + 12) * period
    # outside signoff the leaf cells lack the kit's clock root
    body = tuning.kit_cells_unless(sim.CLOCK_ROOT) + divider_deck(stop, release)
    sim.run("divider", body, title="divider latency at N = 16", where=where)
    wave = sim.table(where / "divider.txt", ["clk", "out", "fb"])
    value, spread = latency(wave["time"], wave["clk"], wave["out"], wave["fb"], vdd() / 2, release)
    if spread > 5e-12:
        raise FitError(f"divider latency spreads by {spread * 1e12:.1f} ps between feedback edges")
    return {"latency_s": value, "fb_rise_s": rise_time(wave["time"], wave["fb"], vdd(), release)}


def rise_time(time, wave, supply, after):
    """Mean 20 to 80 % time of the rising edges of WAVE (swing 0 to SUPPLY) after AFTER."""
    low = measure.crossings(time, wave, 0.2 * supply, "rise")
    high = measure.crossings(time, wave, 0.8 * supply, "rise")
    low = low[low > after]
    high = high[high > after]
    rises = [float(high[high > start][0] - start) for start in low if numpy.any(high > start)]
    if not rises:
        raise FitError("no rising edge to time")
    if max(rises) > 1.0e-9:
        raise FitError("a rising edge takes over 1 ns from 20 to 80 %")
    return float(numpy.mean(rises))


# bias

def bias_circuit():
    return """
xdut en fast ibcp ibring vmid vdd 0 bias
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.2
ren en_src en 50
rfast fast_src fast 50
vicp ibcp cp 0
xcp cp cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
vring ring_src 0 1.25
rring ring_src ibring 1
cmid vmid 0 60p
"""


def bias(where):
    """vmid, start with fast high, and the ring current's error after fast falls with its decay."""
    where.mkdir(parents=True, exist_ok=True)
    fall = EN_AT + BIAS_WAIT
    stop = fall + DECAY
    body = bias_circuit() + f"""
ven en_src 0 pwl(0 0 {EN_AT:g} 0 {EN_AT + 100e-12:g} {{vdd}})
vfast fast_src 0 pwl(0 0 {EN_AT:g} 0 {EN_AT + 100e-12:g} {{vdd}} {fall:g} {{vdd}} {fall + 100e-12:g} 0)
* the error after fast falls is near 1e-4 of the current, so the tolerances are tight; a 5 ns
* step leaves a few ppm of it, which bends the decay's tail
.options method=trap reltol=1e-6 abstol=1e-14 vntol=1e-9
.control
set num_threads=1
tran 1n {stop:g} 0 1n
wrdata bias_run.txt i(vring) v(vmid)
alter @ven[pwl] = [ 0 {vdd()} 1 {vdd()} ]
alter @vfast[pwl] = [ 0 0 1 0 ]
op
let iring_final = i(vring)
let vmid_final = v(vmid)
print iring_final vmid_final
quit
.endc
"""
    output = sim.run("bias", body, title="bias start, fast released after the bias wait", where=where)
    found = sim.values(output)
    if "iring_final" not in found or "vmid_final" not in found:
        raise FitError("the bias operating point printed no ring current or vmid")
    wave = sim.table(where / "bias_run.txt", ["iring", "vmid"])
    return bias_figures(wave["time"], wave["iring"], found["iring_final"], found["vmid_final"], fall)


def bias_figures(time, current, final, vmid, fall):
    """Start (to 1 %), the relative error just after FALL and its time constant, from a ring current."""
    if final <= 0:
        raise FitError("no ring current at the operating point")
    error = current / final - 1
    outside = numpy.nonzero((numpy.abs(error) > 0.01) & (time < fall))[0]
    if outside.size == 0 or outside[-1] + 1 >= numpy.searchsorted(time, fall):
        raise FitError("the ring current does not settle within 1 % during the bias wait")
    start = float(time[outside[-1] + 1] - EN_AT)
    tau, initial = decay(time, error, fall)
    return {"vmid_v": float(vmid), "start_s": start, "fast_error": initial, "slow_tau_s": tau}


def decay(time, error, fall, begin=0.2e-6, span=12e-6):
    """Time constant and value at FALL of an exponential fitted to ERROR over BEGIN to BEGIN + SPAN after FALL."""
    inside = (time >= fall + begin) & (time <= fall + begin + span)
    if inside.sum() < 20:
        raise FitError("too few samples after fast falls")
    values = error[inside]
    if numpy.any(values == 0) or not (numpy.all(values > 0) or numpy.all(values < 0)):
        raise FitError("the error after fast falls changes sign; no single decay")
    slope, intercept = numpy.polyfit(time[inside] - fall, numpy.log(numpy.abs(values)), 1)
    if slope >= 0:
        raise FitError("the error after fast falls does not decay")
    fitted = numpy.exp(intercept + slope * (time[inside] - fall))
    if numpy.max(numpy.abs(numpy.abs(values) / fitted - 1)) > 0.1:
        raise FitError("the error after fast falls is not one exponential")
    return float(-1 / slope), float(numpy.sign(values[0]) * numpy.exp(intercept))


# ring control port and filter

def port_capacitance(where, vctrl):
    """The ring's vctrl input capacitance at VCTRL, supply node held at 1.35 V."""
    where.mkdir(parents=True, exist_ok=True)
    phases = " ".join(f"ph{k}" for k in range(8))
    body = f"""
vdd vdd 0 {{vdd}}
xring vctrl 0 0 0 0 ib_ring 0 {phases} vdd 0 ring
vc vctrl 0 dc {vctrl:.6g} ac 1
vs ib_ring 0 1.35
.control
set num_threads=1
ac lin 1 1meg 1meg
let port_f = -imag(i(vc)) / (2 * pi * 1e6)
print port_f
quit
.endc
"""
    found = sim.values(sim.run("port", body, title="ring control port capacitance", where=where))
    if found.get("port_f", 0) <= 0:
        raise FitError("no port capacitance")
    return found["port_f"]


def wire_capacitance(text, nets):
    """Capacitance to vss on each of NETS in the pll_core level (its wire estimates)."""
    _, lines = loop_filter.subcircuit(text, "pll_core")
    total = {net: 0.0 for net in nets}
    for line in lines:
        words = line.lower().split()
        if words and words[0].startswith("c") and len(words) >= 4:
            ends = set(words[1:3])
            for net in nets:
                if ends == {net, "vss"}:
                    total[net] += loop_filter.spice_number(words[3])
    return total


def filter_nets(text):
    """The nets on the loop filter's in and vctrl ports in pll_core."""
    _, lines = loop_filter.subcircuit(text, "pll_core")
    for line in lines:
        words = line.lower().split()
        if words and words[0].startswith("x") and words[-1] == "loop_filter":
            if len(words) != 5:
                raise FitError(f"unexpected loop_filter instance: {line}")
            return words[1], words[2]
    raise FitError("pll_core has no loop_filter instance")


def filter_parts(netlist, header, core):
    """Filter values at the corner from the netlist, the kit's equations and pll_core's wire estimates."""
    kit = loop_filter.kit_parameters(header)
    parts = loop_filter.netlist_parts(netlist, kit)
    pump_net, control_net = filter_nets(core)
    wires = wire_capacitance(core, (pump_net, control_net))
    return {"c1_f": parts["c1"] + wires[pump_net], "c2_f": parts["c2"], "c3_f": parts["c3"] + wires[control_net],
            "r2_ohm": parts["r2"], "r3_ohm": parts["r3"]}, kit


# the fit

# CPU seconds of each block's ngspice runs
CPU = {}


def run_all(tasks, jobs):
    """Call each of TASKS (name: callable) and return name: result; JOBS at a time."""
    def counted(name, task):
        with sim.ledger() as runs:
            result = task()
        CPU[name] = CPU.get(name, 0.0) + sum(runs)
        return result

    if jobs <= 1:
        return {name: counted(name, task) for name, task in tasks.items()}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(counted, name, task) for name, task in tasks.items()}
        return {name: future.result() for name, future in futures.items()}


class Runs:
    """Runs on JOBS workers while a caller waits. Of the runs whose inputs are done, each is started by order of
    priority (lowest first), then of adding."""

    def __init__(self, jobs):
        self.jobs = max(1, int(jobs))
        self.pool = concurrent.futures.ThreadPoolExecutor(max_workers=self.jobs)
        self.waiting = []
        self.running = {}
        self.results = {}
        self.order = itertools.count()

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.close()

    def known(self, name):
        return name in self.results or name in self.running.values() or any(entry[2] == name for entry in self.waiting)

    def add(self, name, task, priority=1, part=None, after=()):
        """Queue TASK under NAME; the CPU of its ngspice runs counts under PART (sim.PARTS). TASK starts once
        the runs named in AFTER are done, and is called with their results in that order."""
        if self.known(name):
            raise ValueError(f"run {name} was added twice")
        after = tuple(after)
        unknown = [other for other in after if not self.known(other)]
        if unknown:
            raise ValueError(f"run {name} waits for no run named {', '.join(unknown)}")
        self.waiting.append((priority, next(self.order), name, after, part, task))

    def start(self):
        """Start the first ready runs by priority and order while a worker is free."""
        while len(self.running) < self.jobs:
            ready = [entry for entry in self.waiting if all(other in self.results for other in entry[3])]
            if not ready:
                return
            entry = min(ready, key=lambda entry: entry[:2])
            self.waiting.remove(entry)
            _, _, name, after, part, task = entry
            inputs = [self.results[other] for other in after]
            self.running[self.pool.submit(sim.counted, part, lambda task=task, inputs=inputs: task(*inputs))] = name

    def wait(self, names):
        """Results of NAMES (name: result), every worker kept busy meanwhile; a failed run raises its error."""
        names = list(names)
        unknown = [name for name in names if not self.known(name)]
        if unknown:
            raise ValueError(f"no run named {', '.join(unknown)}")
        while not all(name in self.results for name in names):
            self.start()
            done, _ = concurrent.futures.wait(self.running, return_when=concurrent.futures.FIRST_COMPLETED)
            for future in done:
                self.results[self.running.pop(future)] = future.result()
        return {name: self.results[name] for name in names}

    def close(self):
        """Drop the runs not started and wait for those running."""
        self.waiting.clear()
        self.pool.shutdown(wait=True)


def fit(where, jobs=1):
    """Fitted parameters of the models at the corner being run, as a dict in the form of the parameter file.

    WHERE is a folder for the block runs; JOBS runs that many at once, each in its own folder."""
    return fit_details(where, jobs)[0]


def block_tasks(where):
    """The block runs other than the ring's, each in its own folder under WHERE."""
    return {
        "pump": lambda: pump_static(where / "pump"),
        "tail": lambda: pump_tail(where / "pump_tail"),
        "detector": lambda: detector(where / "detector"),
        "divider": lambda: divider(where / "divider"),
        "bias": lambda: bias(where / "bias"),
    }


def control_path_runs(runs, name, band, vctrl, where, start, after=control_path.AFTER, part="fit"):
    """Queue in RUNS the control path's stepped and held transients at BAND and VCTRL side by side, each in
    WHERE/KIND and ending AFTER seconds past the step, and under NAME the fit of both once they are done."""
    for kind in control_path.KINDS:
        runs.add(f"{name} {kind}", lambda kind=kind: control_path.transient(None, kind, band, vctrl, where / kind, start, after=after),
                 0, part)
    runs.add(name, lambda stepped, held: control_path.fit_runs(held, stepped), 0, part, [f"{name} {kind}" for kind in control_path.KINDS])


def charge_groups(run_levels, jobs):
    """RUN_LEVELS dealt into up to JOBS groups, one run each."""
    return [run_levels[index::jobs] for index in range(max(1, min(jobs, len(run_levels))))]


def charge_tasks(where, run_levels, fbrise, jobs):
    """The detector and pump's charge curves at RUN_LEVELS, in up to JOBS runs of their own."""
    return {f"charge{index}": (lambda group=group, index=index: pump_charge.measure_levels(where / f"charge_{index}", group, fbrise))
            for index, group in enumerate(charge_groups(run_levels, jobs))}


def charges(found):
    """Every level's measured cycles from the charge tasks' results in FOUND."""
    measured = {}
    for name, result in found.items():
        if name.startswith("charge"):
            measured.update(result)
    if not measured:
        raise FitError("no charge curve was measured")
    return dict(sorted(measured.items()))


def assemble(rows, start, pole, found, parts, measured):
    """The parameter file's contents from the ring rows, start and pole, the other block runs, the filter and
    the detector and pump's measured charge."""
    here = sim.corner()
    pump = found["pump"]
    return {
        "corner": {"name": here["name"], "process": here["process"], "vdd": here["vdd"], "temp": here["temp"]},
        "reference_hz": REFERENCE,
        "ring": {"vctrl_v": list(VCTRL), "frequency_hz": rows, "pole_hz": pole, "start_s": start},
        "bias": dict(found["bias"]),
        "pump": {"vctrl_v": pump["vctrl_v"], "up_a": pump["up_a"], "down_a": pump["down_a"],
                 "tail_fraction": abs(worst(found["tail"].values())), "preset_ohm": pump["preset_ohm"], "leak_a": pump["leak_a"],
                 "charge": pump_charge.parameters(measured, found["detector"]["skew_s"])},
        "pfd": {key: found["detector"][key] for key in ("reset_s", "delay_s", "skew_s", "window_s")},
        "divider": {"latency_s": found["divider"]["latency_s"]},
        "filter": parts,
    }


def side_figures(found, params, measured, where):
    """Figures of the block runs that the parameter file does not carry, and the models' charge against the
    transistors' over the swept offsets."""
    checked = pump_charge.check(params, measured, where / "charge_model")
    return {"pump_vmid_v": found["pump"]["vmid_v"], "window_resolution_s": found["detector"]["window_resolution_s"],
            "fb_rise_s": found["divider"]["fb_rise_s"],
            **{f"tail_{name}_{level:.2f}": value for (name, level), value in found["tail"].items()},
            **{f"zero_charge_s_{level:.4f}": pump_charge.zero(item) for level, item in measured.items()},
            "charge_error_c": checked["error_c"], "charge_error_pct": checked["error_pct"],
            "charge_reference_c": checked["reference_c"]}


def fit_details(where, jobs=1, targets=None, runs=None, measured=None):
    """The fitted parameters and, beside them, the lock point and the cases that the fit chose from.

    Without TARGETS the ring is run in every band at every level. With them (Hz, or (band, over) for
    the target that BAND at vmid runs OVER times) it is run only where a band search towards them or
    towards 800 MHz may go (ring_plan), and the other rows are None. RUNS, a Runs queue shared with
    the caller, then takes the block runs; MEASURED(rows, chosen, point) is called once the rows of the
    bands that a search may keep are measured, CHOSEN giving those bands for each target frequency and
    POINT the node voltages that start the ring's runs."""
    where = pathlib.Path(where)
    where.mkdir(parents=True, exist_ok=True)
    netlist = netlist_text()
    core = (ROOT / "spice" / "pll_core.spice").read_text()
    if targets is not None:
        if runs is None:
            with Runs(jobs) as own:
                return planned_fit(where, netlist, core, targets, own, measured)
        return planned_fit(where, netlist, core, targets, runs, measured)

    first = [VMID]
    others = [level for level in VCTRL if level != VMID]
    found = run_all({"ring": lambda: ring_levels(first, None, where / "ring_vmid"), **block_tasks(where)}, jobs)
    table, start = found["ring"]
    reference = {band: 1 / table[(band, VMID)] for band in BANDS}
    groups = [others[index::max(1, jobs)] for index in range(max(1, min(jobs, len(others))))]
    more = run_all({f"ring{index}": (lambda group=group, index=index: ring_levels(group, reference, where / f"ring_{index}"))
                    for index, group in enumerate(groups)}, jobs)
    for result, _ in more.values():
        table.update(result)
    rows = [[table[(band, level)] for level in VCTRL] for band in BANDS]

    vmid = found["bias"]["vmid_v"]
    band, vctrl = lock_point(VCTRL, rows, vmid)
    # the first ring run starts in band 0, every band switch closed
    point = operating_point((where / "ring_vmid" / "ring.log").read_text())
    path = run_all({"pole": lambda: control_path.measure_path(None, band, vctrl, where / "control_path", nodeset(point)),
                    "port": lambda: port_capacitance(where / "port", vctrl),
                    **charge_tasks(where, pump_charge.levels(vctrl), found["divider"]["fb_rise_s"], jobs)}, jobs)
    parts, _ = filter_parts(netlist, header_text(), core)
    parts["port_f"] = path["port"]
    curves = charges(path)
    params = assemble(rows, start, path["pole"]["pole_hz"], found, parts, curves)
    return params, {"lock_band": band, "lock_vctrl_v": vctrl, "control_krel_per_v": path["pole"]["krel_per_v"],
                    **side_figures(found, params, curves, where)}


def resolve(targets, at):
    """Target frequencies (Hz) of TARGETS, a pair (band, over) taken as AT(band) / over."""
    found = []
    for target in targets:
        if isinstance(target, tuple):
            band, over = target
            if not over > 0:
                raise FitError(f"edge target over {over!r} is not positive")
            found.append(at(band) / over)
        elif target > 0:
            found.append(float(target))
        else:
            raise FitError(f"target {target!r} is not a positive frequency")
    return found


def planned_fit(where, netlist, core, targets, runs, measured=None):
    """fit_details with TARGETS: the ring's probe, the levels around vmid, then the window of the kept bands."""
    tasks = block_tasks(where)
    runs.add("bias", tasks.pop("bias"), 0, "fit")
    runs.add("probe", lambda: ring_levels([VMID], None, where / "ring_probe", list(PROBE_BANDS), slots=SHORT), 0, "fit")
    # the charge runs wait for the counters' feedback edge from the divider run, so it starts first
    runs.add("divider", tasks.pop("divider"), 0, "fit")
    for name, task in tasks.items():
        runs.add(name, task, 1, "fit")

    def charge_run(name, folder, levels, priority):
        runs.add(name, lambda divider: pump_charge.measure_levels(where / folder, levels, divider["fb_rise_s"]), priority, "fit",
                 ["divider"])
        charging.append(name)

    # the charge curves at the fixed levels
    charging = []
    for index, group in enumerate(charge_groups(list(pump_charge.FIXED_LEVELS), 2)):
        charge_run(f"charge{index}", f"charge_{index}", group, 1)
    first = runs.wait(["bias", "probe"])
    vmid = first["bias"]["vmid_v"]
    # The probe's slot of band 15 follows a switch of every band bit, which leaves its frequency
    # up to 1 % off for a few periods, so the probe only sizes and estimates.
    probe, start = first["probe"]
    table = {}
    # the probe starts in band 0, every band switch closed, as the full table's first run
    point = operating_point((where / "ring_probe" / "ring.log").read_text())
    periods = probe_periods(probe)
    targets = list(targets) + [TARGET]

    def measure_slots(plan, stage):
        pending = plan_runs(plan, table)
        names = []
        for level, bands in pending.items():
            name = f"ring {stage} {level:.2f}"
            runs.add(name, lambda level=level, bands=bands: ring_levels(
                [level], periods, where / f"ring_{stage}_{level:.2f}", bands, point, SHORT), 0, "fit")
            names.append(name)
        for found, _ in runs.wait(names).values():
            table.update(found)

    def estimate(band):
        return (1 + ESTIMATE_KREL * (vmid - VMID)) / periods[band]

    # every band that the estimates may visit, and the window of those that they keep outright; any
    # other band gets its window once its frequency at vmid is measured
    visits, _, _ = ring_plan(vmid, estimate, resolve(targets, estimate), TRIAL_SPREAD + ESTIMATE_SPREAD, 0.0)
    _, sure, _ = ring_plan(vmid, estimate, resolve(targets, estimate), 0.0, 0.0)
    measure_slots({band: sorted(set(visit_levels(band, vmid)) | (set(window_levels()) if band in sure else set()))
                   for band in visits}, "planned")
    # a search on measured frequencies may still visit a band that the estimates left out
    low, high = levels_around(vmid, vmid)[0], levels_around(vmid, vmid)[-1]
    for stage in itertools.count(1):
        missing = set()

        def at(band):
            if (band, low) not in table or (band, high) not in table:
                missing.add(band)
                return estimate(band)
            return float(numpy.interp(vmid, [low, high], [table[(band, low)], table[(band, high)]]))

        plan, kept, chosen = ring_plan(vmid, at, resolve(targets, at), TRIAL_SPREAD, FINAL_SPREAD)
        if not missing:
            break
        if stage > len(BANDS):
            raise FitError(f"the band search keeps reaching bands {sorted(missing)} that were not run")
        measure_slots({band: plan[band] for band in missing if band in plan}, f"more{stage}")
    measure_slots(plan, "window")
    rows, note = fill_rows(table, plan, kept)
    if measured is not None:
        measured(rows, chosen, point)

    band, vctrl = lock_point(VCTRL, rows, vmid)
    # the control path's two transients side by side, because together they are the fit's longest run
    control_path_runs(runs, "pole", band, vctrl, where / "control_path", nodeset(point))
    runs.add("port", lambda: port_capacitance(where / "port", vctrl), 0, "fit")
    lock_levels = [level for level in pump_charge.levels(vctrl) if level not in pump_charge.FIXED_LEVELS]
    if lock_levels:
        charge_run("charge_lock", "charge_lock", lock_levels, 0)
    found = runs.wait(["pole", "port", "bias", "divider", *tasks, *charging])
    parts, _ = filter_parts(netlist, header_text(), core)
    parts["port_f"] = found["port"]
    curves = charges({name: found[name] for name in charging})
    params = assemble(rows, start, found["pole"]["pole_hz"], found, parts, curves)
    return params, {"lock_band": band, "lock_vctrl_v": vctrl, "control_krel_per_v": found["pole"]["krel_per_v"],
                    "kept_bands": kept, "chosen": chosen, "ring_note": note, "point": point,
                    **side_figures(found, params, curves, where)}


def fit_band(where, band, vctrl, pole_hz=None, jobs=1, frequency_hz=None, point=None, fb_rise_s=None):
    """Parameters for a loop held in BAND near VCTRL: the ring table of that band alone, every other row None.

    The other block runs are those of the full fit, but the detector's window comes from its coarse
    pass, because a phase step never reads pe. POLE_HZ, the control path's pole measured at BAND and
    VCTRL, is taken as given, or measured here when None. FREQUENCY_HZ, the ring's frequency measured
    at BAND and VCTRL, sizes the ring's slots in place of the guess. The ring's start comes from BAND
    at vmid, the first level of its run. POINT, node voltages of the tuning bench's ring deck in BAND
    (the control path's run), starts each level's operating point. FB_RISE_S, the feedback's 20 to 80 %
    rise in the core, sets the charge runs' feedback edge in place of the divider run's."""
    if not isinstance(band, int) or not 0 <= band < len(BANDS):
        raise FitError(f"band must be 0 to {len(BANDS) - 1}, not {band!r}")
    reference = None
    if frequency_hz is not None:
        if not frequency_hz > 0:
            raise FitError(f"ring frequency {frequency_hz!r} is not positive")
        # the period at vmid, as the guess lengthens it below vmid
        reference = {band: (1 + 1.2 * max(0.0, vctrl - VMID)) / frequency_hz}
    where = pathlib.Path(where)
    where.mkdir(parents=True, exist_ok=True)
    netlist = netlist_text()
    core = (ROOT / "spice" / "pll_core.spice").read_text()
    levels = [VMID] + [level for level in VCTRL if level != VMID]
    tasks = {"ring": lambda: ring_levels(levels, reference, where / "ring_band", [band], point), **block_tasks(where),
             "detector": lambda: detector(where / "detector", fine=False),
             "port": lambda: port_capacitance(where / "port", vctrl)}
    if pole_hz is None:
        tasks["pole"] = lambda: control_path.measure_path(None, band, vctrl, where / "control_path", nodeset(point) if point else "")
    elif not pole_hz > 0:
        raise FitError(f"control path pole {pole_hz!r} is not positive")
    found = run_all(tasks, jobs)
    # the charge curves use the counters' feedback edge, from the divider run unless given
    rise = found["divider"]["fb_rise_s"] if fb_rise_s is None else float(fb_rise_s)
    measured = charges(run_all(charge_tasks(where, pump_charge.levels(vctrl), rise, jobs), jobs))
    table, start = found["ring"]
    row = band_row(table, band)
    rows = [row if code == band else None for code in BANDS]
    parts, _ = filter_parts(netlist, header_text(), core)
    parts["port_f"] = found["port"]
    pole = found["pole"]["pole_hz"] if pole_hz is None else float(pole_hz)
    params = assemble(rows, start, pole, found, parts, measured)
    return params, {"band": band, "vctrl_v": vctrl, **side_figures(found, params, measured, where)}


def band_row(table, band):
    """BAND's frequencies on the grid from a ring table keyed by (band, level); it must rise with vctrl."""
    missing = [level for level in VCTRL if (band, level) not in table]
    if missing:
        raise FitError(f"band {band} was not run at {missing} V")
    row = [float(table[(band, level)]) for level in VCTRL]
    inside = [value for level, value in zip(VCTRL, row) if CONTROL[0] <= level <= CONTROL[1]]
    if not all(value > 0 for value in row) or any(later <= earlier for earlier, later in zip(inside, inside[1:])):
        raise FitError(f"band {band} does not rise with vctrl inside the control window")
    return row


def main():
    parser = argparse.ArgumentParser(description="block runs at the corner and the models' fitted parameters")
    parser.add_argument("--out", help="JSON file to write (default: fit_CORNER.json in the run folder)")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("FIT_JOBS", "1")),
                        help="block runs side by side, each in its own folder with one thread")
    parser.add_argument("--band", type=int, help="fit the ring in this band alone (with --vctrl)")
    parser.add_argument("--vctrl", type=float, help="control voltage of the lone band's pole and port")
    parser.add_argument("--pole", type=float, help="the lone band's control path pole in Hz instead of its run")
    parser.add_argument("--frequency", type=float, help="the lone band's frequency in Hz at --vctrl, for its slots")
    args = parser.parse_args()
    if (args.band is None) != (args.vctrl is None) or (args.band is None and (args.pole, args.frequency) != (None, None)):
        parser.error("--band and --vctrl go together, and --pole and --frequency need them")
    start = sim.cpu_seconds()
    where = sim.folder("fit")
    try:
        if args.band is None:
            result, extra = fit_details(where, args.jobs)
            loop.check_fitted(result)
            head = {"lock_band": extra["lock_band"], "lock_vctrl_v": extra["lock_vctrl_v"],
                    "lock_krel_per_v": extra["control_krel_per_v"]}
        else:
            result, extra = fit_band(where, args.band, args.vctrl, args.pole, args.jobs, args.frequency)
            sv_params.validate(result)
            head = {"band": args.band, "vctrl_v": args.vctrl}
    except (sim.SimulationError, sv_run.SimulationError, measure.MeasureError, control_path.FitError, pump_charge.ChargeError,
            FitError, ValueError, OSError) as error:
        print(f"fit failed: {error}", file=sys.stderr)
        return 1
    out = pathlib.Path(args.out) if args.out else where / f"fit_{result['corner']['name']}.json"
    out.write_text(json.dumps(result, indent=2) + "\n")
    ring, pump = result["ring"], result["pump"]
    figures = {
        "ring_pole_mhz": ring["pole_hz"] / 1e6, "ring_start_ps": ring["start_s"] * 1e12, **head,
        "vmid_v": result["bias"]["vmid_v"], "bias_start_us": result["bias"]["start_s"] * 1e6,
        "fast_error_ppm": result["bias"]["fast_error"] * 1e6, "slow_tau_us": result["bias"]["slow_tau_s"] * 1e6,
        "pump_up_vmid_ua": float(numpy.interp(0.85, pump["vctrl_v"], pump["up_a"])) * 1e6,
        "pump_down_vmid_ua": float(numpy.interp(0.85, pump["vctrl_v"], pump["down_a"])) * 1e6,
        "tail_fraction_pct": pump["tail_fraction"] * 100,
        "tail_signed_pct": worst(value for key, value in extra.items() if key.startswith("tail_")) * 100,
        "preset_kohm": pump["preset_ohm"] / 1e3,
        "leak_na": pump["leak_a"] * 1e9, "pfd_reset_ps": result["pfd"]["reset_s"] * 1e12,
        "pfd_delay_ps": result["pfd"]["delay_s"] * 1e12, "pfd_skew_ps": result["pfd"]["skew_s"] * 1e12,
        "pfd_window_ps": result["pfd"]["window_s"] * 1e12, "fb_rise_ps": extra["fb_rise_s"] * 1e12,
        **{key.replace("zero_charge_s_", "zero_charge_ps_").replace(".", "v"): value * 1e12
           for key, value in extra.items() if key.startswith("zero_charge_s_")},
        "charge_error_fc": extra["charge_error_c"] * 1e15, "charge_error_pct": extra["charge_error_pct"],
        "divider_latency_ps": result["divider"]["latency_s"] * 1e12,
        **{key: value * 1e12 for key, value in result["filter"].items() if key.endswith("_f")},
        "r2_kohm": result["filter"]["r2_ohm"] / 1e3, "r3_kohm": result["filter"]["r3_ohm"] / 1e3,
    }
    print(f"# corner {result['corner']['name']}: schematic; capacitances in pF; {out}")
    for key, value in figures.items():
        print(f"{key.replace('_f', '_pf') if key.endswith('_f') else key} = {value:.6g}")
    for name, seconds in CPU.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_s = {sim.cpu_seconds() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
