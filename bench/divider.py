#!/usr/bin/env python3
"""Prescaler and counters from the tap inverter: divided periods for N = 12 to 16, latency, power."""
import argparse
import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bias_filter  # noqa: E402
import measure  # noqa: E402
import oscillator  # noqa: E402
import sim  # noqa: E402
import tuning  # noqa: E402

# the test runs 10 % above the fastest band at the top of the control window
MARGIN = 1.1
TOP = 1.15
POWER_MHZ = 800
SETTINGS = [(4 * b + a, b, a) for b, a in ((3, 0), (3, 1), (3, 2), (3, 3), (4, 0))]

# the fastest band at the top of the window runs above 1 GHz at every corner (1094 MHz at ss), so its
# count needs a run no longer than 16 periods at that
FASTEST_AT_LEAST = 1e9

# divided periods counted after the first feedback edge. Every feedback period starts from the counters'
# load state, so the first shows the division and the next two that it repeats
PERIODS = 3


def run_folder():
    where = sim.folder("divider")
    if not os.environ.get("SIGNOFF_DIR"):
        here = sim.corner()
        tag = f"{here['vdd']:g}v_{here['temp']:g}c_{os.environ.get('RES', 'corner')}_{os.environ.get('CAP', 'corner')}"
        where = where / tag
        where.mkdir(parents=True, exist_ok=True)
    return where


def deck(freq, vdd, runs, rst_fall):
    """Bench clock into the tap inverter, prescaler, counters, feedback load; one transient per setting."""
    period = 1 / freq
    # outside signoff the leaf cells lack the kit's clock root
    body = tuning.kit_cells_unless(sim.CLOCK_ROOT)
    body += f"""
* supplies, the tap and the feedback load on their own
vdut vdd 0 {vdd}
vtap vddt 0 {vdd}
vload vddl 0 {vdd}

* bench clock through the tap inverter
vclock clock_source 0 pulse(0 {vdd} 0.2n 30p 30p {period / 2 - 30e-12:.6g} {period:.6g})
rclock clock_source clock 50
xtapp clk clock vddt vddt sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.22 nrs=0.22
xtapn clk clock 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 nrd=0.45 nrs=0.45

* reset and modulus settings
vreset reset_source 0 pwl(0 {vdd} {rst_fall:.6g} {vdd} {rst_fall + 100e-12:.6g} 0)
rreset reset_source rst 50
vb0 b0_source 0 0
vb1 b1_source 0 0
vb2 b2_source 0 0
va0 a0_source 0 0
va1 a1_source 0 0
rb0 b0_source b0 50
rb1 b1_source b1 50
rb2 b2_source b2 50
ra0 a0_source a0 50
ra1 a1_source a1 50

xprescaler clk mc out vdd 0 prescaler
xcounters out b0 b1 b2 a0 a1 rst mc fb fb_logic vdd 0 counters

* wire estimates and the detector input as the feedback load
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
set wr_singlescale
save v(clk) v(fb) v(rst) i(vdut)
"""
    for name, (b, a), stop in runs:
        bits = {"vb0": b & 1, "vb1": b >> 1 & 1, "vb2": b >> 2 & 1, "va0": a & 1, "va1": a >> 1 & 1}
        body += "".join(f"alter {source} dc={vdd * bit:g}\n" for source, bit in bits.items())
        body += f"tran {period / 50:.4g} {stop:.6g} 0 {period / 50:.4g}\n"
        body += f"wrdata {name}.txt v(clk) v(fb) v(rst) i(vdut)\n"
    body += ".endc\n"
    return body


def prescaler_deck(freq, vdd, stop):
    """Prescaler alone from the tap, modulus control held low then high."""
    period = 1 / freq
    return f"""
vdut vdd 0 {vdd}
vtap vddt 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 0.2n 30p 30p {period / 2 - 30e-12:.6g} {period:.6g})
rclock clock_source clock 50
xtapp clk clock vddt vddt sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.22 nrs=0.22
xtapn clk clock 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 nrd=0.45 nrs=0.45
vmc mc_source 0 0
rmc mc_source mc 50
xprescaler clk mc out vdd 0 prescaler
cclk clk 0 5f
cout out 0 10f
* counters clock input as the load
xloadp outl out vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 nrd=0.17 nrs=0.17
xloadn outl out 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35

.options method=trap
.control
set num_threads=1
set wr_singlescale
save v(clk) v(out) v(xprescaler.q2)
tran {period / 50:.4g} {stop:.6g} 0 {period / 50:.4g}
wrdata divide4.txt v(clk) v(out) v(xprescaler.q2)
alter vmc dc={vdd:g}
tran {period / 50:.4g} {stop:.6g} 0 {period / 50:.4g}
wrdata divide5.txt v(clk) v(out) v(xprescaler.q2)
.endc
"""


def prescaler(freq, vdd, where):
    """Input periods between output edges at each modulus, and the worst dip of the held-high q2."""
    period = 1 / freq
    sim.run("prescaler", prescaler_deck(freq, vdd, 64 * period), title="prescaler alone from the tap", where=where)
    errors, dip = 0, 1.0
    for name, modulus in (("divide4", 4), ("divide5", 5)):
        data = numpy.loadtxt(where / f"{name}.txt", ndmin=2)
        time, clock, out, q2 = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
        edges = measure.crossings(time, clock, vdd / 2)
        outs = measure.crossings(time, out, vdd / 2)
        outs = outs[outs > 8 * period]
        counts = [int(numpy.sum((edges >= start) & (edges < end))) for start, end in zip(outs[:-1], outs[1:])]
        errors += sum(count != modulus for count in counts) + max(0, 8 - len(counts))

        # q2 stays high across one clock edge each cycle, where the output stack pulls it down briefly
        rises = measure.crossings(time, q2, vdd / 2, "rise")
        falls = measure.crossings(time, q2, vdd / 2, "fall")
        for start in rises[rises > 8 * period]:
            later = falls[falls > start]
            if not later.size:
                break
            inside = edges[(edges > start + 0.3 * period) & (edges < later[0] - 0.5 * period)]
            for edge in inside:
                window = (time > edge) & (time < edge + 0.45 * period)
                dip = min(dip, q2[window].min() / vdd)
    return errors, dip


def counts(where, name, n, vdd):
    """Input periods between successive feedback edges after reset, and feedback edges during reset."""
    w = waves(where, name)
    clock = measure.crossings(w["time"], w["clk"], vdd / 2)
    edges = measure.crossings(w["time"], w["fb"], vdd / 2)
    released = measure.crossings(w["time"], w["rst"], vdd / 2, "fall")[0]
    early = int(numpy.sum(edges < released))
    edges = edges[edges > released]
    found = [int(numpy.sum((clock >= start) & (clock < end))) for start, end in zip(edges[:-1], edges[1:])]
    latency = None
    if edges.size:
        latency = edges[0] - released - n * numpy.diff(clock[clock > released]).mean()
    return found, early, latency


def fmax(vdd, start, where):
    """Highest of a rising series of input frequencies at which N = 13 and 16 divide exactly."""
    best = None
    for step in (1.25, 1.5, 1.75, 2.0, 2.25, 2.5, 2.75, 3.0):
        freq = start * step
        period = 1 / freq
        rst_fall = 4e-9 + 0.37 * period
        runs = [(f"fmax{n}", (b, a), rst_fall + (4 * n + 12) * period) for n, b, a in ((13, 3, 1), (16, 4, 0))]
        try:
            sim.run("divider_fmax", deck(freq, vdd, runs, rst_fall), title="divider speed", where=where)
        except sim.SimulationError:
            break
        good = True
        for (name, _, _), n in zip(runs, (13, 16)):
            found, _, _ = counts(where, name, n, vdd)
            good = good and len(found) >= 3 and all(count == n for count in found)
        if not good:
            break
        best = freq
    return best


def waves(where, name):
    data = numpy.loadtxt(where / f"{name}.txt", ndmin=2)
    return {"time": data[:, 0], "clk": data[:, 1], "fb": data[:, 2], "rst": data[:, 3], "ivdd": data[:, 4]}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--freq", type=float, help="input frequency in MHz")
    parser.add_argument("--prescaler", action="store_true", help="prescaler alone, then stop")
    parser.add_argument("--fmax", action="store_true", help="also search the highest input frequency")
    args = parser.parse_args()
    here = sim.corner()
    vdd = here["vdd"]
    where = run_folder()
    chosen = args.freq or os.environ.get("DIVIDER_MHZ")
    if chosen:
        freq = 1e6 * float(chosen)
    else:
        netlist = oscillator.leaf_netlist(needed=("bias", "ring", "phase_buffer"))
        fastest = oscillator.vco_frequency(15, TOP, netlist, where, slowest=FASTEST_AT_LEAST)
        print(f"ring_fastest_mhz = {fastest / 1e6:.2f}")
        if oscillator.bias_of("xvco", netlist):
            print("\n".join(bias_filter.report()))
        freq = MARGIN * fastest
    period = 1 / freq
    print(f"freq_mhz = {freq / 1e6:.2f}")

    if args.prescaler:
        errors, dip = prescaler(freq, vdd, where)
        print(f"prescaler_errors = {errors}")
        print(f"prescaler_dip = {dip:.3f}")
        return

    # divided periods at the test frequency, every setting
    rst_fall = 6e-9 + 0.37 * period
    # the first feedback edge comes N periods and the latency (up to 5 periods and the fixed delay) after the release
    runs = [(f"n{n}", (b, a), rst_fall + (n * (PERIODS + 1) + 12) * period) for n, b, a in SETTINGS]
    sim.run("divider", deck(freq, vdd, runs, rst_fall), title="divider counts from the tap", where=where)
    errors = 0
    early = 0
    latency = None
    for (n, b, a), (name, _, _) in zip(SETTINGS, runs):
        found, before, delay = counts(where, name, n, vdd)
        wrong = sum(count != n for count in found) + max(0, PERIODS - len(found))
        errors += wrong
        early += before
        print(f"errors_n{n} = {wrong}")
        if n == 16:
            latency = delay
    print(f"errors = {errors}")
    print(f"reset_edges = {early}")
    if latency is not None:
        print(f"latency_ns = {latency * 1e9:.3f}")

    # supply power at 800 MHz, N = 16, over whole feedback periods
    period = 1 / (POWER_MHZ * 1e6)
    rst_fall = 6e-9 + 0.37 * period
    runs = [("power", (4, 0), rst_fall + (16 * 4 + 12) * period)]
    sim.run("divider_power", deck(POWER_MHZ * 1e6, vdd, runs, rst_fall), title="divider power at 800 MHz",
            where=where)
    w = waves(where, "power")
    edges = measure.crossings(w["time"], w["fb"], vdd / 2)
    edges = edges[edges > rst_fall]
    if edges.size < 3:
        raise sim.SimulationError("power run: fewer than three feedback edges")
    span = (w["time"] >= edges[0]) & (w["time"] <= edges[-1])
    charge = numpy.trapezoid(w["ivdd"][span], w["time"][span])
    print(f"power_mw = {-charge / (edges[-1] - edges[0]) * vdd * 1e3:.4f}")

    if args.fmax:
        best = fmax(vdd, freq, where)
        if best:
            print(f"fmax_mhz = {best / 1e6:g}")
    print(f"cpu_s = {sim.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasureError, OSError, ValueError) as problem:
        print(problem, file=sys.stderr)
        sys.exit(1)
