#!/usr/bin/env python3
"""Pump currents over the control window, and the charge of one locked cycle.

The corner comes from CORNER (tt, ss, ff) with optional VDD, TEMP, RES and CAP overrides.
Exits non-zero only when a simulation fails; figures off target are printed like any other.
"""
import csv
import os
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import sim  # noqa: E402

WINDOW = (0.55, 1.15)
STEP = 0.01
VMID = 0.85
PERIOD = 20e-9
ON_TIME = 300e-12
EDGE = 50e-12
STEP_SIZE = 0.02

DUT = """
xdut up upb dn dnb en preset vmid ib out vdd 0 cp
vdd vdd 0 {vdd}
iib vdd ib 10u
vmid vmid 0 0.85
"""


def where():
    if os.environ.get("SIGNOFF_DIR"):
        return sim.folder("cp")
    here = sim.corner()
    tag = f"{here['name']}_{here['vdd']:g}v_{here['temp']:g}c"
    if os.environ.get("RES") or os.environ.get("CAP"):
        tag += f"_res{os.environ.get('RES', 'default')}_cap{os.environ.get('CAP', 'default')}"
    path = sim.ROOT / "build" / "run" / "cp" / tag
    path.mkdir(parents=True, exist_ok=True)
    return path


def sweep(folder):
    vdd = sim.corner()["vdd"]
    span = f"{WINDOW[0]} {WINDOW[1] + STEP / 2} {STEP}"
    body = DUT + f"""
ven en 0 {vdd}
vpreset preset 0 0
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 {vdd}
vout out 0 {VMID}

.options method=trap
.control
set num_threads=1

* up alone
dc vout {span}
wrdata up.dat i(vout) v(xdut.up_drain)

* down alone
alter vup dc=0
alter vupb dc={vdd}
alter vdn dc={vdd}
alter vdnb dc=0
dc vout {span}
wrdata down.dat i(vout) v(xdut.down_drain)

* idle supply at the window centre, bias current included
alter vdn dc=0
alter vdnb dc={vdd}
op
let supply = -i(vdd) * {vdd}
print supply
dc vout {span}
wrdata idle.dat i(vout)

* preset, pump idle
alter vpreset dc={vdd}
dc vout {span}
wrdata preset.dat i(vout)

* disabled, inputs at the detector's reset state
alter vpreset dc=0
alter ven dc=0
dc vout {span}
wrdata off.dat i(vout)

* disabled with up and down both on, the worst case for leakage
alter vup dc={vdd}
alter vupb dc=0
alter vdn dc={vdd}
alter vdnb dc=0
dc vout {span}
wrdata forced.dat i(vout)
.endc
"""
    output = sim.run("pump_dc", body, title="pump currents over the window", where=folder)
    result = {}
    for name in ("up", "down", "idle", "preset", "off", "forced"):
        data = sim.table(folder / f"{name}.dat", ["i", "drain"] if name in ("up", "down") else ["i"])
        result["out"] = data["time"]
        result[name] = data["i"]
        result[f"{name}_drain"] = data.get("drain")
    result["down"] = -result["down"]
    result["supply"] = sim.values(output)["supply"]
    return result


def steps():
    """Out's waveform: a small step onto each window end and the centre, each after a long hold."""
    points, marks, time = [(0.0, WINDOW[0] + STEP_SIZE)], [], 0.0
    for target, start in ((WINDOW[0], WINDOW[0] + STEP_SIZE), (WINDOW[1], WINDOW[1] - STEP_SIZE),
                          (VMID, VMID - STEP_SIZE)):
        points += [(time + 10e-9, start), (time + 80e-9, start), (time + 80.05e-9, target), (time + 120e-9, target)]
        marks.append((time + 80e-9, target, target - start))
        time += 120e-9
    return points, marks, time


def locked(folder):
    points, marks, start = steps()
    start += 2 * PERIOD
    wave = f"pulse(0 {{vdd}} {start - PERIOD} {EDGE} {EDGE} {ON_TIME} {PERIOD})"
    inverse = f"pulse({{vdd}} 0 {start - PERIOD} {EDGE} {EDGE} {ON_TIME} {PERIOD})"
    pwl = " ".join(f"{time:.4g} {value:.4g}" for time, value in points)
    body = DUT + f"""
ven en 0 {{vdd}}
vpreset preset 0 0
rup up up_source 50
vup up_source 0 {wave}
rupb upb upb_source 50
vupb upb_source 0 {inverse}
rdn dn dn_source 50
vdn dn_source 0 {wave}
rdnb dnb dnb_source 50
vdnb dnb_source 0 {inverse}
vout out 0 pwl({pwl})

.options method=trap
.control
set num_threads=1
tran 5p {start + PERIOD} 0 10p
wrdata locked.dat i(vout) v(xdut.buffer) v(xdut.replica)
.endc
"""
    sim.run("pump_locked", body, title="pump charge in the locked state", where=folder)
    wave = sim.table(folder / "locked.dat", ["i", "buffer", "replica"])
    time = wave["time"]
    figures = {}

    # charge into out over one reference period around the pulse pair
    cycle = (time >= start - 1e-9) & (time <= start - 1e-9 + PERIOD)
    figures["net_charge_fc"] = numpy.trapezoid(wave["i"][cycle], time[cycle]) * 1e15

    # followers after each step, worst of the three
    for name in ("buffer", "replica"):
        value = wave[name]
        overshoot, settle = [], []
        for when, target, size in marks:
            after = (time >= when) & (time < when + 38e-9)
            settled = value[(time >= when + 36e-9) & (time < when + 38e-9)].mean()
            overshoot.append(100 * (numpy.sign(size) * (value[after] - settled)).max() / abs(size))
            outside = after & (numpy.abs(value - settled) > 0.05 * abs(size))
            settle.append((time[outside].max() - when) * 1e9 if outside.any() else 0.0)
        figures[f"{name}_overshoot_pct"] = max(overshoot)
        figures[f"{name}_settle_ns"] = max(settle)
        figures[f"{name}_offset_mv"] = (value[(time >= start - 2e-9) & (time < start - 1e-9)].mean() - VMID) * 1e3

    # dump node during the pulse pair
    before = wave["buffer"][(time >= start - 2e-9) & (time < start - 1e-9)].mean()
    around = (time >= start - 1e-9) & (time <= start + 4e-9)
    figures["buffer_glitch_mv"] = numpy.abs(wave["buffer"][around] - before).max() * 1e3
    return figures


def main():
    folder = where()
    dc = sweep(folder)
    out, up, down = dc["out"], dc["up"], dc["down"]
    mismatch = 100 * numpy.abs(up - down) / ((up + down) / 2)
    with open(folder / "pump_dc.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["out_v", "iup_ua", "idn_ua", "mismatch_pct", "preset_ua", "off_na", "forced_na"])
        for row in zip(out, up, down, mismatch, dc["preset"], dc["off"], dc["forced"]):
            writer.writerow([f"{row[0]:.3f}", f"{row[1] * 1e6:.3f}", f"{row[2] * 1e6:.3f}", f"{row[3]:.4f}",
                             f"{row[4] * 1e6:.3f}", f"{row[5] * 1e9:.4f}", f"{row[6] * 1e9:.4f}"])

    ends = numpy.abs(out - VMID) > 0.1
    figures = {
        "iup_min_ua": up.min() * 1e6,
        "iup_max_ua": up.max() * 1e6,
        "idn_min_ua": down.min() * 1e6,
        "idn_max_ua": down.max() * 1e6,
        "mismatch_max_pct": mismatch.max(),
        "mismatch_at_vmid_pct": float(numpy.interp(VMID, out, mismatch)),
        "source_vsd_min_v": (sim.corner()["vdd"] - dc["up_drain"]).min(),
        "sink_vds_min_v": dc["down_drain"].min(),
        "supply_uw": dc["supply"] * 1e6,
        "preset_max_kohm": (numpy.abs(out - VMID)[ends] / numpy.abs(dc["preset"][ends])).max() / 1e3,
        "idle_leak_max_na": numpy.abs(dc["idle"]).max() * 1e9,
        "off_leak_max_na": numpy.abs(dc["off"]).max() * 1e9,
        "off_leak_forced_max_na": numpy.abs(dc["forced"]).max() * 1e9,
    }
    figures.update(locked(folder))

    here = sim.corner()
    print(f"corner = {here['name']} {here['vdd']:g} V {here['temp']:g} C,"
          f" res {os.environ.get('RES', 'default')}, cap {os.environ.get('CAP', 'default')}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"csv = {folder / 'pump_dc.csv'}")


if __name__ == "__main__":
    main()
