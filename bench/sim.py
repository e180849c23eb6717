"""Deck assembly and batch ngspice runs for the project's benches.

Inside signoff the corner's models and the leaf cells come from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. Outside it (make targets, design runs) they are built from the
kit and from build/cells, for the corner named by CORNER, VDD and TEMP.
"""
import os
import pathlib
import re
import resource
import subprocess
import sys
import tempfile
import threading

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import header as kit  # noqa: E402

CORNERS = {"tt": ("tt", 1.8, 27), "ss": ("ss", 1.71, 105), "ff": ("ff", 1.89, -40)}


# CPU seconds of finished ngspice runs, by the part that the thread running them counts under
PARTS = {}
_counting = threading.local()
_parts = threading.Lock()


class SimulationError(RuntimeError):
    pass


def corner():
    """Name, process, supply and temperature of the corner being run."""
    name = os.environ.get("SIGNOFF_CORNER") or os.environ.get("CORNER", "tt")
    process, vdd, temp = CORNERS.get(name, (name, 1.8, 27))
    process = os.environ.get("SIGNOFF_PROCESS", process)
    vdd = float(os.environ.get("SIGNOFF_VDD") or os.environ.get("VDD") or vdd)
    temp = float(os.environ.get("SIGNOFF_TEMP") or os.environ.get("TEMP") or temp)
    return {"name": name, "process": process, "vdd": vdd, "temp": temp}


def folder(name):
    base = os.environ.get("SIGNOFF_DIR")
    path = pathlib.Path(base) if base else ROOT / "build" / "run" / name / corner()["name"]
    path.mkdir(parents=True, exist_ok=True)
    return path


def models():
    path = os.environ.get("SIGNOFF_HEADER")
    if path:
        return f".include {path}\n"
    here = corner()
    return kit.header(here["process"], here["vdd"], here["temp"], os.environ.get("RES"), os.environ.get("CAP"))


def moved_models(temp, vdd):
    """The corner's model lines with another temperature and supply, for runs at the range's extremes."""
    path = os.environ.get("SIGNOFF_HEADER")
    text = pathlib.Path(path).read_text() if path else models()
    for pattern, line in ((r"(?m)^\.temp\s+\S+\s*$", f".temp {temp:g}"), (r"(?m)^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd:g}")):
        text, count = re.subn(pattern, line, text)
        if count != 1:
            raise SimulationError(f"model lines hold {count} lines for {line.split()[0]}, not one")
    return text


def cells(extra=()):
    """Leaf cells, then the hand-written levels above them."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        lines = [f".include {path}"]
    else:
        lines = [f".include {leaf}" for leaf in sorted((ROOT / "build" / "cells").glob("*.spice"))]
    lines += [f".include {ROOT / 'spice' / name}" for name in extra]
    return "\n".join(lines) + "\n"


def wrap(words, first, width=100):
    """SPICE lines of WORDS after FIRST, continued with +."""
    lines, line = [], first
    for word in words:
        if len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return "\n".join(lines)


def core_text():
    """The hand-written levels above the leaf cells: oscillator, divider and core."""
    return "\n".join((ROOT / "spice" / name).read_text() for name in ("vco.spice", "divider.spice", "pll_core.spice"))


def counted(part, task):
    """TASK's result, with the CPU of every ngspice run that it makes added to PARTS[PART]."""
    before = getattr(_counting, "part", None)
    _counting.part = part
    try:
        return task()
    finally:
        _counting.part = before


def ngspice(deck, where):
    """Exit code and output (stdout, then stderr) of one batch run of DECK in WHERE; its CPU goes to the thread's part."""
    with tempfile.TemporaryFile(mode="w+") as out, tempfile.TemporaryFile(mode="w+") as err:
        child = subprocess.Popen(["ngspice", "-b", deck], cwd=where, stdout=out, stderr=err)
        # wait4 reaps the run and gives its own CPU, which getrusage cannot part from that of runs beside it
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
        part = getattr(_counting, "part", None)
        if part is not None:
            with _parts:
                PARTS[part] = PARTS.get(part, 0.0) + usage.ru_utime + usage.ru_stime
        out.seek(0)
        err.seek(0)
        return child.returncode, out.read() + err.read()


def cpu_seconds():
    """CPU time of every finished child process so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(name, body, title=None, levels=(), where=None, netlist=None, model_lines=None):
    """Write NAME.sp from the models, cells and BODY, run it in batch and return its output."""
    where = where or folder(name)
    deck = where / f"{name}.sp"
    text = "\n".join([title or name, model_lines or models(), netlist if netlist is not None else cells(levels), body.strip(), ".end", ""])
    deck.write_text(text)
    code, output = ngspice(deck.name, where)
    (where / f"{name}.log").write_text(output)
    problems = [line for line in output.splitlines()
                if re.match(r"\s*(error|fatal)\b", line, re.I) or "failed!" in line or "simulation(s) aborted" in line
                or "doAnalyses: TRAN:  Timestep too small" in line]
    if code != 0 or problems:
        raise SimulationError(f"{deck}: " + (problems[0] if problems else f"ngspice exit {code}"))
    return output


def values(output):
    """name = number lines of an ngspice run, as floats."""
    found = {}
    for key, number in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)", output):
        found[key.lower()] = float(number)
    return found


def table(path, names):
    """Columns of an ngspice wrdata file: time, then NAMES (wrdata repeats time before every vector)."""
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise SimulationError(f"{path}: {data.shape[1]} columns for {len(names)} vectors")
    columns = {"time": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    return columns
