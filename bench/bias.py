#!/usr/bin/env python3
"""Bias block bench: currents into their loads, vmid, the ring gate filter, start-up and power."""
import os
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import sim  # noqa: E402

EN_AT = 1e-6
FAST_FOR = 2e-6
RAMP = 10e-6


def where(name):
    if os.environ.get("SIGNOFF_DIR"):
        return None
    here = sim.corner()
    tag = f"{here['name']}_{here['vdd']:g}v_{here['temp']:g}c"
    for key in ("RES", "CAP"):
        if os.environ.get(key):
            tag += f"_{key.lower()}{os.environ[key]}"
    path = sim.ROOT / "build" / "run" / "bias" / tag
    path.mkdir(parents=True, exist_ok=True)
    return path


def loads(vdd):
    return f"""
xdut en fast ibcp ibring vmid vdd 0 bias
vsup vdd_src 0 {{vdd}}
rsup vdd_src vdd 0.2
ren en_src en 50
rfast fast_src fast 50
vicp ibcp cp 0
xcp cp cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
vring ring_src 0 1.25
rring ring_src ibring 1
cmid vmid 0 75p
.options method=trap xmu=0.45
"""


def static(vdd):
    """Operating point at the three ring node voltages, the off state and the gate filter's response."""
    top = vdd - 0.35
    body = loads(vdd) + f"""
ven en_src 0 {{vdd}}
vfast fast_src 0 0
iprobe 0 xdut.pr dc 0 ac 1u
imid 0 vmid dc 0 ac 0
.control
set num_threads=1
op
let icp_ref_ua = i(vicp) * 1e6
let iring_ma = i(vring) * 1e3
let supply_ma = i(vsup) * -1e3
let bias_power_mw = (supply_ma - iring_ma) * {vdd:g}
let vmid_v = v(vmid)
let startup_na = abs(@m.xdut.xm14.msky130_fd_pr__pfet_01v8[id]) * 1e9
let lift = 1.2 - v(cp)
set lift = "$&lift"
print icp_ref_ua iring_ma vmid_v bias_power_mw startup_na
alter vring dc=1.0
op
let iring_at_1v0_ma = i(vring) * 1e3
print iring_at_1v0_ma
alter vring dc={top:g}
op
let iring_at_top_ma = i(vring) * 1e3
print iring_at_top_ma
alter vring dc=1.25
ac dec 40 100 100meg
let gain = vdb(xdut.prf) - vdb(xdut.pr)
meas ac filter_pole_hz when gain=-3.0103 fall=1
let filter_pole_khz = filter_pole_hz / 1e3
* the body's temperature coefficient is applied here, since [resistance] reads the value at tnom
let dt = @r.xdut.xr4.rbody[temp] - @xdut.xr4:rbody_model[tnom]
let body = 1 + @xdut.xr4:rbody_model[tc1] * dt + @xdut.xr4:rbody_model[tc2] * dt * dt
let filter_r = (@r.xdut.xr4.rbody[resistance] + @r.xdut.xr5.rbody[resistance]) * body + @r.xdut.xr4.rhead[resistance] + @r.xdut.xr5.rhead[resistance]
let filter_r_kohm = filter_r / 1e3
let filter_c_pf = 1e12 / (2 * pi * filter_pole_hz * filter_r)
print filter_pole_khz filter_r_kohm filter_c_pf
alter @iprobe[acmag] = 0
alter @imid[acmag] = 1
ac lin 1 1k 1k
let vmid_rout_kohm = mag(v(vmid)) / 1e3
print vmid_rout_kohm
alter @imid[acmag] = 0
* pump input lifted to its compliance
alter vicp dc=$lift
op
let icp_lifted_ua = i(vicp) * 1e6
let icp_lifted_v = v(ibcp)
print icp_lifted_ua icp_lifted_v
alter vicp dc=0
alter ven dc=0
op
let off_supply_na = i(vsup) * -1e9
let off_iring_na = i(vring) * 1e9
let off_icp_na = i(vicp) * 1e9
print off_supply_na off_iring_na off_icp_na
.endc
"""
    return sim.values(sim.run("bias_static", body, title="bias operating point and gate filter",
                              where=where("bias_static")))


def transient(name, vdd, stop, fast_for, start="edge"):
    """Ring current, icp and vmid in time after en rises (edge), after a supply ramp with en high (ramp), or
    from the zero-current state held at the operating point and released at EN_AT (stuck)."""
    fast = f"pulse(0 {vdd:g} {EN_AT:g} 100p 100p {fast_for:g} 1)" if fast_for else "0"
    supply = f"vsup vdd_src 0 {{vdd}}"
    enable = f"ven en_src 0 pulse(0 {vdd:g} {EN_AT:g} 100p 100p 1 2)"
    extra = ""
    if start == "ramp":
        supply = f"vsup vdd_src 0 pwl(0 0 {EN_AT:g} 0 {EN_AT + RAMP:g} {vdd:g})"
        enable = f"ven en_src 0 pwl(0 0 {EN_AT:g} 0 {EN_AT + RAMP:g} {vdd:g})"
    elif start == "stuck":
        enable = f"ven en_src 0 {vdd:g}"
        nodes = dict(pb=vdd, da=vdd, pr=vdd, prf=vdd, fb=0, vn=0, tail=0, st=0)
        extra = f"* zero-current state held until en_at\nvhold hold 0 pwl(0 1 {EN_AT:g} 1 {EN_AT + 1e-9:g} 0)\n"
        extra += "\n".join(f"shold{node} xdut.{node} h{node} hold 0 sw_hold\nvh{node} h{node} 0 {value:g}"
                            for node, value in nodes.items())
        extra += "\n.model sw_hold sw vt=0.5 vh=0.1 ron=10 roff=1e12\n"
    body = loads(vdd).replace("vsup vdd_src 0 {vdd}", supply) + f"""
{enable}
vfast fast_src 0 {fast}
{extra}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 5n {stop:g} 0 10n
let iring = i(vring)
let icp = i(vicp)
wrdata {name}.txt iring icp v(vmid) v(vdd)
.endc
"""
    folder = where(name)
    sim.run(name, body, title=f"bias {name.replace('_', ' ')}", where=folder)
    data = numpy.genfromtxt((folder or sim.folder(name)) / f"{name}.txt", names=True)
    return {key: data[column] for key, column in zip(("time", "iring", "icp", "vmid", "vdd"), data.dtype.names)}


def settled(time, value, final, band, start):
    """Time from START until VALUE last leaves FINAL +- BAND."""
    outside = numpy.nonzero(numpy.abs(value - final) > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= time.size:
        raise sim.SimulationError("never settles inside the run")
    return time[last + 1] - start


def main():
    here = sim.corner()
    vdd = here["vdd"]
    found = static(vdd)
    ring = found["iring_ma"] * 1e-3
    mid = found["vmid_v"]

    fast = transient("bias_start", vdd, 16e-6, FAST_FOR)
    slow = transient("bias_slow", vdd, 60e-6, 0)
    ramp = transient("bias_ramp", vdd, 60e-6, 0, start="ramp")
    stuck = transient("bias_stuck", vdd, 16e-6, FAST_FOR, start="stuck")

    found["start_us"] = settled(fast["time"], fast["iring"], ring, 0.01 * ring, EN_AT) * 1e6
    found["settle_slow_us"] = settled(slow["time"], slow["iring"], ring, 0.01 * ring, EN_AT) * 1e6
    found["vmid_settle_us"] = settled(fast["time"], fast["vmid"], mid, 1e-3, EN_AT) * 1e6
    found["start_icp_us"] = settled(fast["time"], fast["icp"], found["icp_ref_ua"] * 1e-6,
                                    0.01e-6 * found["icp_ref_ua"], EN_AT) * 1e6
    found["ramp_iring_ma"] = ramp["iring"][-1] * 1e3
    found["ramp_icp_ua"] = ramp["icp"][-1] * 1e6
    found["stuck_start_us"] = settled(stuck["time"], stuck["iring"], ring, 0.01 * ring, EN_AT) * 1e6
    found["ramp_start_us"] = settled(ramp["time"], ramp["iring"], ring, 0.01 * ring, EN_AT) * 1e6

    names = ["icp_ref_ua", "iring_ma", "iring_at_1v0_ma", "iring_at_top_ma", "vmid_v", "filter_pole_khz",
             "start_us", "settle_slow_us", "bias_power_mw",
             "filter_r_kohm", "filter_c_pf", "vmid_rout_kohm", "vmid_settle_us", "start_icp_us",
             "icp_lifted_ua", "icp_lifted_v", "stuck_start_us", "ramp_iring_ma", "ramp_icp_ua", "ramp_start_us",
             "startup_na", "off_supply_na", "off_iring_na", "off_icp_na"]
    for key in names:
        print(f"{key} = {found[key]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, KeyError, OSError, ValueError) as error:
        print(f"bias bench failed: {error}", file=sys.stderr)
        sys.exit(1)
