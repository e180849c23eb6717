#!/usr/bin/env python3
import os
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import sim  # noqa: E402
import tuning  # noqa: E402

CORNERS = [("tt", "tt", 1.8, 27, "nom"), ("ss", "ss", 1.71, 105, "high"), ("ff", "ff", 1.89, -40, "low"),
           ("ss_cold", "ss", 1.71, -40, "high")]
LEVELS = [0.55, 0.65, 0.75, 0.85, 0.95, 1.05, 1.15]
BAND = 10
SLOT = 18e-9
FIRST = 8e-9
SETTLE = 8e-9
SMOOTH = 1.5e-9
STEP = 15e-12
OUTPUT = "@m.xring.xmvo.msky130_fd_pr__pfet_01v8[id]"


def use_corner(process, vdd, temp, passives):
    for key in [name for name in os.environ if name.startswith("SIGNOFF_")]:
        del os.environ[key]
    os.environ.update(CORNER=process, VDD=str(vdd), TEMP=str(temp), RES=passives, CAP=passives)


def static(folder):
    """Ring supply node held at 1.35 V: forcing error, output current and its bandwidth, input capacitance."""
    phases = " ".join(f"ph{k}" for k in range(8))
    body = f"""vdd vdd 0 {{vdd}}
xring vctrl 0 0 0 0 ib_ring 0 {phases} vdd 0 ring
vc vctrl 0 dc 0.85 ac 1
vs ib_ring 0 1.35
.save v(vctrl) v(xring.x) {OUTPUT} i(vc) i(vs)
.control
set num_threads=1
dc vc 0.55 1.15 0.01
wrdata static.txt v(xring.x) {OUTPUT}
alter vc dc=0.55
ac lin 1 1meg 1meg
let cin_0p55 = -imag(i(vc)) / (2 * pi * 1e6)
print cin_0p55
alter vc dc=0.85
ac lin 1 1meg 1meg
let cin_0p85 = -imag(i(vc)) / (2 * pi * 1e6)
print cin_0p85
alter vc dc=1.15
ac lin 1 1meg 1meg
let cin_1p15 = -imag(i(vc)) / (2 * pi * 1e6)
print cin_1p15
alter vc dc=0.85
ac dec 20 100k 1g
wrdata response.txt i(vs)
quit
.endc
"""
    output = sim.run("vtoi_static", body, where=folder)
    data = numpy.loadtxt(folder / "static.txt", ndmin=2)
    vctrl, forced, current = data[:, 0], data[:, 1], data[:, 3]
    slope, offset = numpy.polyfit(vctrl, current, 1)
    response = numpy.loadtxt(folder / "response.txt", ndmin=2)
    frequency, gain = response[:, 0], numpy.hypot(response[:, 1], response[:, 2])
    phase = numpy.degrees(numpy.unwrap(numpy.arctan2(response[:, 2], response[:, 1])))
    below = numpy.nonzero(gain < gain[0] / numpy.sqrt(2))[0]
    bandwidth = frequency[below[0]] if below.size else frequency[-1]
    return {"x_error_mv_max": 1e3 * numpy.max(numpy.abs(forced - vctrl)),
            "iout_ua_at_0p55": 1e6 * current[0], "iout_ua_at_0p85": 1e6 * numpy.interp(0.85, vctrl, current),
            "iout_ua_at_1p15": 1e6 * current[-1], "gain_ua_per_v": 1e6 * slope,
            "bandwidth_mhz": bandwidth / 1e6,
            "phase_deg_at_1p9mhz": numpy.interp(1.9e6, frequency, phase) - phase[0],
            "nonlinearity_pct": 100 * numpy.max(numpy.abs(current - (slope * vctrl + offset))) / (current[-1] - current[0]),
            **{f"cin_ff_at_{tag}": 1e15 * sim.values(output)[f"cin_{tag}"] for tag in ("0p55", "0p85", "1p15")}}


def running(folder):
    """Ring running in one band while vctrl steps through LEVELS: frequency, K_rel, output current, supply node."""
    stop = FIRST + len(LEVELS) * SLOT
    steps = " ".join(f"{FIRST + index * SLOT:g} {LEVELS[index - 1]} {FIRST + index * SLOT + 1e-10:g} {level}"
                     for index, level in enumerate(LEVELS) if index)
    deck = tuning.ring_deck(LEVELS[0], [BAND], [0.0]).replace(f"vvc vc_src 0 dc {LEVELS[0]}",
                                                               f"vvc vc_src 0 pwl(0 {LEVELS[0]} {steps})")
    body = [deck, f".save v(ph0) v(ph4) v(ib_ring) v(xring.x) {OUTPUT}", ".options method=trap", ".control",
            "set num_threads=1", f"tran {STEP:g} {stop:g} 0 {STEP:g}",
            f"wrdata running.txt v(ph0) v(ph4) v(ib_ring) v(xring.x) {OUTPUT}", "quit", ".endc"]
    sim.run("vtoi_running", "\n".join(body), where=folder)
    wave = sim.table(folder / "running.txt", ["ph0", "ph4", "vs", "x", "iout"])
    time = wave["time"]
    result, freq = {}, []
    for index, level in enumerate(LEVELS):
        begin = FIRST + index * SLOT
        inside = (time >= begin + SETTLE) & (time <= begin + SLOT)
        freq.append(measure.frequency(time[inside], (wave["ph0"] - wave["ph4"])[inside], 0.0) / 1e6)
        tag = f"{level:.2f}".replace(".", "p")
        result[f"mhz_at_{tag}"] = freq[-1]
        result[f"iout_ua_running_at_{tag}"] = 1e6 * numpy.mean(wave["iout"][inside])
        result[f"vsupply_at_{tag}"] = numpy.mean(wave["vs"][inside])
    for index, level in enumerate(LEVELS):
        low, high = max(index - 1, 0), min(index + 1, len(LEVELS) - 1)
        slope = (freq[high] - freq[low]) / (LEVELS[high] - LEVELS[low])
        result[f"krel_at_{level:.2f}".replace(".", "p")] = slope / freq[index]
    step = LEVELS.index(0.85) + 1
    begin = FIRST + step * SLOT
    grid = numpy.arange(begin, begin + SLOT, 5e-12)
    width = int(SMOOTH / 5e-12)
    smooth = numpy.convolve(numpy.interp(grid, time, wave["x"]), numpy.ones(width) / width, mode="valid")
    grid = grid[width - 1:]
    final = numpy.mean(smooth[grid > begin + SLOT - 2e-9])
    outside = numpy.nonzero(numpy.abs(smooth - final) > 0.02 * (LEVELS[step] - LEVELS[step - 1]))[0]
    result["x_settle_ns"] = 1e9 * ((grid[outside[-1]] if outside.size else grid[0]) - begin)
    return result


def main():
    failed = False
    for name, process, vdd, temp, passives in CORNERS:
        use_corner(process, vdd, temp, passives)
        folder = sim.ROOT / "build" / "run" / "ring_vtoi" / name
        folder.mkdir(parents=True, exist_ok=True)
        try:
            result = static(folder)
            result.update(running(folder))
        except (sim.SimulationError, measure.MeasureError, OSError, ValueError) as error:
            print(f"vtoi {name} failed: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"# {name}: {process} {vdd:g} V {temp:g} C res/cap {passives}, schematic, band {BAND}, {tuning.bias_name()}")
        for key, number in result.items():
            print(f"{name}_{key} = {number:.4g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
