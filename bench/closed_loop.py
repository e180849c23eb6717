#!/usr/bin/env python3
"""Closed loop at N = 16 on transistors, started near lock with the feedback edge 1 ns late.

The band and the preset control voltage come from short oscillator runs made here, at the
same corner, as the band search would make them. An open-loop probe run finds the feedback
edges, the reference is placed 1 ns ahead of one, and the full run then settles the loop.
"""
import argparse
import os
import pathlib
import re
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import lock  # noqa: E402
import measure  # noqa: E402
import sim  # noqa: E402

FREF = 50e6
DIVIDE = 16
TARGET = DIVIDE * FREF
VMID = 0.85
LEAVES = ("bias", "pfd", "cp", "loop_filter", "ring", "phase_buffer", "prescaler", "counters")
LANE_CELL = "sky130_fd_sc_hd__clkbuf_4"
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
RING_START = 1e-9
NEVER = float("inf")
PORT_CAPACITANCE = 20e-15  # ring control port, 19 to 22 fF over the corners (bench/vtoi.py)

# the full transistor run would take longer than 25 minutes a corner (doc/notes/loop-timing.md)
MODE = "split"
DIVIDER_RELEASE = 20e-9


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
    parts += [(sim.ROOT / "spice" / name).read_text() for name in ("vco.spice", "divider.spice", "pll_core.spice")]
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


def vco_frequency(band, vctrl, netlist, where):
    """Frequency of phase 0 at BAND and a held VCTRL, with the real bias and lane loads."""
    body = f"""
.options method=trap
vsup vdd 0 {{vdd}}
vctrl vctrl 0 {vctrl:.6g}
{logic("en", "en", "{vdd}")}
{logic("fast", "fast", "0")}
{logic("ring", "en_ring", 1, RING_START)}
{band_inputs(band)}
xbias en fast ib_cp ib_ring vmid vdd 0 bias
xcpin ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvco vctrl band0 band1 band2 band3 ib_ring en_ring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 tap vdd 0 vco
xtap tap vdd 0 tap_dummy
{lane_loads()}
.tran 10p 50n 0 20p
.meas tran period trig v(ph0) val='vdd/2' td=15n rise=1 targ v(ph0) val='vdd/2' td=15n rise=11
.control
set num_threads=1
run
.endc
"""
    output = sim.run("vco", body, title="oscillator at a held control voltage", where=where, netlist=netlist)
    period = sim.values(output).get("period")
    if not period or period <= 0:
        raise SystemExit(f"loop: no frequency at band {band}, {vctrl} V")
    return 10 / period


def preset(netlist, where):
    """Band by successive approximation at VMID, as the search makes it, then the control voltage for TARGET."""
    band = 0
    for bit in (3, 2, 1, 0):
        trial = band | 1 << bit
        if vco_frequency(trial, VMID, netlist, where) <= TARGET:
            band = trial
    candidates = {band: vco_frequency(band, VMID, netlist, where)}
    if band < 15:
        candidates[band + 1] = vco_frequency(band + 1, VMID, netlist, where)
    band = min(candidates, key=lambda code: abs(candidates[code] - TARGET))
    low, high = VMID - 0.1, VMID + 0.1
    f_low, f_high = vco_frequency(band, low, netlist, where), vco_frequency(band, high, netlist, where)
    vctrl = float(numpy.clip(low + (TARGET - f_low) * (high - low) / (f_high - f_low), 0.55, 1.15))
    preset_hz = f_low + (vctrl - low) * (f_high - f_low) / (high - low)
    return band, vctrl, preset_hz, (f_high - f_low) / (high - low) / candidates[band], [(low, f_low), (high, f_high)]


def filter_capacitors(netlist):
    """Current probes and orientation of every capacitor in the loop filter."""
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


FITTED = """
* oscillator and divider fitted to the transistor runs of this corner, for the settling run
* tap carries the phase lead over the nominal frequency, in ring cycles, not a logic level
.subckt vco vctrl band0 band1 band2 band3 ib_ring en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 tap vdd vss
bdrift vss tap i = (time > 0 ? 1 : 0) * (fit_f0 + fit_slope * (v(vctrl) - fit_v0) - fit_nominal)
cdrift tap vss 1
rdrift tap vss 1e15
cport vctrl vss {fit_port}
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

.subckt divider clk b0 b1 b2 a0 a1 rst fb vdd vss
bfb fb vss v = 0.5 * v(vdd) * (1 + tanh(64 * sin(6.283185307 * ((fit_nominal * (time - fit_latency) + v(clk)) / fit_divide - 0.25))))
.ends divider
"""


def fitted_netlist(netlist, points, latency, port):
    """The leaf netlist with the oscillator and divider replaced by models fitted to POINTS (vctrl, Hz)."""
    (v_low, f_low), (v_high, f_high) = points
    cells = subcircuits(netlist)
    kept = [body for name, body in cells.items() if name not in ("vco", "divider")]
    values = {"fit_nominal": TARGET, "fit_v0": v_low, "fit_f0": f_low, "fit_slope": (f_high - f_low) / (v_high - v_low),
              "fit_latency": latency, "fit_divide": DIVIDE, "fit_port": port}
    params = ".param " + " ".join(f"{key}={value:.9g}" for key, value in values.items())
    models = re.findall(r"(?im)^\.model\b.*$", netlist)
    return "\n".join([params, *models, *kept, FITTED]) + "\n"


def loop_deck(band, vctrl, netlist, stop, reference_delay, enable):
    probes, internal = filter_capacitors(netlist)
    held = " ".join(f"v(xcore.xfilter.{node})={vctrl:.6g}" for node in internal)
    saved = " ".join(["v(ref)", "v(xcore.fb)", "v(ph0)", "v(vctrl)", "i(vsup)"] + [probe for probe, _ in probes])
    body = f"""
.options method=trap
vsup vdd 0 {{vdd}}
vref ref_src 0 pulse(0 {{vdd}} {reference_delay:.6g} 100p 100p 9.9n 20n)
rref ref_src ref 50
{logic("en", "en", "{vdd}")}
{logic("fast", "fast", "0")}
{logic("ring", "en_ring", 1, RING_START)}
{logic("cpen", "cp_en", 1, enable)}
{logic("preset", "preset", "0")}
{logic("divrst", "div_rst", 0, DIVIDER_RELEASE)}
{band_inputs(band)}
{logic("b0", "b0", "0")}
{logic("b1", "b1", "0")}
{logic("b2", "b2", "{vdd}")}
{logic("a0", "a0", "0")}
{logic("a1", "a1", "0")}
xcore ref en fast en_ring cp_en preset div_rst band0 band1 band2 band3 b0 b1 b2 a0 a1
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 pe vctrl vdd 0 pll_core
{lane_loads()}
.ic v(vctrl)={vctrl:.6g} v(xcore.cpout)={vctrl:.6g} {held}
.tran 10p {stop:.6g} 0 25p
.control
set num_threads=1
save {saved}
run
wrdata loop.txt {saved}
.endc
"""
    return body, [name for name in ("ref", "fb", "ph0", "vctrl", "supply")] + [f"c{index}" for index in range(len(probes))], [sign for _, sign in probes]


def simulate(band, vctrl, netlist, where, stop, reference_delay, enable, name):
    body, names, signs = loop_deck(band, vctrl, netlist, stop, reference_delay, enable)
    before = sim.cpu_seconds()
    sim.run(name, body, title="closed loop at N = 16", where=where, netlist=netlist)
    cpu = sim.cpu_seconds() - before
    data = sim.table(where / "loop.txt", names)
    # a failed operating point falls back to a transient one, which drops the .ic preset
    if abs(data["vctrl"][0] - vctrl) > 0.01:
        raise SystemExit(f"loop: {name} started at vctrl {data['vctrl'][0]:.3f} V, not the preset {vctrl:.3f} V")
    data["pump"] = sum(sign * data[f"c{index}"] for index, sign in enumerate(signs))
    return data, cpu


def figures(data, enable, vdd, ring=True):
    level = vdd / 2
    reference = measure.crossings(data["time"], data["ref"], level)
    feedback = measure.crossings(data["time"], data["fb"], level)
    feedback = feedback[feedback > enable]
    nearest, error = lock.offsets(reference, feedback, 1 / FREF)
    settled = float(numpy.mean(error[-20:]))
    charge = lock.charges(data["time"], data["pump"], nearest, 1 / FREF) if nearest[-1] + 0.5 / FREF <= data["time"][-1] else None
    if charge is None:
        nearest, error = nearest[:-1], error[:-1]
        charge = lock.charges(data["time"], data["pump"], nearest, 1 / FREF)
    wrong, judged = lock.sign_errors(error, charge, settled, deadband=10e-12)
    counted = lock.count_errors(feedback, measure.crossings(data["time"], data["ph0"], level), DIVIDE)[0] if ring else -1
    stop = reference[reference <= data["time"][-1]][-1]
    watts = -lock.power(data["time"], data["supply"], vdd, stop - 10 / FREF, stop)
    late = numpy.nonzero(numpy.abs(error) > 100e-12)[0]
    return {
        "lock_error_ps": lock.lock_error(error) * 1e12,
        "count_errors": counted,
        "sign_errors": wrong,
        "power_mw": watts * 1e3,
        "initial_error_ps": error[0] * 1e12,
        "settled_error_ps": settled * 1e12,
        "settle_us": (nearest[late[-1]] + 1 / FREF - nearest[0]) * 1e6 if late.size else 0.0,
        "cycles": error.size,
        "judged_cycles": judged,
        "vctrl_final_v": float(numpy.mean(data["vctrl"][data["time"] > stop - 10 / FREF])),
    }, error, nearest


def place_reference(probe, vdd, late):
    """Enable time and reference delay that put the first judged feedback edge LATE after its reference edge."""
    edges = measure.crossings(probe["time"], probe["fb"], vdd / 2)
    edges = edges[edges > DIVIDER_RELEASE]
    if edges.size < 2:
        raise SystemExit("loop: the divider gave fewer than two feedback edges in the probe run")
    first, period = edges[0], edges[1] - edges[0]
    # the source's edge crosses mid-swing half its 100 ps rise after its delay
    return first, period, first + period / 2, (first + period - late - 50e-12) % (1 / FREF)


def in_lock(data, enable, vdd, settled):
    """Count, sign and power over a short transistor run started in lock."""
    level = vdd / 2
    reference = measure.crossings(data["time"], data["ref"], level)
    feedback = measure.crossings(data["time"], data["fb"], level)
    feedback = feedback[feedback > enable]
    ring = measure.crossings(data["time"], data["ph0"], level)
    nearest, error = lock.offsets(reference, feedback, 1 / FREF)
    whole = nearest + 0.5 / FREF <= data["time"][-1]
    nearest, error = nearest[whole], error[whole]
    charge = lock.charges(data["time"], data["pump"], nearest, 1 / FREF)
    wrong, judged = lock.sign_errors(error, charge, settled, deadband=10e-12)
    counted, _ = lock.count_errors(feedback, ring, DIVIDE)
    start, stop = nearest[0] - 0.5 / FREF, nearest[0] + (error.size - 0.5) / FREF
    watts = -lock.power(data["time"], data["supply"], vdd, start, stop)
    return {"count_errors": counted, "sign_errors": wrong, "power_mw": watts * 1e3, "judged_cycles": judged,
            "check_cycles": error.size, "check_initial_ps": error[0] * 1e12, "check_final_ps": error[-1] * 1e12}


def save_traces(where, data, error, nearest):
    numpy.savetxt(where / "phase_error.csv", numpy.column_stack([nearest, error]), delimiter=",", header="reference_s,offset_s", comments="")
    step = slice(None, None, max(1, data["time"].size // 20000))
    numpy.savetxt(where / "vctrl.csv", numpy.column_stack([data["time"][step], data["vctrl"][step]]), delimiter=",", header="time_s,vctrl_v", comments="")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stop", type=float, default=float(os.environ.get("LOOP_STOP", 2.5e-6)), help="settling run length, s")
    parser.add_argument("--mode", choices=("whole", "split"), default=os.environ.get("LOOP_MODE", MODE),
                        help="whole: one transistor run; split: fitted settling run and ten transistor cycles in lock")
    parser.add_argument("--standin", default=os.environ.get("LOOP_STANDIN", ""), help="blocks replaced by bench/standins.spice")
    parser.add_argument("--band", type=int, help="skip the search: this band")
    parser.add_argument("--vctrl", type=float, help="skip the search: this control voltage")
    args = parser.parse_args()
    standins = tuple(name for name in args.standin.split(",") if name)
    vdd = sim.corner()["vdd"]
    where = sim.folder("loop")
    netlist = leaf_netlist(standins)
    start = sim.cpu_seconds()

    if args.band is None:
        band, vctrl, preset_hz, krel, points = preset(netlist, where)
    else:
        band, vctrl = args.band, args.vctrl
        points = [(vctrl - 0.1, vco_frequency(band, vctrl - 0.1, netlist, where)), (vctrl + 0.1, vco_frequency(band, vctrl + 0.1, netlist, where))]
        preset_hz = numpy.interp(vctrl, *zip(*points))
        krel = (points[1][1] - points[0][1]) / 0.2 / preset_hz
    search_cpu = sim.cpu_seconds() - start

    # open-loop probe: where the feedback edges fall with the pump off
    probe_stop = DIVIDER_RELEASE + 3.5 * DIVIDE / preset_hz + 5e-9
    probe, probe_cpu = simulate(band, vctrl, netlist, where, probe_stop, 0.0, NEVER, "probe")
    first, period, enable, delay = place_reference(probe, vdd, 1e-9)
    latency = first - DIVIDER_RELEASE - DIVIDE / preset_hz

    found = {}
    if args.mode == "whole":
        data, cpu = simulate(band, vctrl, netlist, where, args.stop, delay, enable, "loop")
        found, error, nearest = figures(data, enable, vdd)
        save_traces(where, data, error, nearest)
        check_cpu = 0.0
    else:
        fitted = fitted_netlist(netlist, points, latency, PORT_CAPACITANCE)
        fitted_probe, _ = simulate(band, vctrl, fitted, where, probe_stop, 0.0, NEVER, "settling_probe")
        _, _, settle_enable, settle_delay = place_reference(fitted_probe, vdd, 1e-9)
        data, cpu = simulate(band, vctrl, fitted, where, args.stop, settle_delay, settle_enable, "settling")
        settling, error, nearest = figures(data, settle_enable, vdd, ring=False)
        save_traces(where, data, error, nearest)
        found = {key: settling[key] for key in ("lock_error_ps", "initial_error_ps", "settled_error_ps", "settle_us", "cycles", "vctrl_final_v")}
        found["settling_sign_errors"] = settling["sign_errors"]

        # ten reference cycles on transistors, in lock with the settled offset plus 50 ps
        settled = settling["settled_error_ps"] * 1e-12
        _, _, check_enable, check_delay = place_reference(probe, vdd, settled + 50e-12)
        before = sim.cpu_seconds()
        check, _ = simulate(band, vctrl, netlist, where, check_enable + 10.6 / FREF, check_delay, check_enable, "in_lock")
        check_cpu = sim.cpu_seconds() - before
        found |= in_lock(check, check_enable, vdd, settled)

    print(f"band = {band}")
    print(f"vctrl_preset_v = {vctrl:.4f}")
    print(f"preset_mhz = {preset_hz / 1e6:.3f}")
    print(f"krel_per_v = {krel:.4f}")
    print(f"divider_latency_ns = {latency * 1e9:.4f}")
    for key, value in found.items():
        print(f"{key} = {value:.6g}")
    print(f"sim_us = {args.stop * 1e6:.4g}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"check_cpu_s = {check_cpu:.1f}")
    print(f"probe_cpu_s = {probe_cpu:.1f}")
    print(f"search_cpu_s = {search_cpu:.1f}")
    print(f"standins = {len(standins)}")


if __name__ == "__main__":
    main()
