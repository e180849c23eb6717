"""Charge per reference cycle of the transistor detector and pump against the feedback offset, as the
models carry it, and the models' own charge on the same offsets.

bench/pump_charge.sp holds the pump's output at each level and steps the feedback offset once a
cycle: a coarse pass from -300 to +300 ps, then a dense pass around the coarse pass's zero. The
models take each level's curve against the width difference of the detector model's pulses, which
is the offset plus the detector's skew.
"""
import concurrent.futures
import pathlib
import re
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
import sim  # noqa: E402
import sv_run  # noqa: E402

DECK = ROOT / "bench" / "pump_charge.sp"
FIXED_LEVELS = (0.55, 0.85, 1.15)
COARSE = 7
DENSE = 7

# a lock point this near a fixed level is not run again
SEPARATION = 0.02
# coarse cycles this near the dense pass's span are left out of the models' curve, so that two
# nearly equal offsets with slightly different charges never make a steep step
DENSE_MARGIN = 10e-12

# the check's reference: the charge this far past the zero-charge offset
REFERENCE_OFFSET = 100e-12

PRINTED = re.compile(r"(?m)^\s*(?:\w+\.)?(index|zero|coarse_offset|coarse_charge|dense_offset|dense_charge)\s*=\s*(\S+)\s*$")


class ChargeError(RuntimeError):
    pass


def levels(lock_vctrl=None):
    """The fixed levels and the lock point's control voltage, unless it lies near one of them."""
    found = list(FIXED_LEVELS)
    if lock_vctrl is not None:
        if not 0.0 < lock_vctrl < 1.8:
            raise ChargeError(f"lock point {lock_vctrl!r} V is not a control voltage")
        if min(abs(lock_vctrl - level) for level in found) >= SEPARATION:
            found.append(round(float(lock_vctrl), 4))
    return sorted(found)


def deck_body(run_levels, fbrise, dense=True):
    """The deck's body (models and cells come first from sim.run) with its levels, pass and feedback rise set."""
    text = DECK.read_text()
    title, body = text.split("\n", 1)
    body = re.sub(r"(?m)^\.end\s*$", "", body)
    settings = [(r"(?m)^set levels = \(.*\)$", "set levels = ( " + " ".join(f"{level:.6g}" for level in run_levels) + " )"),
                (r"(?m)^set dense = \d$", f"set dense = {1 if dense else 0}"),
                (r"(?m)^\.param fbrise=\S+$", f".param fbrise={fbrise:.6g}")]
    for pattern, line in settings:
        body, count = re.subn(pattern, line, body)
        if count != 1:
            raise ChargeError(f"{DECK.name}: {count} lines match {line.split('=')[0].strip()}, not one")
    return title, body


def parse(output, count, dense=True):
    """Each level's cycles from the deck's printed lines: coarse and dense (offset, charge) pairs and the coarse zero."""
    found = [{"coarse": [], "dense": [], "zero": None} for _ in range(count)]
    level, pending = None, None
    for name, text in PRINTED.findall(output):
        try:
            value = float(text)
        except ValueError:
            raise ChargeError(f"charge deck: unreadable {name} = {text}") from None
        if not numpy.isfinite(value):
            raise ChargeError(f"charge deck: {name} is not finite")
        if name == "index":
            level = int(round(value))
            if not 0 <= level < count:
                raise ChargeError(f"charge deck: level index {level} of {count}")
            continue
        if level is None:
            raise ChargeError(f"charge deck: {name} before any level")
        if name == "zero":
            found[level]["zero"] = value
        elif name.endswith("_offset"):
            pending = (name.split("_")[0], value)
        else:
            if pending is None or pending[0] != name.split("_")[0]:
                raise ChargeError(f"charge deck: {name} without its offset")
            found[level][pending[0]].append((pending[1], value))
            pending = None
    for index, item in enumerate(found):
        if len(item["coarse"]) != COARSE or item["zero"] is None or len(item["dense"]) != (DENSE if dense else 0):
            raise ChargeError(f"charge deck: level {index} printed {len(item['coarse'])} coarse and {len(item['dense'])} dense cycles")
    return found


def measure_levels(where, run_levels, fbrise, jobs=1, dense=True):
    """The deck at RUN_LEVELS, split over JOBS runs side by side, each in its own folder; one entry a level."""
    groups = [run_levels[index::jobs] for index in range(min(jobs, len(run_levels)))]

    def one(index, group):
        folder = pathlib.Path(where) / f"charge_{index}"
        folder.mkdir(parents=True, exist_ok=True)
        title, body = deck_body(group, fbrise, dense)
        with sim.ledger() as runs:
            output = sim.run("pump_charge", body, title=title, where=folder)
        return parse(output, len(group), dense), sum(runs)

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, len(groups))) as pool:
        done = list(pool.map(lambda pair: one(*pair), enumerate(groups)))
    sim.book(sum(seconds for _, seconds in done))
    results = [result for result, _ in done]
    found = {}
    for group, result in zip(groups, results):
        for level, item in zip(group, result):
            found[level] = item
    return {level: found[level] for level in run_levels}


def points(item):
    """A level's cycles that make its curve, sorted by offset: the dense pass and the coarse cycles outside
    its span, or the coarse pass alone where no dense pass ran."""
    dense = sorted(item["dense"])
    if dense:
        low, high = dense[0][0] - DENSE_MARGIN, dense[-1][0] + DENSE_MARGIN
        pairs = sorted(dense + [pair for pair in item["coarse"] if not low <= pair[0] <= high])
    else:
        pairs = sorted(item["coarse"])
    offsets = numpy.array([offset for offset, _ in pairs])
    charges = numpy.array([charge for _, charge in pairs])
    if offsets.size < 2 or numpy.any(numpy.diff(offsets) <= 0):
        raise ChargeError("a level needs two or more cycles at distinct offsets")
    return offsets, charges


def zero(item):
    """Zero-charge offset of a level (measure.zero_crossing over its curve's cycles)."""
    found = measure.zero_crossing(*points(item))
    if found is None:
        raise ChargeError("the charge keeps its sign over the swept offsets")
    return found


def curve(item, skew):
    """The models' curve at a level: width differences (offset plus SKEW) and charges."""
    if not item["dense"]:
        raise ChargeError("a curve for the models needs the dense pass")
    offsets, charges = points(item)
    if not charges[0] < 0 < charges[-1]:
        raise ChargeError("the charge does not run from negative to positive over the swept offsets")
    return offsets + skew, charges


def parameters(measured, skew):
    """pump.charge of the models' parameters from the measured levels."""
    run_levels = sorted(measured)
    rows = [curve(measured[level], skew) for level in run_levels]
    return {"vctrl_v": [float(level) for level in run_levels],
            "width_s": [[float(value) for value in widths] for widths, _ in rows],
            "charge_c": [[float(value) for value in charges] for _, charges in rows]}


def model_charges(params, item, level, where):
    """The models' charge on the offsets of each pass of a level, each pass after its warm-up cycle."""
    found = {}
    for name in ("coarse", "dense"):
        if not item[name]:
            continue
        offsets = [offset for offset, _ in item[name]]
        run = sv_run.charge_run(params, level, [offsets[0]] + offsets, pathlib.Path(where) / f"{name}_{level:.4f}")
        found[name] = [float(charge) for charge in run["charge_c"][1:]]
    return found


def check(params, measured, where):
    """Largest difference of the models' charge from the transistors' over every swept offset, in C and as a
    share of the transistors' charge REFERENCE_OFFSET past the zero-charge offset (the least over the levels)."""
    worst, worst_at, reference = -1.0, None, None
    for level, item in measured.items():
        model = model_charges(params, item, level, where)
        for name, charges in model.items():
            for (offset, charge), modelled in zip(item[name], charges):
                if abs(modelled - charge) > worst:
                    worst, worst_at = abs(modelled - charge), (level, offset)
        offsets, charges = points(item)
        at = zero(item) + REFERENCE_OFFSET
        if not offsets[0] <= at <= offsets[-1]:
            raise ChargeError(f"{REFERENCE_OFFSET * 1e12:g} ps past the zero lies outside the swept offsets at {level} V")
        size = abs(float(numpy.interp(at, offsets, charges)))
        reference = size if reference is None else min(reference, size)
    if worst_at is None or not reference:
        raise ChargeError("no charge to compare with")
    return {"error_c": worst, "error_pct": 100 * worst / reference, "reference_c": reference,
            "worst_level_v": worst_at[0], "worst_offset_s": worst_at[1]}
