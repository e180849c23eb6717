#!/usr/bin/env python3
import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import sim  # noqa: E402

PERIOD = 20e-9
START = 5e-9
CYCLES = 8
SETTLED = 2
RAMP_START = 0.4e-9
RAMP_STEP = 0.1e-9
RAMP_CYCLES = 18
OUTPUTS = ("up", "upb", "dn", "dnb", "pe")

# fb delay against ref, fb period, en, expected pe
CASES = {
    "aligned": (0.0, PERIOD, 1, 0),
    "late200": (200e-12, PERIOD, 1, 0),
    "early200": (-200e-12, PERIOD, 1, 0),
    "late500": (500e-12, PERIOD, 1, 0),
    "late2n": (2e-9, PERIOD, 1, 1),
    "early2n": (-2e-9, PERIOD, 1, 1),
    "slow": (0.0, 25e-9, 1, None),
    "disabled": (2e-9, PERIOD, 0, None),
    "ramp": (RAMP_START, PERIOD + RAMP_STEP, 1, None),
}


def deck(case):
    offset, period, enable, _ = CASES[case]
    high = period / 2 - 100e-12
    stop = START + (RAMP_CYCLES if case == "ramp" else CYCLES) * PERIOD
    vectors = [f"v({port})" for port in OUTPUTS] + ["i(vdd)"]
    lines = [
        "vdd vdd 0 {vdd}",
        "vref ref_src 0 pulse(0 {vdd} %g 100p 100p 9.9n %g)" % (START, PERIOD),
        "rref ref_src ref 50",
        f"vfb fb_src 0 pulse(0 {{vdd}} {START + offset:g} 100p 100p {high:g} {period:g})",
        "rfb fb_src fb 50",
        "ven en_src 0 pwl(0 0 1n 0 1.1n {vdd})" if enable else "ven en_src 0 0",
        "ren en_src en 50",
        "xdut ref fb en up upb dn dnb pe vdd 0 pfd",
    ]
    lines += [f"c{port} {port} 0 5f" for port in OUTPUTS[:4]]
    lines += [
        "cpe pe 0 3f",
        "",
        "* tight truncation error lets a 50 ps step limit hold edges to 0.3 ps",
        ".options method=trap trtol=1 reltol=1e-4",
        ".save " + " ".join(vectors),
        f".tran 2p {stop:g} 0 50p",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "run",
        f"wrdata pfd_{case}.txt " + " ".join(vectors),
        ".endc",
    ]
    return "\n".join(lines) + "\n", vectors


def load(path, count):
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[1] != count + 1:
        raise sim.SimulationError(f"{path}: {data.shape[1]} columns for {count} vectors")
    return data


def per_cycle(pairs):
    """Pulse width in each settled reference cycle, 0 where none started."""
    widths = []
    for cycle in range(SETTLED, CYCLES - 1):
        centre = START + cycle * PERIOD
        inside = [fall - rise for rise, fall in pairs if centre - PERIOD / 2 <= rise < centre + PERIOD / 2]
        widths.append(sum(inside))
    return numpy.array(widths)


def complement(time, true, false, level):
    """Worst edge skew between a signal and its complement, and worst crossing offset from LEVEL."""
    skew = 0.0
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        mine = measure.crossings(time, true, level, edge)
        theirs = measure.crossings(time, false, level, other)
        if mine.size != theirs.size or not mine.size:
            raise measure.MeasureError("complement edges do not pair up")
        skew = max(skew, numpy.max(numpy.abs(theirs - mine)))
    difference = true - false
    index = numpy.nonzero(numpy.sign(difference[:-1]) != numpy.sign(difference[1:]))[0]
    fraction = difference[index] / (difference[index] - difference[index + 1])
    voltage = true[index] + fraction * (true[index + 1] - true[index])
    return skew, numpy.max(numpy.abs(voltage - level))


def main():
    here = sim.corner()
    vdd = here["vdd"]
    level = vdd / 2
    where = sim.folder("pfd")
    crossing = [f"{key.lower()}{os.environ[key]}" for key in ("VDD", "TEMP", "RES", "CAP") if os.environ.get(key)]
    if crossing and not os.environ.get("SIGNOFF_DIR"):
        where = where / "_".join(crossing)
        where.mkdir(parents=True, exist_ok=True)

    wave = {}
    for case in CASES:
        body, vectors = deck(case)
        sim.run(f"pfd_{case}", body, title=f"phase-frequency detector, {case} feedback", where=where)
        data = load(where / f"pfd_{case}.txt", len(vectors))
        wave[case] = {name: data[:, index + 1] for index, name in enumerate(vectors)}
        wave[case]["time"] = data[:, 0]

    def signal(port, case):
        return wave[case][f"v({port})"]

    results = {}
    widths = {}
    for case in CASES:
        widths[case] = {side: per_cycle(measure.pulses(wave[case]["time"], signal(side, case), level)) for side in ("up", "dn")}

    # aligned inputs
    up_edges = measure.crossings(wave["aligned"]["time"], signal("up", "aligned"), level, "rise")
    dn_edges = measure.crossings(wave["aligned"]["time"], signal("dn", "aligned"), level, "rise")
    if up_edges.size != dn_edges.size or up_edges.size < CYCLES - 1:
        raise measure.MeasureError("aligned case lost pulses")
    results["up_width_ps"] = numpy.mean(widths["aligned"]["up"]) * 1e12
    results["dn_width_ps"] = numpy.mean(widths["aligned"]["dn"]) * 1e12
    results["reset_pulse_ps"] = (results["up_width_ps"] + results["dn_width_ps"]) / 2
    results["updn_skew_ps"] = numpy.mean(up_edges[SETTLED:] - dn_edges[SETTLED:]) * 1e12

    # reset pulse, the shorter output of every cycle
    both = []
    for case in ("aligned", "late200", "early200", "late500", "late2n", "early2n"):
        shorter = numpy.minimum(widths[case]["up"], widths[case]["dn"])
        if numpy.any(shorter <= 0):
            raise measure.MeasureError(f"{case}: a cycle without both outputs")
        both += list(shorter)
    results["reset_min_ps"] = min(both) * 1e12
    results["reset_max_ps"] = max(both) * 1e12

    # gain against a known offset
    errors = []
    for case, offset in (("late200", 200e-12), ("early200", -200e-12)):
        net = numpy.mean(widths[case]["up"] - widths[case]["dn"])
        results[f"net_{case}_ps"] = net * 1e12
        errors.append((net - offset) / offset)
    results["gain_error_pct"] = numpy.mean(errors) * 100

    # complements for the pump switches
    skews, offsets = [], []
    for case in ("aligned", "late200", "early200", "late2n"):
        for side in ("up", "dn"):
            skew, offset = complement(wave[case]["time"], signal(side, case), signal(side + "b", case), level)
            skews.append(skew)
            offsets.append(offset)
    results["complement_skew_ps"] = max(skews) * 1e12
    results["crossing_offset_mv"] = max(offsets) * 1e3

    # phase window, read just before each next reference edge
    wrong = 0
    for case, (_, _, _, expected) in CASES.items():
        if expected is None:
            continue
        for cycle in range(SETTLED, CYCLES - 1):
            sample = numpy.interp(START + (cycle + 1) * PERIOD - 2.5e-9, wave[case]["time"], signal("pe", case))
            wrong += int((sample > level) != bool(expected))
    results["pe_errors"] = wrong

    # phase error where pe turns on, fb slipping 0.1 ns a cycle
    threshold = None
    for cycle in range(RAMP_CYCLES - 1):
        sample = numpy.interp(START + (cycle + 1) * PERIOD - 2.5e-9, wave["ramp"]["time"], signal("pe", "ramp"))
        if sample > level:
            threshold = RAMP_START + cycle * RAMP_STEP
            break
    if threshold is None:
        raise measure.MeasureError("pe never set on the phase ramp")
    results["pe_threshold_ns"] = threshold * 1e9

    # frequency difference, fb slower
    up_total = sum(fall - rise for rise, fall in measure.pulses(wave["slow"]["time"], signal("up", "slow"), level))
    dn_total = sum(fall - rise for rise, fall in measure.pulses(wave["slow"]["time"], signal("dn", "slow"), level))
    results["slow_up_ns"] = up_total * 1e9
    results["slow_dn_ns"] = dn_total * 1e9

    # disabled
    results["disabled_pulses"] = sum(measure.crossings(wave["disabled"]["time"], signal(side, "disabled"), level, "rise").size
                                     for side in ("up", "dn"))

    # supply power over whole settled cycles
    for case, name in (("aligned", "power_mw"), ("late2n", "power_late2n_mw")):
        time = wave[case]["time"]
        window = (time >= START + SETTLED * PERIOD) & (time < START + (CYCLES - 1) * PERIOD)
        current = -wave[case]["i(vdd)"]
        average = numpy.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])
        results[name] = average * vdd * 1e3

    for name, value in results.items():
        print(f"{name} = {value:.6g}")

    failures = []
    if results["pe_errors"]:
        failures.append("pe")
    if up_total <= dn_total:
        failures.append("slow fb does not give more up")
    if results["disabled_pulses"]:
        failures.append("pulses while disabled")
    if failures:
        print("failed: " + ", ".join(failures), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
