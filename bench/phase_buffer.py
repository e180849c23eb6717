#!/usr/bin/env python3
"""Phase buffer at 800 MHz, driven like a ring node and loaded by a lane and the tap."""
import argparse
import math
import os
import pathlib
import re
import statistics
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import sim  # noqa: E402

PERIOD = 1.25e-9
ROOT_CELLS = pathlib.Path(__file__).resolve().parent.parent / "build" / "cells"
CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def swing():
    return float(os.environ.get("SWING", "1.3"))


# threshold mismatch of the kit's models in V um, over sqrt(W L) in um; the nfet's geometry terms scale
# its mismatch, the pfet's do not
MISMATCH = {"sky130_fd_pr__nfet_01v8": 3.356e-3, "sky130_fd_pr__pfet_01v8": 5.856e-3}

# gate offset of the sensitivity runs, either side of nominal
SHIFT = 0.01


def threshold_sigma(model, width, length):
    """The kit's threshold sigma (V) of one device of MODEL, WIDTH x LENGTH um."""
    if model not in MISMATCH:
        raise measure.MeasureError(f"no mismatch figure for {model}")
    if width <= 0 or length <= 0:
        raise measure.MeasureError(f"{model} of {width} x {length} um")
    sigma = MISMATCH[model] / math.sqrt(width * length)
    if model == "sky130_fd_pr__nfet_01v8":
        sigma *= (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
    return sigma


def cell_text(netlist):
    """The phase_buffer subcircuit of NETLIST's text, continuation lines joined."""
    body = re.search(r"(?ms)^\.subckt phase_buffer\b.*?^\.ends", re.sub(r"\n\+", " ", netlist))
    if not body:
        raise measure.MeasureError("no phase_buffer subcircuit")
    return body.group(0)


def cell_devices(netlist):
    """{name: (drain, gate, model, W, L)} of the phase_buffer subcircuit in NETLIST's text."""
    devices = {}
    for line in cell_text(netlist).splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("XM"):
            continue
        sizes = dict(re.findall(r"\b([WL])=(\S+)", line))
        if len(words) < 6 or set(sizes) != {"W", "L"}:
            raise measure.MeasureError(f"unread device line: {line}")
        devices[words[0]] = (words[1], words[2], words[5], float(sizes["W"]), float(sizes["L"]))
    if not devices:
        raise measure.MeasureError("phase_buffer holds no device")
    return devices


def shifted(netlist, device, volts, name):
    """NETLIST's phase_buffer as subcircuit NAME, with VOLTS in series with DEVICE's gate."""
    lines, found = [], 0
    for line in cell_text(netlist).splitlines():
        words = line.split()
        if words and words[0] == device:
            words[2] = f"{words[2]}_shifted"
            lines.append(f"vshift {words[2]} {line.split()[2]} {volts:g}")
            line = " ".join(words)
            found += 1
        lines.append(line)
    if found != 1:
        raise measure.MeasureError(f"{device} found {found} times in phase_buffer")
    lines[0] = re.sub(r"^\.subckt phase_buffer\b", f".subckt {name}", lines[0])
    return "\n".join(lines)


def central_slopes(found, copies):
    """{(device, edge): d(edge time)/d(gate offset)} in s/V, from the measures rise0 and fall0 of the
    nominal copy and riseN and fallN of COPIES[N - 1] = (device, sign of its offset of SHIFT, cell)."""
    slopes = {}
    for index, (name, sign, _) in enumerate(copies, 1):
        for edge in ("rise", "fall"):
            try:
                moved, nominal = found[f"{edge}{index}"], found[f"{edge}0"]
            except KeyError as error:
                raise measure.MeasureError(f"no measure {error} for {name}") from None
            slopes[(name, edge)] = slopes.get((name, edge), 0.0) + sign * (moved - nominal) / (2 * SHIFT)
    for name in {copy[0] for copy in copies}:
        if sorted(copy[1] for copy in copies if copy[0] == name) != [-1, 1]:
            raise measure.MeasureError(f"{name} lacks one side of its offsets")
    return slopes


def combined(terms):
    """Root sum of squares of TERMS."""
    terms = list(terms)
    if not terms:
        raise measure.MeasureError("no terms")
    return math.sqrt(sum(term * term for term in terms))


def stage(index, cell="phase_buffer"):
    return f"""
rsrc{index} src in{index} 2k
xdut{index} in{index} out{index} tap{index} vdd 0 {cell}
cwire{index} out{index} 0 150f
xlane{index} out{index} 0 0 vlane vlane lane{index} sky130_fd_sc_hd__clkbuf_4
ctap{index} tap{index} 0 5f $ prescaler clock input estimate
"""


def sources(vdd):
    high = swing()
    rise = 100e-12
    return f"""
.include {CELLS}
vdd vdd 0 {vdd}
vlane vlane 0 {vdd}
vsrc src 0 pulse(0 {high} 0.2n {rise:g} {rise:g} {PERIOD / 2 - rise:g} {PERIOD:g})
"""


def edges(time, value, level, start):
    rising = measure.crossings(time, value, level, "rise")
    falling = measure.crossings(time, value, level, "fall")
    return rising[rising > start], falling[falling > start]


def paired(first, second):
    """Delay from each edge of FIRST to the next edge of SECOND."""
    delays = []
    for moment in first:
        later = second[second > moment]
        if later.size:
            delays.append(later[0] - moment)
    if not delays:
        raise sim.SimulationError("no edge pairs")
    return delays


def typical():
    vdd = sim.corner()["vdd"]
    high = swing()
    cycles = 10
    start, stop = 4 * PERIOD, (cycles - 0.5) * PERIOD
    body = sources(vdd) + stage(0) + f"""
.options method=trap
.control
set num_threads=1
tran 1p {cycles * PERIOD:g} 0 5p
meas tran supply avg i(vdd) from={start:g} to={start + 4 * PERIOD:g}
meas tran charge integ i(vsrc) from={start + 0.1e-9:g} to={start + 0.7e-9:g}
wrdata phase_buffer.txt v(in0) v(out0) v(tap0)
.endc
"""
    folder = sim.folder("phbuf2/phase_buffer")
    output = sim.run("phase_buffer", body, where=folder)
    found = sim.values(output)
    wave = sim.table(folder / "phase_buffer.txt", ["in", "out", "tap"])
    time = wave["time"]
    window = time < stop

    in_rise, in_fall = edges(time[window], wave["in"][window], high / 2, start)
    out_rise, out_fall = edges(time[window], wave["out"][window], vdd / 2, start)
    tap_rise, _ = edges(time[window], wave["tap"][window], vdd / 2, start)
    low_rise, low_fall = edges(time[window], wave["out"][window], 0.2 * vdd, start)
    top_rise, top_fall = edges(time[window], wave["out"][window], 0.8 * vdd, start)
    if min(len(in_rise), len(out_rise), len(out_fall), len(tap_rise)) < 3:
        raise sim.SimulationError("out or tap does not toggle")

    delay_rise = statistics.mean(paired(in_rise, out_rise))
    delay_fall = statistics.mean(paired(in_fall, out_fall))
    high_time = statistics.mean(paired(out_rise, out_fall))
    edge_rise = statistics.mean(paired(low_rise, top_rise))
    edge_fall = statistics.mean(paired(top_fall, low_fall))
    figures = {
        "delay_ps": delay_rise * 1e12,
        "delay_fall_ps": delay_fall * 1e12,
        "duty_pct": high_time / PERIOD * 100,
        "edge_ps": max(edge_rise, edge_fall) * 1e12,
        "edge_rise_ps": edge_rise * 1e12,
        "edge_fall_ps": edge_fall * 1e12,
        "tap_delay_ps": statistics.mean(paired(in_rise, tap_rise)) * 1e12,
        "power_mw": -found["supply"] * vdd * 1e3,
        "input_ff": -found["charge"] / high * 1e15,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


def edge_run(copies, vdd, step, largest):
    """The transient and the fourth rising and falling mid-swing crossing of out0 to out(COPIES - 1)."""
    lines = []
    for index in range(copies):
        lines.append(f"meas tran rise{index} when v(out{index})={vdd / 2} rise=4")
        lines.append(f"meas tran fall{index} when v(out{index})={vdd / 2} fall=4")
    return f"""
.options method=trap
.control
set num_threads=1
tran {step} {4.5 * PERIOD:g} 0 {largest}
{chr(10).join(lines)}
.endc
"""


def mismatch(copies, seeds):
    vdd = sim.corner()["vdd"]
    rise, fall = [], []
    for seed in seeds:
        body = ".param MC_MM_SWITCH=1\n" + f".options seed={seed}\n" + sources(vdd)
        body += "".join(stage(index) for index in range(copies))
        body += edge_run(copies, vdd, "1p", "5p")
        found = sim.values(sim.run(f"phase_buffer_mismatch_{seed}", body, where=sim.folder("phbuf2/phase_buffer")))
        rise += [found[f"rise{index}"] for index in range(copies)]
        fall += [found[f"fall{index}"] for index in range(copies)]
    print(f"samples = {len(rise)}")
    print(f"delay_sigma_ps = {statistics.stdev(rise) * 1e12:.4g}")
    print(f"delay_fall_sigma_ps = {statistics.stdev(fall) * 1e12:.4g}")


def sensitivity():
    """Delay of out's two edges against each device's threshold, from gate offsets of SHIFT either side,
    times the kit's threshold sigma: each device's share of the delay sigma, and their root sum of squares."""
    vdd = sim.corner()["vdd"]
    netlist = (ROOT_CELLS / "phase_buffer.spice").read_text()
    devices = {name: device for name, device in cell_devices(netlist).items() if device[0] != "tap"}
    copies = []
    for name in devices:
        for sign in (1, -1):
            copies.append((name, sign, f"phase_buffer_{name.lower()}_{'up' if sign > 0 else 'down'}"))
    body = sources(vdd) + stage(0)
    for index, (name, sign, cell) in enumerate(copies, 1):
        body += shifted(netlist, name, sign * SHIFT, cell) + "\n" + stage(index, cell)
    body += edge_run(len(copies) + 1, vdd, "0.2p", "2p")
    found = sim.values(sim.run("phase_buffer_sensitivity", body, where=sim.folder("phbuf2/phase_buffer")))
    slopes = central_slopes(found, copies)
    shares = {"rise": [], "fall": []}
    for name, (_, _, model, width, length) in devices.items():
        sigma = threshold_sigma(model, width, length)
        print(f"vth_sigma_mv_{name.lower()} = {sigma * 1e3:.4g}")
        for edge in ("rise", "fall"):
            # a positive offset on the gate acts as a lower nfet threshold and a higher pfet one
            slope = slopes[(name, edge)]
            share = abs(slope) * sigma
            shares[edge].append(share)
            print(f"delay_{edge}_ps_per_mv_{name.lower()} = {slope * 1e9:.4g}")
            print(f"delay_{edge}_sigma_ps_{name.lower()} = {share * 1e12:.4g}")
    print(f"estimate_sigma_rise_ps = {combined(shares['rise']) * 1e12:.4g}")
    print(f"estimate_sigma_fall_ps = {combined(shares['fall']) * 1e12:.4g}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--mismatch", action="store_true", help="delay spread of copies with the kit's mismatch models")
    parser.add_argument("--sensitivity", action="store_true",
                        help="each device's share of the delay sigma, from gate offsets and the kit's threshold sigma")
    parser.add_argument("--copies", type=int, default=20)
    parser.add_argument("--seeds", type=int, nargs="+", default=[1, 2, 3])
    args = parser.parse_args()
    try:
        if args.mismatch:
            mismatch(args.copies, args.seeds)
        elif args.sensitivity:
            sensitivity()
        else:
            typical()
    except (sim.SimulationError, measure.MeasureError, KeyError) as error:
        print(f"phase_buffer: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
