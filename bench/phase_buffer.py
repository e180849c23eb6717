#!/usr/bin/env python3
"""Phase buffer at 800 MHz, driven like a ring node and loaded by a lane and the tap."""
import argparse
import os
import pathlib
import statistics
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import sim  # noqa: E402

PERIOD = 1.25e-9
CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def swing():
    return float(os.environ.get("SWING", "1.3"))


def stage(index):
    return f"""
rsrc{index} src in{index} 2k
xdut{index} in{index} out{index} tap{index} vdd 0 phase_buffer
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


def mismatch(copies, seeds):
    vdd = sim.corner()["vdd"]
    rise, fall = [], []
    for seed in seeds:
        body = ".param MC_MM_SWITCH=1\n" + f".options seed={seed}\n" + sources(vdd)
        body += "".join(stage(index) for index in range(copies))
        lines = []
        for index in range(copies):
            lines.append(f"meas tran rise{index} when v(out{index})={vdd / 2} rise=4")
            lines.append(f"meas tran fall{index} when v(out{index})={vdd / 2} fall=4")
        body += f"""
.options method=trap
.control
set num_threads=1
tran 1p {4.5 * PERIOD:g} 0 5p
{chr(10).join(lines)}
.endc
"""
        found = sim.values(sim.run(f"phase_buffer_mismatch_{seed}", body, where=sim.folder("phbuf2/phase_buffer")))
        rise += [found[f"rise{index}"] for index in range(copies)]
        fall += [found[f"fall{index}"] for index in range(copies)]
    print(f"samples = {len(rise)}")
    print(f"delay_sigma_ps = {statistics.stdev(rise) * 1e12:.4g}")
    print(f"delay_fall_sigma_ps = {statistics.stdev(fall) * 1e12:.4g}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--mismatch", action="store_true", help="delay spread of copies with the kit's mismatch models")
    parser.add_argument("--copies", type=int, default=20)
    parser.add_argument("--seeds", type=int, nargs="+", default=[1, 2, 3])
    args = parser.parse_args()
    try:
        if args.mismatch:
            mismatch(args.copies, args.seeds)
        else:
            typical()
    except (sim.SimulationError, measure.MeasureError, KeyError) as error:
        print(f"phase_buffer: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
