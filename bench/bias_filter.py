"""Start of the bias's ring gate filter in runs that start the ring from an operating point.

The ring's fixed current comes from a mirror whose gate (prf) sits behind the filter R4, R5 (through
prm) from the diode node pr, some 8 us with fast low. A settled bias carries no DC current through
the filter, so prf equals pr. An operating point that ngspice finds only by its transient fallback
leaves prf where the fallback left it, and 0.5 to 1 mV there moves the ring current by 0.3 to 0.7 %.
"""
import math
import re
import threading

import numpy

import sim

# offset of prf from pr (V) that a run may start with, as the phases bench has held it
TOLERANCE = 1e-3

HEAD = "Initial Transient Solution"

# (name, offset in V) of every run kept, and (name, first offset, kept offset) of those settled by a rerun
STARTS = []
RERUNS = []
_lock = threading.Lock()


class FilterError(sim.SimulationError):
    pass


def instance(netlist, name="xbias"):
    """NAME, the bias's instance in a deck of NETLIST, when NETLIST's bias cell has the filter (prf); None for
    a netlist without the cell or with a stand-in, which has no filter to check."""
    cell = re.search(r"(?ims)^\.subckt\s+bias\s.*?^\.ends\b", netlist)
    return name if cell and re.search(r"(?i)\bprf\b", cell.group(0)) else None


def points(output):
    """Node voltages (name: volts) of every initial transient solution in an ngspice run's OUTPUT, in order."""
    found = []
    for block in output.split(HEAD)[1:]:
        values, started = {}, False
        for line in block.splitlines():
            words = line.split()
            if not started:
                # the table starts under the underlines of its two column heads
                started = len(words) == 2 and all(set(word) == {"-"} for word in words)
                continue
            if not words:
                if values:
                    break
                continue
            if len(words) != 2:
                raise FilterError(f"unreadable line in an operating point: {line.strip()}")
            try:
                number = float(words[1])
            except ValueError:
                raise FilterError(f"unreadable line in an operating point: {line.strip()}") from None
            if not math.isfinite(number):
                raise FilterError(f"non-finite value in an operating point: {line.strip()}")
            values[words[0].lower()] = number
        if not values:
            raise FilterError("an operating point holds no node voltage")
        found.append(values)
    return found


def offsets(output, bias="xbias"):
    """(pr, prf - pr) in volts at every operating point of OUTPUT, for the bias instance BIAS.

    A run that printed no operating point, or one without both nodes, fails: its start is unknown."""
    found = points(output)
    if not found:
        raise FilterError("the run printed no operating point")
    pairs = []
    for index, values in enumerate(found):
        missing = [node for node in ("pr", "prf") if f"{bias}.{node}" not in values]
        if missing:
            raise FilterError(f"operating point {index + 1} has no {', '.join(f'{bias}.{node}' for node in missing)}")
        pairs.append((values[f"{bias}.pr"], values[f"{bias}.prf"] - values[f"{bias}.pr"]))
    return pairs


def worst(pairs):
    """The (pr, offset) of PAIRS with the offset of largest magnitude."""
    if not pairs:
        raise FilterError("no operating point to judge")
    return max(pairs, key=lambda pair: abs(pair[1]))


def check(name, output, bias="xbias", tolerance=TOLERANCE, target=0.0):
    """The largest offset of prf from pr + TARGET (V) over OUTPUT's operating points; over TOLERANCE it fails."""
    offset = worst([(pr, offset - target) for pr, offset in offsets(output, bias)])[1]
    if abs(offset) > tolerance:
        raise FilterError(f"{name}: the bias's filtered ring gate starts {1e3 * offset:+.3f} mV from "
                          f"{'its diode node' if not target else f'{1e3 * target:+.3f} mV off its diode node'} "
                          f"(tolerance {1e3 * tolerance:g} mV)")
    return offset


def settling(output, bias="xbias", target=0.0):
    """.ic lines that put prf at pr + TARGET and prm halfway, pr taken from the operating point of OUTPUT whose
    offset lies nearest TARGET."""
    # an initial condition holds the nodes through gmin and source stepping, where a .nodeset only starts
    # the iteration (at ff with passives high one fell back again, 54 mV off); holding fast high instead
    # would change the deck's inputs and add the charge of fast's fall
    pr = min(offsets(output, bias), key=lambda pair: abs(pair[1] - target))[0]
    return start_lines(pr, target, bias)


def start_lines(pr, target=0.0, bias="xbias"):
    """.ic lines that put prf at PR + TARGET and prm halfway between."""
    return sim.wrap([f"v({bias}.prm)={pr + target / 2:.9g}", f"v({bias}.prf)={pr + target:.9g}"], ".ic")


def record(name, offset, rerun=None):
    with _lock:
        STARTS.append((name, offset))
        if rerun is not None:
            RERUNS.append((name, rerun, offset))


def settled(name, attempt, bias="xbias", tolerance=TOLERANCE, target=0.0, lines=""):
    """The output of ATTEMPT(lines), a run whose deck takes LINES, with the filter's start checked.

    The first attempt has LINES (none, or start_lines for a start of prf TARGET off pr). One over
    TOLERANCE from pr + TARGET is made again with prf there and prm halfway (settling), and checked
    again, and fails if it is still over. BIAS None, a deck without the bias cell, has no filter to check."""
    output = attempt(lines)
    if bias is None:
        return output
    first = worst([(pr, offset - target) for pr, offset in offsets(output, bias)])[1]
    if abs(first) <= tolerance:
        record(name, first)
        return output
    output = attempt(settling(output, bias, target))
    offset = check(f"{name}, from prf at its start after {1e3 * first:+.3f} mV", output, bias, tolerance, target)
    record(name, offset, first)
    return output


def run(name, body, bias="xbias", target=0.0, lines="", **options):
    """sim.run of NAME and BODY with the filter's start checked and settled (settled)."""
    return settled(name, lambda more: sim.run(name, body + ("\n" + more if more else ""), **options), bias, target=target,
                   lines=lines)


def session(name, start, first, bias="xbias"):
    """A session, START(lines), and the output of its first batch, FIRST(session), with the filter's start
    checked and settled (settled); a session made again replaces the first, which is closed."""
    opened = []

    def attempt(lines):
        while opened:
            opened.pop().close()
        opened.append(start(lines))
        return first(opened[0])

    try:
        output = settled(name, attempt, bias)
    except BaseException:
        while opened:
            opened.pop().close()
        raise
    return opened[0], output


def largest():
    """The recorded offset of largest magnitude (V), or None when no run was recorded."""
    with _lock:
        values = [offset for _, offset in STARTS]
    return max(values, key=abs) if values else None


def report():
    """Lines for a bench's output: the largest offset that a kept run started from, and each rerun.

    A bench that recorded no run fails, because its check did not run."""
    offset = largest()
    if offset is None:
        raise FilterError("no run's bias filter start was checked")
    lines = [f"# bias filter: {name} started {1e3 * first:+.3f} mV from pr, rerun from pr: {1e3 * kept:+.4f} mV"
             for name, first, kept in RERUNS]
    lines.append(f"bias_filter_offset_mv = {1e3 * offset:.4f}")
    lines.append(f"bias_filter_reruns = {len(RERUNS)}")
    return lines


# offset of prf from its running value (V) that the loop bench's transistor runs may carry once the
# ring runs: 0.1 mV moves the ring current by about 0.06 %, and its decay over the ten cycles by a
# thirtieth of that
RUNNING_TOLERANCE = 1e-4


def running(time, prf, pr, start, stop):
    """Mean of prf - pr (V) from START to STOP of a run, its offset from the running value.

    prf carries no DC current once the ring runs, so its running value is pr's mean over the same span."""
    time, prf, pr = (numpy.asarray(wave, dtype=float) for wave in (time, prf, pr))
    if not time.size or time.shape != prf.shape or time.shape != pr.shape:
        raise FilterError("the run holds no prf and pr waves of its time's length")
    if not numpy.all(numpy.isfinite(prf)) or not numpy.all(numpy.isfinite(pr)):
        raise FilterError("prf or pr is not finite")
    if not time[0] <= start < stop <= time[-1]:
        raise FilterError(f"the span {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time >= start) & (time <= stop)
    span = numpy.concatenate([[start], time[inside], [stop]])
    difference = numpy.interp(span, time, prf - pr)
    return float(numpy.sum((difference[1:] + difference[:-1]) * numpy.diff(span)) / 2 / (stop - start))
