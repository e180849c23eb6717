#!/usr/bin/env python3
import csv
import os
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import bias_filter  # noqa: E402
import measure  # noqa: E402
import sim  # noqa: E402

WINDOW = (0.55, 0.85, 1.15)
SLOPE = (0.80, 0.90)
BANDS = list(range(16))
SLOPE_BANDS = [0, 5, 10, 15]
STEP = 15e-12
FIRST = 8e-9
SETTLE = 2e-9
SLOWEST_PERIOD = {0: 4.2e-9, 15: 1.4e-9}
FIXED_CURRENT = float(os.environ.get("RING_IB", "1.0e-3"))

# KLU takes about 40 % less CPU than the default sparse solver on the oscillator's ring decks (same results
# to round-off), and 10 to 20 % less on the tuning sweeps with the same time points and figures at tt and
# ss (doc/notes/ring-bench-time.md); every ring deck takes it from here
SOLVER = "klu"

# the core's own tap dummy, so that every ring deck loads the taps as spice/vco.spice does
TAP_DUMMY = sim.ROOT / "spice" / "tap_dummy.spice"

# the prescaler's dynamic nodes have no DC path, and at ff an operating point without one can fall back to
# ngspice's transient one, which leaves the bias's ring filter tens of millivolts from its settled value;
# 1 Tohm from every node to vss gives each a path and draws under 1 pA from the filter
SHUNT = "rshunt=1e12"


def netlist_text():
    path = os.environ.get("SIGNOFF_NETLIST")
    files = [pathlib.Path(path)] if path else sorted((sim.ROOT / "build" / "cells").glob("*.spice"))
    return "\n".join(item.read_text() for item in files if item.exists()).lower()


def have(cell):
    return f".subckt {cell} " in netlist_text()


def kit_cells():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return f".include {pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\n"


def kit_cells_unless(cell):
    """The kit's cell library for a deck whose leaf cells lack CELL (runs outside signoff), else nothing."""
    return "" if have(cell) else kit_cells()


def loads():
    """The ring's loads as in spice/vco.spice: a phase_buffer per node with its lane load, the wire
    estimates, the prescaler on phase 0's tap (once the cell is built) and a tap dummy on the others,
    or the stand-in inverter; on their own supplies."""
    lines = []
    if have("phase_buffer"):
        if not have("sky130_fd_sc_hd__clkbuf_4"):
            lines.append(kit_cells().strip())
        lines += [f".include {TAP_DUMMY}", "vbuf vbuf 0 {vdd}", "vlane vlane 0 {vdd}"]
        for k in range(8):
            lines += [f"xbuf{k} ph{k} out{k} tap{k} vbuf 0 phase_buffer",
                      f"clane{k} out{k} 0 150f",
                      f"xlane{k} out{k} 0 0 vlane vlane lane{k} sky130_fd_sc_hd__clkbuf_4",
                      f"cwire{k} ph{k} 0 3f",
                      f"cwtap{k} tap{k} 0 5f"]
            if k == 0 and have("prescaler"):
                # dividing by 4, as at N = 16, into the counters' clock input
                lines += ["xpre tap0 0 prescaled vbuf 0 prescaler",
                          "cpre prescaled 0 3f",
                          "xcountp countin prescaled vbuf vbuf sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94",
                          "xcountn countin prescaled 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26"]
                continue
            lines.append(f"xdummy{k} tap{k} vbuf 0 tap_dummy")
    else:
        lines.append("vbuf vbuf 0 {vdd}")
        for k in range(8):
            lines += [f"xlp{k} out{k} ph{k} vbuf vbuf sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18",
                      f"xln{k} out{k} ph{k} 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88"]
    return "\n".join(lines)


def supply_current(enable="vdd", fast="0"):
    """The fixed current into ib_ring: the bias cell when it is built, else a long pfet mirror."""
    if have("bias"):
        return "\n".join([
            f"rbiasen {enable} bias_en 50",
            f"rbiasfast {fast} bias_fast 50",
            "xbias bias_en bias_fast ib_cp ib_source vmid vdd 0 bias",
            "xcpload ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        ])
    return "\n".join([
        f"iref pref 0 dc {FIXED_CURRENT / 50:g}",
        "xmref pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2",
        "xmout ib_source pref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=100",
    ])


def bias_instance():
    """The bias's instance in the ring decks, whose filter start every run checks, or None with the bench mirror."""
    return bias_filter.instance(netlist_text()) if have("bias") else None


def bias_name():
    return "bias cell" if have("bias") else f"bench pfet mirror {FIXED_CURRENT * 1e3:g} mA"


def schedule(bands, periods=None):
    """Start time of each band slot: settling, then two periods (the slow corner's guess unless PERIODS is given)."""
    starts, time = [], FIRST
    for band in bands:
        starts.append(time)
        if periods:
            period = 1.05 * periods[band]
        else:
            period = SLOWEST_PERIOD[15] + (SLOWEST_PERIOD[0] - SLOWEST_PERIOD[15]) * (15 - band) / 15
        time += SETTLE + 2.2 * period
    return starts, time


def band_sources(bands, starts):
    """Band code sources that step to each of BANDS at its start time, with 100 ps edges."""
    lines = []
    for bit in range(4):
        points = [(0.0, (bands[0] >> bit) & 1)]
        for index in range(1, len(bands)):
            edge = starts[index]
            points += [(edge, (bands[index - 1] >> bit) & 1), (edge + 100e-12, (bands[index] >> bit) & 1)]
        wave = " ".join(f"{time:g} {{{level}*vdd}}" for time, level in points)
        lines += [f"vband{bit} band{bit}_src 0 pwl({wave})", f"rband{bit} band{bit}_src band{bit} 50"]
    return "\n".join(lines)


def ring_deck(vctrl=0.85, bands=(0,), starts=(0.0,), enable=None, bias=("vdd", "0")):
    """Ring with its loads, control and band sources; en rises at 0.5 ns unless ENABLE is given."""
    lines = [
        "vdd vdd 0 {vdd}",
        "vring vdd_ring 0 {vdd}",
        "vib ib_source ib_ring 0",
        "xring vctrl band0 band1 band2 band3 ib_ring en " + " ".join(f"ph{k}" for k in range(8)) + " vdd_ring 0 ring",
        f"vvc vc_src 0 dc {vctrl}",
        "rvc vc_src vctrl 1k",
        band_sources(list(bands), list(starts)),
        enable or "ven en_src 0 pulse(0 {vdd} 0.5n 100p 100p 1 2)",
        "ren en_src en 50",
        supply_current(*bias),
        loads(),
    ]
    return "\n".join(lines)


def slot_frequency(wave, begin, end):
    """Mean of the frequencies of the four differential pairs, both edges, inside one slot."""
    inside = (wave["time"] >= begin) & (wave["time"] <= end)
    found = []
    for k in range(4):
        difference = (wave[f"ph{k}"] - wave[f"ph{k + 4}"])[inside]
        for edge in ("rise", "fall"):
            found.append(measure.frequency(wave["time"][inside], difference, 0.0, start=begin + SETTLE, edge=edge, least=1))
    return sum(found) / len(found)


def sweep(levels, bands, name, folder, periods=None, model_lines=None):
    """One transient for each control level, stepping through BANDS.
    Returns {(band, vctrl): MHz} and {(band, vctrl): mW} of the ring and its fixed current."""
    starts, stop = schedule(bands, periods)
    phases = [f"ph{k}" for k in range(8)]
    saved = " ".join(f"v({node})" for node in phases) + " i(vring) i(vib)"
    body = [ring_deck(levels[0], bands, starts), f".options {SOLVER} method=trap {SHUNT}", ".control", "set num_threads=1", f"save {saved}"]
    for index, vctrl in enumerate(levels):
        body += [f"alter vvc dc={vctrl}", f"tran {STEP:g} {stop:g} 0 {STEP:g}", f"wrdata level{index}.txt {saved}", "destroy all"]
    body += ["quit", ".endc"]
    bias_filter.run(name, "\n".join(body), bias_instance(), where=folder, model_lines=model_lines)
    result, power = {}, {}
    vdd = sim.corner()["vdd"]
    for index, vctrl in enumerate(levels):
        wave = sim.table(folder / f"level{index}.txt", phases + ["iring", "ifixed"])
        for slot, band in enumerate(bands):
            end = starts[slot + 1] if slot + 1 < len(bands) else stop
            result[(band, vctrl)] = slot_frequency(wave, starts[slot], end) / 1e6
            inside = (wave["time"] >= starts[slot] + SETTLE) & (wave["time"] <= end)
            power[(band, vctrl)] = 1e3 * vdd * numpy.mean(wave["ifixed"][inside] - wave["iring"][inside])
    return result, power


def figures(freq):
    low = min(freq[(band, v)] for band in BANDS for v in (WINDOW[0], WINDOW[2]))
    high = max(freq[(band, v)] for band in BANDS for v in (WINDOW[0], WINDOW[2]))
    overlap, step = [], []
    for band in BANDS[:-1]:
        top, bottom = freq[(band, WINDOW[2])], freq[(band + 1, WINDOW[0])]
        overlap.append(100 * (top - bottom) / ((top + bottom) / 2))
        step.append(100 * (freq[(band + 1, WINDOW[1])] / freq[(band, WINDOW[1])] - 1))
    krel = {band: (freq[(band, SLOPE[1])] - freq[(band, SLOPE[0])]) / (SLOPE[1] - SLOPE[0]) / freq[(band, WINDOW[1])]
            for band in SLOPE_BANDS}
    return {"low_mhz": low, "high_mhz": high, "overlap_pct": min(overlap), "step_max_pct": max(step),
            "step_min_pct": min(step), "slowest_vmid_mhz": freq[(0, WINDOW[1])],
            "fastest_vmid_mhz": freq[(15, WINDOW[1])], "krel_min_per_v": min(krel.values()),
            "krel_max_per_v": max(krel.values())}, krel


def main():
    folder = sim.folder("ring_tuning")
    try:
        freq, power = sweep([WINDOW[0]], BANDS, "tuning_low", folder)
        periods = {band: 1e-6 / freq[(band, WINDOW[0])] for band in BANDS}
        for levels, bands, name in (([WINDOW[1], WINDOW[2]], BANDS, "tuning_window"), (list(SLOPE), SLOPE_BANDS, "tuning_slope")):
            more_freq, more_power = sweep(levels, bands, name, folder, periods)
            freq.update(more_freq)
            power.update(more_power)
        started = bias_filter.report() if bias_instance() else []
    except (sim.SimulationError, measure.MeasureError, OSError, ValueError) as error:
        print(f"tuning failed: {error}", file=sys.stderr)
        return 1
    with open(folder / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl", "mhz", "ring_mw"])
        for (band, vctrl), mhz in sorted(freq.items()):
            writer.writerow([band, vctrl, f"{mhz:.2f}", f"{power[(band, vctrl)]:.3f}"])
    result, krel = figures(freq)
    nearest = min(BANDS, key=lambda band: abs(freq[(band, WINDOW[1])] - 800))
    result["power_mw"] = power[(nearest, WINDOW[1])]
    here = sim.corner()
    print(f"# corner {here['name']}: {here['process']} {here['vdd']:g} V {here['temp']:g} C, schematic, {bias_name()}")
    for band in BANDS:
        line = f"# band {band:2d}: " + " ".join(f"{freq[(band, v)]:7.1f}" for v in WINDOW) + " MHz at 0.55 0.85 1.15 V"
        print(line + (f", krel {krel[band]:.3f} /V" if band in krel else ""))
    print(f"# power_mw: ring with its fixed current, band {nearest} at {WINDOW[1]} V ({freq[(nearest, WINDOW[1])]:.1f} MHz)")
    for key, number in result.items():
        print(f"{key} = {number:.3f}")
    for line in started:
        print(line)
    print(f"cpu_s = {sim.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
