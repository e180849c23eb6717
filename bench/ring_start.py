#!/usr/bin/env python3
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import bias_filter  # noqa: E402
import measure  # noqa: E402
import sim  # noqa: E402
import tuning  # noqa: E402

# en held low from each start; the forced state is the operating point itself, so it is held only briefly
ENABLE_AT = {"forced": 0.5e-9, "latched": 5e-9, "latched_inverse": 5e-9}
RUN = 30e-9
STEP = 15e-12
BIAS_WAIT = 1.5e-6
LATCHED = {"latched": (1, 0, 1, 0, 1, 0, 1, 0), "latched_inverse": (0, 1, 0, 1, 0, 1, 0, 1)}

# the ring stands still in its forced state through the bias wait, so only the largest step limits the
# steps there; 1 ns in place of 100 ps moved the start by 1 fs at tt (doc/notes/ring-bench-time.md)
BIAS_STEP = 1e-9

# a run ends once it shows the start and this many whole periods after it, looked at every CHUNK
# time points; RUN after enable stays the longest
STEADY = 8
CHUNK = 100


def settled(time, difference, enabled):
    """Rising edges after ENABLED, and the index of the first after which every period is within 10 % of
    the final one and every cycle swings at least 80 % of the final swing."""
    edges = measure.crossings(time, difference, 0.0, "rise")
    edges = edges[edges > enabled]
    if edges.size < 8:
        raise measure.MeasureError(f"{edges.size} rising edges after enable, no oscillation")
    periods = numpy.diff(edges)
    swings = numpy.array([difference[(time >= a) & (time < b)].max() for a, b in zip(edges[:-1], edges[1:])])
    good = (numpy.abs(periods / numpy.median(periods[-4:]) - 1) < 0.1) & (swings > 0.8 * numpy.median(swings[-4:]))
    first = good.size
    while first > 0 and good[first - 1]:
        first -= 1
    if good.size - first < 4:
        raise measure.MeasureError("oscillation did not settle")
    return edges, first


def start_time(time, difference, enabled):
    """Time from ENABLED to the first rising edge after which the oscillation is steady (settled)."""
    edges, first = settled(time, difference, enabled)
    return edges[first] - enabled


def shown(time, difference, enabled):
    """Whether a record shows the start and STEADY whole periods after it."""
    try:
        edges, first = settled(time, difference, enabled)
    except measure.MeasureError:
        return False
    return edges.size - 1 - first >= STEADY


def enable_time(wave):
    """The first rise of en through half the supply, or None before it."""
    rises = measure.crossings(wave["time"], wave["en"], sim.corner()["vdd"] / 2, "rise")
    return rises[0] if rises.size else None


def run_to_start(name, body, stop, step, saved, names, folder):
    """The record of NAME, a transient of BODY that ends once it shows the start (shown) or at STOP.

    The run pauses every CHUNK time points to be looked at. A pause counts accepted points and sets no
    breakpoint, so the points are those of one run to STOP; ngspice reports the first pause as a run
    without convergence, which it is not."""
    record = f"{name}.txt"
    points = CHUNK
    lines = [f"save {saved}", f"stop after {points}", f"tran {STEP:g} {stop:g} 0 {step:g}", f"wrdata {record} {saved}"]
    # the first batch holds the operating point, whose bias filter start is checked
    session, _ = bias_filter.session(name, lambda more: sim.Session(name, body + ("\n" + more if more else ""), where=folder),
                                     lambda opened: opened.command(*lines), tuning.bias_instance())
    with session:
        while True:
            wave = sim.table(folder / record, names)
            enabled = enable_time(wave)
            if wave["time"][-1] >= stop * (1 - 1e-9):
                break
            if enabled is not None and shown(wave["time"], wave["ph0"] - wave["ph4"], enabled):
                break
            points += CHUNK
            session.command("delete all", f"stop after {points}", "resume", f"wrdata {record} {saved}")
    if enabled is None:
        raise measure.MeasureError(f"{name}: en never rose")
    return wave, enabled


def latched_ic(levels):
    """P0 P1 P2 P3 N0 N1 N2 N3 along the single-ended path, as ph nodes (P_k = ph(5k mod 8), N_k = ph(5k + 4 mod 8))."""
    path = [(5 * k) % 8 for k in range(4)] + [(5 * k + 4) % 8 for k in range(4)]
    high = 1.3
    return ".ic " + " ".join(f"v(ph{node})={high * level:g}" for node, level in zip(path, levels))


def case(name, band, state, folder):
    held = ENABLE_AT[state]
    enable = f"ven en_src 0 pwl(0 0 {held:g} 0 {held + 100e-12:g} {{vdd}})"
    body = [tuning.ring_deck(0.85, [band], [0.0], enable=enable)]
    if state in LATCHED:
        body.append(latched_ic(LATCHED[state]))
    body.append(f".options {tuning.SOLVER} method=trap {tuning.SHUNT}")
    wave, enabled = run_to_start(name, "\n".join(body), held + RUN, STEP, "v(ph0) v(ph4) v(en)", ["ph0", "ph4", "en"], folder)
    return start_time(wave["time"], wave["ph0"] - wave["ph4"], enabled)


def bias_case(band, folder):
    """Bias and ring off, bias en and fast rise, then the ring's en after the bias wait."""
    wait = BIAS_WAIT
    bias_enable = "vbiasen bias_en_src 0 pwl(0 0 10n 0 10.1n {vdd})"
    fast = f"vfast fast_src 0 pwl(0 0 10n 0 10.1n {{vdd}} {wait:g} {{vdd}} {wait + 1e-10:g} 0)"
    enable = f"ven en_src 0 pwl(0 0 {wait:g} 0 {wait + 1e-10:g} {{vdd}})"
    body = [tuning.ring_deck(0.85, [band], [0.0], enable=enable, bias=("bias_en_src", "fast_src")), bias_enable, fast,
            f".options {tuning.SOLVER} method=trap {tuning.SHUNT}"]
    wave, enabled = run_to_start("ring_start_bias", "\n".join(body), wait + RUN, BIAS_STEP, "v(ph0) v(ph4) v(en) v(ib_ring)",
                                 ["ph0", "ph4", "en", "vs"], folder)
    return start_time(wave["time"], wave["ph0"] - wave["ph4"], enabled)


def main():
    folder = sim.folder("ring_start")
    results = {}
    try:
        for band in (0, 15):
            for state in ("forced", "latched", "latched_inverse"):
                results[f"start_ns_band{band}_{state}"] = case(f"ring_start_{band}_{state}", band, state, folder) * 1e9
        if tuning.have("bias"):
            results["start_ns_bias_powerup_band8"] = bias_case(8, folder) * 1e9
        started = bias_filter.report() if tuning.bias_instance() else []
    except (sim.SimulationError, measure.MeasureError, OSError, ValueError, IndexError) as error:
        print(f"ring_start failed: {error}", file=sys.stderr)
        return 1
    here = sim.corner()
    print(f"# corner {here['name']}: {here['process']} {here['vdd']:g} V {here['temp']:g} C, schematic, {tuning.bias_name()}")
    for key, number in results.items():
        print(f"{key} = {number:.3f}")
    print(f"start_ns_worst = {max(results.values()):.3f}")
    for line in started:
        print(line)
    print(f"cpu_s = {sim.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
