#!/usr/bin/env python3
"""The band chosen by the power-up search at one temperature and supply, held at the other three."""
import argparse
import concurrent.futures
import json
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import oscillator  # noqa: E402
import sim  # noqa: E402

FREF = 50e6
VMID = 0.85
WINDOW = (0.55, 1.15)
REACH = (0.45, 1.25)
KREL_GUESS = 0.6
DIVIDES = (12, 16)
PASSIVES = {"tt": "nom", "ss": "high", "ff": "low"}
EXTREMES = ((-40, 1.71), (-40, 1.89), (105, 1.71), (105, 1.89))
OUTPUT = sim.ROOT / "build" / "run" / "drift"


def label(extreme):
    temp, vdd = extreme
    return f"{temp:+d}C/{vdd:.2f}V"


def folder(corner, extreme, band, vctrl):
    temp, vdd = extreme
    return OUTPUT / corner / f"t{temp:+d}_v{vdd:.2f}" / f"b{band:02d}_{vctrl:.4f}"


def frequency(point):
    """One oscillator run at POINT = (corner, extreme, band, vctrl), in its own process and folder."""
    corner, extreme, band, vctrl = point
    temp, vdd = extreme
    os.environ.update(CORNER=corner, TEMP=str(temp), VDD=str(vdd), RES=PASSIVES[corner], CAP=PASSIVES[corner],
                      OMP_NUM_THREADS="1")
    where = folder(corner, extreme, band, vctrl)
    where.mkdir(parents=True, exist_ok=True)
    # vco_frequency ends a run without a frequency by SystemExit, which must not stop the pool
    try:
        netlist = oscillator.leaf_netlist(needed=("bias", "ring", "phase_buffer"))
        return oscillator.vco_frequency(band, vctrl, netlist, where), None
    except BaseException as error:
        return None, f"{where}: {type(error).__name__}: {error}"


# band search at vmid, as the sequencer makes it
def search(target):
    band = 0
    for bit in (3, 2, 1, 0):
        trial = band | 1 << bit
        found = yield trial, VMID
        if found is None:
            return None
        if found <= target:
            band = trial
    candidates = {band: (yield band, VMID)}
    if band < 15:
        candidates[band + 1] = yield band + 1, VMID
    if None in candidates.values():
        return None
    chosen = min(candidates, key=lambda code: abs(candidates[code] - target))
    return chosen, candidates[chosen]


# control voltage for the target with the band held: a guess from K_rel, then secant steps
def hold(band, target, steps):
    found = yield band, VMID
    if found is None:
        return None
    points = [(VMID, found)]
    slope = KREL_GUESS * found
    guess = VMID + (target - found) / (KREL_GUESS * found)
    for _ in range(steps):
        vctrl = min(max(guess, REACH[0]), REACH[1])
        if any(abs(vctrl - known) < 1e-4 for known, _ in points):
            break
        found = yield band, round(vctrl, 4)
        if found is None:
            return None
        points.append((round(vctrl, 4), found))
        (v_one, f_one), (v_two, f_two) = points[-2:]
        slope = (f_two - f_one) / (v_two - v_one)
        guess = v_two + (target - f_two) / slope
    last_v, last_f = points[-1]
    margin_v = min(guess - WINDOW[0], WINDOW[1] - guess)
    return {"vctrl": guess, "inside": WINDOW[0] <= guess <= WINDOW[1], "margin_v": margin_v,
            "margin_pct": 100 * slope * margin_v / target, "krel": slope / target, "last_v": last_v,
            "last_error_pct": 100 * (last_f - target) / target, "runs": len(points),
            "beyond_reach": not REACH[0] <= guess <= REACH[1]}


class Scheduler:
    """Runs the search and hold tasks, each a generator asking for frequencies, over one process pool."""

    def __init__(self, jobs):
        self.pool = concurrent.futures.ProcessPoolExecutor(jobs)
        self.cache = {}
        self.running = {}
        self.waiting = {}
        self.failures = []
        self.finished = []
        self.runs = 0

    def start(self, task, context):
        self.resume(task, context, None, first=True)

    def resume(self, task, context, value, first=False):
        while True:
            try:
                request = task.send(None if first else value)
            except StopIteration as stop:
                self.finished.append((context, stop.value))
                return
            first = False
            point = (context["corner"], context["extreme"], *request)
            if point in self.cache:
                value = self.cache[point]
                continue
            self.waiting.setdefault(point, []).append((task, context))
            if point not in self.running.values():
                self.running[self.pool.submit(frequency, point)] = point
            return

    def drain(self, on_finish):
        while self.running:
            done, _ = concurrent.futures.wait(self.running, return_when=concurrent.futures.FIRST_COMPLETED)
            for future in done:
                point = self.running.pop(future)
                value, error = future.result()
                self.runs += 1
                if error:
                    self.failures.append(error)
                    print(f"drift: {error}", file=sys.stderr)
                self.cache[point] = value
                corner, extreme, band, vctrl = point
                shown = f"{value / 1e6:.1f} MHz" if value else "failed"
                print(f"drift: run {self.runs}: {corner} {label(extreme)} band {band} {vctrl:.4f} V {shown}",
                      file=sys.stderr, flush=True)
                for task, context in self.waiting.pop(point):
                    self.resume(task, context, value)
            while self.finished:
                on_finish(*self.finished.pop(0))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", nargs="+", default=list(PASSIVES), choices=list(PASSIVES))
    parser.add_argument("--steps", type=int, default=2, help="secant steps after the vmid run")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()

    scheduler = Scheduler(args.jobs)
    chosen = {}
    cases = []

    def on_finish(context, result):
        if context["kind"] == "search":
            key = (context["corner"], context["extreme"], context["divide"])
            chosen[key] = result
            if result is None:
                return
            for extreme in EXTREMES:
                if extreme != context["extreme"]:
                    held = dict(context, kind="hold", extreme=extreme, searched=context["extreme"], band=result[0])
                    scheduler.start(hold(result[0], held["target"], args.steps), held)
        else:
            cases.append((context, result))

    for corner in args.corners:
        for divide in DIVIDES:
            for extreme in EXTREMES:
                context = {"kind": "search", "corner": corner, "extreme": extreme, "divide": divide,
                           "target": divide * FREF}
                scheduler.start(search(divide * FREF), context)
    while scheduler.finished:
        on_finish(*scheduler.finished.pop(0))
    scheduler.drain(on_finish)
    scheduler.pool.shutdown()

    # table
    rows = []
    order = {extreme: index for index, extreme in enumerate(EXTREMES)}
    cases.sort(key=lambda item: (list(PASSIVES).index(item[0]["corner"]), item[0]["divide"],
                                 order[item[0]["searched"]], order[item[0]["extreme"]]))
    print(f"{'corner':6} {'MHz':>4} {'searched':>12} {'band':>4} {'vmid_err%':>9} {'held at':>12} "
          f"{'vctrl':>6} {'inside':>6} {'margin_v':>8} {'margin%':>7} {'krel':>5} {'last%':>6}")
    for context, result in cases:
        band, f_search = chosen[(context["corner"], context["searched"], context["divide"])]
        head = (f"{context['corner']:6} {context['divide'] * 50:4d} {label(context['searched']):>12} {band:4d} "
                f"{100 * (f_search - context['target']) / context['target']:9.2f} {label(context['extreme']):>12}")
        if result is None:
            print(f"{head} {'simulation failed':>40}")
            continue
        print(f"{head} {result['vctrl']:6.3f} {'yes' if result['inside'] else 'NO':>6} {result['margin_v']:8.3f} "
              f"{result['margin_pct']:7.2f} {result['krel']:5.2f} {result['last_error_pct']:6.2f}")
        rows.append({"corner": context["corner"], "divide": context["divide"], "searched": context["searched"],
                     "held": context["extreme"], "band": band, "search_mhz": f_search / 1e6, **result})

    OUTPUT.mkdir(parents=True, exist_ok=True)
    (OUTPUT / "band_drift.json").write_text(json.dumps(rows, indent=1))
    if rows:
        worst = min(rows, key=lambda row: row["margin_v"])
        print(f"drift_worst_margin_v = {worst['margin_v']:.4f}")
        print(f"drift_worst_margin_pct = {worst['margin_pct']:.3f}")
        print(f"drift_worst_case = {worst['corner']} N={worst['divide']} band {worst['band']} searched "
              f"{label(worst['searched'])} held at {label(worst['held'])} vctrl {worst['vctrl']:.3f} V")
    print(f"drift_failures = {sum(not row['inside'] for row in rows)}")
    print(f"drift_cases = {len(rows)}")
    print(f"drift_runs = {scheduler.runs}")
    if scheduler.failures or len(rows) != len(cases):
        print(f"drift_simulation_failures = {len(scheduler.failures)}")
        sys.exit(1)


if __name__ == "__main__":
    main()
