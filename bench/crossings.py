#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of supply, temperature and passives that the
specification's ranges allow, outside CI. Results go to build/crossings/."""
import argparse
import csv
import os
import pathlib
import subprocess
import sys
import threading
import time
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import sim  # noqa: E402

OUT = sim.ROOT / "build" / "crossings"

# process, vdd, temp, res and cap
CROSSINGS = {
    "ss_cold": ("ss", 1.71, -40, "high"),
    "ff_hot": ("ff", 1.71, 105, "low"),
    "ss_passives_low": ("ss", 1.71, 105, "low"),
    "ff_passives_high": ("ff", 1.89, -40, "high"),
}

# the corner of the limits file whose passives a crossing keeps, so that signoff can run it
SIGNOFF_CORNER = {"ss_cold": "ss", "ff_hot": "ff"}

# name: python command bench, or signoff bench with its deck when it has one
BENCHES = {
    "bias": {"script": "bench/bias.py"},
    "pfd": {"script": "bench/pfd.py"},
    "pump_dc": {"script": "bench/pump_dc.py"},
    "cp_settle": {"signoff": "cp_settle", "deck": "bench/cp_settle.sp"},
    "preset": {"signoff": "preset", "deck": "bench/preset.sp"},
    "vtoi": {"inner": "vtoi"},
    "tuning": {"signoff": "tuning", "script": "bench/tuning.py"},
    "divider": {"signoff": "divider", "script": "bench/divider.py"},
    "ring_start": {"script": "bench/ring_start.py"},
    "phase_buffer": {"script": "bench/phase_buffer.py"},
    "tuning_held": {"inner": "held=tuning"},
    "ring_start_held": {"inner": "held=ring_start"},
    "pump": {"signoff": "pump", "script": "bench/pump.py"},
    "phases": {"signoff": "phases", "script": "bench/phases.py"},
}
DEFAULT = ["tuning", "divider", "ring_start", "vtoi", "pump_dc", "pfd", "bias", "cp_settle", "phase_buffer", "preset",
           "tuning_held", "ring_start_held", "pump", "phases"]

# block targets from the notes and the design review: figure, least, greatest, source
TARGETS = {
    "bias": [("start_us", None, 2.0, "bias wait"), ("stuck_start_us", None, 2.0, "bias wait"),
             ("filter_pole_khz", None, 50, "design review R7")],
    "pfd": [("pe_errors", None, 0, "block"), ("disabled_pulses", None, 0, "block"),
            ("reset_min_ps", 150, None, "detector overlap"), ("reset_max_ps", None, 400, "detector overlap")],
    "pump_dc": [("mismatch_max_pct", None, 5, "pump mismatch")],
    "cp_settle": [("enable_settle_ns", None, 2000, "bias wait")],
    "preset": [("vctrl_error_mv", -10, 10, "design review R15")],
    "vtoi": [("krel_at_0p85", 0.496, 0.744, "gain budget")],
    "tuning": [("step_max_pct", None, 12, "band plan")],
    "tuning_held": [("step_max_pct", None, 12, "band plan")],
    "divider": [("reset_edges", None, 0, "block")],
    "ring_start": [("start_ns_worst", None, 20, "design review R13")],
    "ring_start_held": [("start_ns_worst", None, 20, "design review R13")],
    "phase_buffer": [("edge_rise_ps", 50, 80, "block"), ("edge_fall_ps", 50, 80, "block")],
}

# the specification's rows, judged by signoff where it runs the crossing
ROWS = {
    "tuning": [("low_mhz", "range_low"), ("high_mhz", "range_high"), ("overlap_pct", "band_overlap")],
    "tuning_held": [("low_mhz", "range_low"), ("high_mhz", "range_high"), ("overlap_pct", "band_overlap")],
    "divider": [("errors", "divider_speed")],
    "pump": [("spur_dbc", "reference_spur"), ("phase_error_ps", "static_phase_error")],
    "phases": [("spacing_error_ps", "phase_spacing")],
}

# printed once for each N and held to a maximum, so the largest is kept
REPEATED = {"spur_dbc"}


def environment(crossing, folder):
    process, vdd, temp, passives = CROSSINGS[crossing]
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(CORNER=process, VDD=f"{vdd:g}", TEMP=f"{temp:g}", RES=passives, CAP=passives,
               SIGNOFF_DIR=str(folder), PYTHONDONTWRITEBYTECODE="1")
    return env


def command(crossing, bench):
    """The run of BENCH at CROSSING: signoff where it can set the crossing, else the bench with the kit's
    model lines for the crossing (bench/header.py), as signoff would give them. Schematics throughout, since
    the benches outside signoff cannot reach the drawn cells' extracted netlists."""
    spec = BENCHES[bench]
    process, vdd, temp, _ = CROSSINGS[crossing]
    folder = OUT / crossing / bench
    if "signoff" in spec and crossing in SIGNOFF_CORNER:
        return ["signoff", "sim", "signoff/pll.toml", spec["signoff"], "--corner", SIGNOFF_CORNER[crossing],
                "--at", f"vdd={vdd:g}", "--at", f"temp={temp:g}", "--samples", "0", "--schematic", "--out", str(folder),
                "-j", "1"], None, folder
    if "deck" in spec:
        return [sys.executable, "bench/crossings.py", "--deck", spec["deck"]], environment(crossing, folder), folder
    if "inner" in spec:
        return [sys.executable, "bench/crossings.py", "--" + spec["inner"]], environment(crossing, folder), folder
    return [sys.executable, spec["script"]], environment(crossing, folder), folder


def run_one(crossing, bench):
    argv, env, folder = command(crossing, bench)
    if folder.exists() and argv[0] != "signoff":
        for item in folder.iterdir():
            if item.is_file():
                item.unlink()
    folder.mkdir(parents=True, exist_ok=True)
    log = OUT / crossing / f"{bench}.log"
    start = time.time()
    with open(log, "w") as handle:
        handle.write("$ " + " ".join(argv) + "\n")
        handle.flush()
        process = subprocess.Popen(argv, cwd=sim.ROOT, env=env, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    with open(log, "a") as handle:
        handle.write(f"\nexit = {code}\nwall_s = {time.time() - start:.1f}\nrun_cpu_s = {cpu:.1f}\n")
    return code, cpu


def figures(crossing, bench):
    """Figures of one run: its own output, and for a signoff run every run.log it left."""
    log = OUT / crossing / f"{bench}.log"
    if not log.exists():
        raise FileNotFoundError(f"{log}: not run")
    text = log.read_text()
    head = text.splitlines()[0]
    if head.startswith("$ signoff"):
        spec = OUT / crossing / bench / "spec"
        logs = sorted(spec.glob("*/*/run.log")) + sorted(spec.glob("*/*/command.log"))
        if not logs:
            raise FileNotFoundError(f"{crossing} {bench}: signoff left no run.log")
        text += "\n".join(path.read_text() for path in logs)
    found = sim.values(text)

    # figures printed more than once
    repeats = {}
    for line in text.splitlines():
        single = sim.values(line)
        for key, value in single.items():
            repeats.setdefault(key, []).append(value)
    found.update({key: max(values) for key, values in repeats.items() if len(values) > 1 and key in REPEATED})
    return found, head[2:], int(found.get("exit", 1)), found.get("run_cpu_s", 0.0)


def verdicts(crossing, bench):
    """Status of each row in the table that signoff left, for a run that signoff made."""
    table = OUT / crossing / bench / "spec" / "table.md"
    found = {}
    if table.exists():
        limits = tomllib.loads((sim.ROOT / "signoff" / "pll.limits.toml").read_text())
        names = {row["about"]: row["name"] for row in limits["spec"]}
        for line in table.read_text().splitlines()[2:]:
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if len(cells) >= 8 and cells[0] in names:
                found[names[cells[0]]] = cells[-1]
    return found


def judge(found, bench, signoff):
    """Block targets against their bounds; the specification's rows as signoff judged them."""
    rows = []
    for name, least, greatest, source in TARGETS.get(bench, []):
        value = found.get(name)
        if value is None:
            status = "missing"
        elif (least is None or value >= least) and (greatest is None or value <= greatest):
            status = "met"
        else:
            status = "not met"
        rows.append((name, value, least, greatest, source, status))
    for name, row in ROWS.get(bench, []):
        value = found.get(name)
        status = "missing" if value is None else signoff.get(row, "no signoff verdict")
        rows.append((name, value, None, None, f"spec:{row}", status))
    return rows


def report(crossings, benches):
    failed = 0
    total_cpu = 0.0
    with open(OUT / "results.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["crossing", "bench", "figure", "value", "least", "greatest", "source", "status"])
        for crossing in crossings:
            for bench in benches:
                try:
                    found, argv, code, cpu = figures(crossing, bench)
                except FileNotFoundError as error:
                    writer.writerow([crossing, bench, "", "", "", "", "", f"not run: {error}"])
                    print(f"{crossing}.{bench}: not run")
                    failed += 1
                    continue
                total_cpu += cpu
                if code != 0:
                    writer.writerow([crossing, bench, "exit", code, "", "", "", "run failed"])
                    print(f"{crossing}.{bench}: run failed, exit {code}")
                    failed += 1
                for name, value, least, greatest, source, status in judge(found, bench, verdicts(crossing, bench)):
                    writer.writerow([crossing, bench, name, "" if value is None else f"{value:.6g}",
                                     "" if least is None else least, "" if greatest is None else greatest, source, status])
                    shown = "missing" if value is None else f"{value:.6g}"
                    print(f"{crossing}.{bench}.{name} = {shown}  {status}")
                    failed += not (status.startswith("met") or status == "no signoff verdict")
    print(f"checks_failed = {failed}")
    print(f"cpu_s = {total_cpu:.1f}")
    return failed


def tree():
    """The tree that the runs saw: commit, changed files and the netlisted cells."""
    lines = [subprocess.run(["git", "rev-parse", "HEAD"], cwd=sim.ROOT, capture_output=True, text=True).stdout.strip()]
    lines += subprocess.run(["git", "status", "--short"], cwd=sim.ROOT, capture_output=True, text=True).stdout.splitlines()
    lines += subprocess.run(["md5sum"] + sorted(str(path) for path in (sim.ROOT / "build" / "cells").glob("*.spice")),
                            capture_output=True, text=True).stdout.splitlines()
    return "\n".join(lines) + "\n"


def run_all(crossings, benches, jobs):
    with open(OUT / "tree.txt", "a") as handle:
        handle.write(f"# {time.strftime('%Y-%m-%d %H:%M:%S')} {' '.join(crossings)}: {' '.join(benches)}\n" + tree())
    queue = [(crossing, bench) for bench in benches for crossing in crossings]
    lock = threading.Lock()

    def worker():
        while True:
            with lock:
                if not queue:
                    return
                crossing, bench = queue.pop(0)
            code, cpu = run_one(crossing, bench)
            with lock:
                print(f"# {crossing} {bench}: exit {code}, {cpu:.0f} s CPU", flush=True)

    threads = [threading.Thread(target=worker) for _ in range(jobs)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()


def run_deck(path):
    """A signoff deck at the crossing of the environment, with the kit's model lines for it."""
    lines = (sim.ROOT / path).read_text().strip().splitlines()
    if lines[-1].strip().lower() != ".end":
        raise sim.SimulationError(f"{path}: last line is not .end")
    name = pathlib.Path(path).stem
    output = sim.run(name, "\n".join(lines[1:-1]), title=lines[0], where=sim.folder(name))
    print(output)
    print(f"cpu_s = {sim.cpu_seconds():.1f}")


def run_vtoi():
    """bench/vtoi.py's two runs at the crossing of the environment, in place of its own corner list."""
    import vtoi
    folder = sim.folder("vtoi")
    result = vtoi.static(folder)
    result.update(vtoi.running(folder))
    for key, number in result.items():
        print(f"{key} = {number:.4g}")
    print(f"cpu_s = {sim.cpu_seconds():.1f}")


def run_held(name):
    """The tuning or start-up bench with the bias's fast input high for the operating point and the first 2 ns.
    With fast low from the start, an operating point that ngspice finds only by its transient fallback leaves
    the ring mirror's filtered gate unsettled (a 6 us time constant), and the fixed current is wrong for the run."""
    import importlib
    import tuning
    plain = tuning.supply_current

    def supply_current(enable="vdd", fast="0"):
        if fast != "0":
            return plain(enable, fast)
        return plain(enable, "fast_hold") + "\nvfasthold fast_hold 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)"

    tuning.supply_current = supply_current
    return importlib.import_module(name).main()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--crossing", nargs="+", choices=sorted(CROSSINGS), default=list(CROSSINGS))
    parser.add_argument("--bench", nargs="+", choices=sorted(BENCHES), default=DEFAULT)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--report", action="store_true", help="judge the logs already in build/crossings")
    parser.add_argument("--deck", help=argparse.SUPPRESS)
    parser.add_argument("--vtoi", action="store_true", help=argparse.SUPPRESS)
    parser.add_argument("--held", choices=["tuning", "ring_start"], help=argparse.SUPPRESS)
    args = parser.parse_args()
    try:
        if args.deck:
            run_deck(args.deck)
            return 0
        if args.vtoi:
            run_vtoi()
            return 0
        if args.held:
            return run_held(args.held)
    except (sim.SimulationError, measure.MeasureError, OSError, ValueError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    OUT.mkdir(parents=True, exist_ok=True)
    if not args.report:
        run_all(args.crossing, args.bench, args.jobs)
    return 1 if report(args.crossing, args.bench) else 0


if __name__ == "__main__":
    sys.exit(main())
