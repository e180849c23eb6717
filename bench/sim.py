"""Deck assembly and batch ngspice runs for the project's benches.

Inside signoff the corner's models and the leaf cells come from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. Outside it (make targets, design runs) they are built from the
kit and from build/cells, for the corner named by CORNER, VDD and TEMP.
"""
import contextlib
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

# the logic's feedback clock root and its route from the core
CLOCK_ROOT = "sky130_fd_sc_hd__clkbuf_4"
LOGIC_ROUTE = 50e-15


# CPU seconds of finished ngspice runs, by the part that the thread running them counts under
PARTS = {}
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
    """The hand-written levels above the leaf cells: oscillator and its tap dummy, divider and core."""
    return "\n".join((ROOT / "spice" / name).read_text() for name in ("vco.spice", "tap_dummy.spice", "divider.spice", "pll_core.spice"))


def logic_load(net="fb_logic"):
    """The logic's feedback clock on NET: its clock root, the flow's clock-tree buffer, on a supply of its own,
    and the route to it."""
    return "\n".join(["* the logic's clock root and its route",
                      f"croute {net} 0 {LOGIC_ROUTE:.6g}",
                      f"xroot {net} 0 0 vroot vroot root_out {CLOCK_ROOT}",
                      "vroot vroot 0 {vdd}"])


def cpu_seconds():
    """CPU time of every finished child process so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


_ledger = threading.local()


@contextlib.contextmanager
def ledger():
    """The CPU seconds of every ngspice run that this thread makes inside the block, as a list; an
    enclosing block counts them too."""
    runs, before = [], getattr(_ledger, "runs", None)
    _ledger.runs = runs
    try:
        yield runs
    finally:
        _ledger.runs = before
        if before is not None:
            before.extend(runs)


def book(seconds):
    """Count SECONDS of CPU, spent by runs in threads of this one's making, in this thread's ledger."""
    if getattr(_ledger, "runs", None) is not None:
        _ledger.runs.append(seconds)


def batch(command, where):
    """Run COMMAND in WHERE; its exit code, stdout, stderr and CPU seconds (its own, even beside other threads)."""
    with tempfile.TemporaryFile() as out, tempfile.TemporaryFile() as err:
        process = subprocess.Popen(command, cwd=where, stdout=out, stderr=err)
        # wait4 reaps the run and gives its own CPU, which getrusage cannot part from that of runs beside it
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        return process.returncode, out.read().decode(errors="replace"), err.read().decode(errors="replace"), usage.ru_utime + usage.ru_stime


def counted(part, task):
    """TASK's result, with the CPU of every ngspice run that it makes added to PARTS[PART]."""
    with ledger() as runs:
        try:
            return task()
        finally:
            if runs:
                with _parts:
                    PARTS[part] = PARTS.get(part, 0.0) + sum(runs)


def ngspice(deck, where):
    """Exit code and output (stdout, then stderr) of one batch run of DECK in WHERE; its CPU goes to the thread's ledger."""
    code, stdout, stderr, seconds = batch(["ngspice", "-b", deck], where)
    book(seconds)
    return code, stdout + stderr


def run(name, body, title=None, levels=(), where=None, netlist=None, model_lines=None):
    """Write NAME.sp from the models, cells and BODY, run it in batch and return its output."""
    where = where or folder(name)
    deck = where / f"{name}.sp"
    text = "\n".join([title or name, model_lines or models(), netlist if netlist is not None else cells(levels), body.strip(), ".end", ""])
    deck.write_text(text)
    code, output = ngspice(deck.name, where)
    (where / f"{name}.log").write_text(output)
    found = problems(output)
    if code != 0 or found:
        raise SimulationError(f"{deck}: " + (found[0] if found else f"ngspice exit {code}"))
    return output


def problems(output):
    """Lines of an ngspice run's output that show an error or a failed analysis."""
    return [line for line in output.splitlines()
            if re.match(r"\s*(error|fatal)\b", line, re.I) or "failed!" in line or "simulation(s) aborted" in line
            or "doAnalyses: TRAN:  Timestep too small" in line]


class Session:
    """One ngspice process in pipe mode that holds NAME.sp and runs commands on it a batch at a time, so
    that runs of one circuit share one parse of the models. Its log gathers every batch's output."""

    def __init__(self, name, body, title=None, where=None, netlist=None):
        where = where or folder(name)
        self.deck = where / f"{name}.sp"
        self.deck.write_text("\n".join([title or name, models(), netlist if netlist is not None else cells(), body.strip(), ".end", ""]))
        self.log = open(where / f"{name}.log", "w")
        self.batches = 0
        self.process = subprocess.Popen(["ngspice", "-p", self.deck.name], cwd=where, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.command("set num_threads=1")

    def command(self, *lines):
        """Output of LINES; an error in it, or the process ending first, fails."""
        self.batches += 1
        marker = f"batch_{self.batches}_done"
        try:
            self.process.stdin.write("\n".join([*lines, f"echo {marker}", ""]))
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"{self.deck}: ngspice ended (exit {self.process.wait()})") from None
        output = []
        for line in self.process.stdout:
            # the echo's own line; the prompt line before it carries the command too
            if line.strip() == marker:
                break
            output.append(line)
        else:
            raise SimulationError(f"{self.deck}: ngspice ended before batch {self.batches} was done (exit {self.process.wait()})")
        text = "".join(output)
        self.log.write(text)
        self.log.flush()
        found = problems(text) + [line for line in text.splitlines() if "no such command" in line]
        if found:
            raise SimulationError(f"{self.deck}: {found[0]}")
        return text

    def cpu(self):
        """CPU seconds of the running process so far, from /proc."""
        fields = pathlib.Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self):
        """End the process; its CPU time then counts in cpu_seconds."""
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            self.log.write(self.process.stdout.read())
        if self.process.returncode is None:
            _, status, usage = os.wait4(self.process.pid, 0)
            self.process.returncode = os.waitstatus_to_exitcode(status)
            book(usage.ru_utime + usage.ru_stime)
        self.log.close()
        return self.process.returncode

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        code = self.close()
        if kind is None and code != 0:
            raise SimulationError(f"{self.deck}: ngspice exit {code}")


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
