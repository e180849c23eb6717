"""The real-number models in a simulator: lock time from power-up with the logic, and the
closed loop started from a given state.

Each call compiles its harness once in its folder (a later call with the same sources reuses
it), runs one simulator process and returns figures; it raises SimulationError on a missing
tool, a failed compile or run, a missing summary line, or a run that reached its cycle limit.
"""
import hashlib
import math
import pathlib
import re
import shutil
import subprocess
import sys

import numpy

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
SV = HERE / "sv"
sys.path.insert(0, str(HERE))
import sv_params  # noqa: E402

MODELS = ["pll_model_pkg.sv", "bias_model.sv", "pfd_model.sv", "cp_model.sv", "loop_filter_model.sv",
          "ring_model.sv", "divider_model.sv", "pll_analog.sv"]
INCLUDES = ["timescale.svh", "model_time.svh", "apb_tasks.svh", "pll_system.svh"]
PRECISIONS = {"1fs": "1.0e-15", "1ps": "1.0e-12"}

HOLD_CYCLES = 500
LIMIT_CYCLES = 5000
TOLERANCE_HZ = 1.0e3

LOCK_SUMMARY = re.compile(
    r"lock summary reason (\w+) time_s (\S+) lock_time_s (\S+) streak (\d+) frequency_hz (\S+) band (\d+) "
    r"cal_fail (\d) lock_fail (\d) locked (\d) vctrl_v (\S+) assertions (\d+) window (\d+) "
    r"band_unknown (\d+) divide (\d+) overlap (\d+) apb_errors (\d+)")
STEP_LINE = re.compile(r"cycle (\d+) offset_s (\S+) frequency_hz (\S+)")
CHARGE_LINE = re.compile(r"charge cycle (\d+) offset_s (\S+) width_s (\S+) charge_c (\S+)")
CHARGE_SUMMARY = re.compile(r"charge summary cycles (\d+) assertions (\d+)")
STEP_SUMMARY = re.compile(
    r"step summary cycles (\d+) feedback (\d+) assertions (\d+) window (\d+) band (\d+) divide (\d+) overlap (\d+)")


class SimulationError(RuntimeError):
    pass


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise SimulationError(f"{name} is not on the path")
    return path


def rtl_sources(sync_bit=None):
    """The logic's sources in the order of rtl/rules.mk, with another sync_bit if given."""
    generated = [ROOT / "rtl" / "generated" / "pll_regs_pkg.sv", ROOT / "rtl" / "generated" / "pll_regs.sv"]
    sources = generated + sorted((ROOT / "rtl").glob("*.sv"))
    if sync_bit is not None:
        sources = [pathlib.Path(sync_bit) if path.name == "sync_bit.sv" else path for path in sources]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing or not any(path.name == "pll_ctrl.sv" for path in sources):
        raise SimulationError(f"logic sources missing: {missing or 'rtl/pll_ctrl.sv'}")
    return sources


def model_sources():
    return [SV / name for name in MODELS]


def _run(command, where, what):
    try:
        done = subprocess.run(command, cwd=where, capture_output=True, text=True)
    except OSError as error:
        raise SimulationError(f"{what}: {error}") from error
    if done.returncode != 0:
        text = (done.stderr + done.stdout).strip()
        raise SimulationError(f"{what} failed (exit {done.returncode}): {text[-3000:]}")
    return done.stdout


def _stamp(parts, files):
    digest = hashlib.sha256()
    for part in parts:
        digest.update(str(part).encode())
    for path in files:
        digest.update(str(path).encode())
        digest.update(pathlib.Path(path).read_bytes())
    return digest.hexdigest()


def build(where, top, sources, simulator, precision="1fs", config=()):
    """Compile TOP from SOURCES in WHERE once; return the command that runs it."""
    where = pathlib.Path(where).resolve()
    where.mkdir(parents=True, exist_ok=True)
    if precision not in PRECISIONS:
        raise SimulationError(f"unknown precision {precision}")
    includes = [SV / name for name in INCLUDES]
    stamp = _stamp([simulator, top, precision], list(config) + list(sources) + includes)
    name = f"{top}_{simulator}_{precision}"
    stamp_file = where / f"{name}.stamp"
    defines = [f"MODEL_PRECISION={precision}", f"MODEL_PRECISION_S={PRECISIONS[precision]}"]

    if simulator == "icarus":
        vvp = _tool("vvp")
        binary = where / f"{name}.vvp"
        command = [vvp, "-n", str(binary)]
        if stamp_file.is_file() and stamp_file.read_text() == stamp and binary.is_file():
            return command
        iverilog = _tool("iverilog")
        _run([iverilog, "-g2012", "-I", str(SV), "-s", top, "-o", str(binary)]
             + [f"-D{define}" for define in defines] + [str(path) for path in sources], where, "iverilog compile")
    elif simulator == "verilator":
        folder = where / f"{name}.obj"
        binary = folder / top
        command = [str(binary)]
        if stamp_file.is_file() and stamp_file.read_text() == stamp and binary.is_file():
            return command
        verilator = _tool("verilator")
        _run([verilator, "--binary", "--build-jobs", "1", "--timing", "--timescale", f"1ns/{precision}", "-I" + str(SV),
              "--top-module", top, "-Mdir", str(folder), "-o", top]
             + [f"+define+{define}" for define in defines]
             + [str(path) for path in config] + [str(path) for path in sources], where, "verilator compile")
    else:
        raise SimulationError(f"unknown simulator {simulator}")
    if not binary.is_file():
        raise SimulationError(f"{binary} was not written")
    stamp_file.write_text(stamp)
    return command


def logic_build(where, top, extra, simulator="verilator", sync_bit=None, precision="1fs"):
    """TOP with the logic, the models and EXTRA sources; Icarus reads the logic as Yosys writes it."""
    where = pathlib.Path(where).resolve()
    if simulator == "verilator":
        sources = model_sources() + rtl_sources(sync_bit) + [pathlib.Path(path) for path in extra]
        config = [SV / "lint.vlt", ROOT / "rtl" / "lint.vlt"]
        return build(where, top, sources, simulator, precision, config)
    make = _tool("make")
    _tool("yosys")
    converted = where / "rtl"
    _run([make, "-s", "-f", "rtl/rules.mk", "rtl-icarus", f"RTL_BUILD={converted}"], ROOT, "conversion by yosys")
    netlist = converted / "pll_ctrl_icarus.v"
    if not netlist.is_file():
        raise SimulationError(f"{netlist} was not written")
    sync = pathlib.Path(sync_bit) if sync_bit else ROOT / "rtl" / "sync_bit.sv"
    sources = model_sources() + [netlist, sync] + [pathlib.Path(path) for path in extra]
    return build(where, top, sources, simulator, precision)


def write_params(params, where):
    checked = sv_params.load(params)
    path = pathlib.Path(where).resolve() / "model.params"
    sv_params.write(checked, path, "the parameters given to model/sv_run.py")
    return checked, path


def _number(text, what):
    try:
        value = float(text)
    except ValueError as error:
        raise SimulationError(f"unreadable {what}: {text}") from error
    if not math.isfinite(value):
        raise SimulationError(f"{what} is not finite: {text}")
    return value


def lock_time(params, n, where, ring_scale=None, simulator="verilator", hold_cycles=HOLD_CYCLES,
              limit_cycles=LIMIT_CYCLES):
    """Power-up with the filter at 0 V, DIV = n and CTRL.enable written, until the ring's frequency
    averaged over each reference cycle has stayed within 1 kHz of n x fref for hold_cycles with locked
    high, or the logic reports cal_fail or lock_fail. lock_time_s is None if that never came."""
    if not isinstance(n, int) or not 12 <= n <= 16:
        raise ValueError(f"n must be an integer from 12 to 16, not {n!r}")
    scale = 1.0 if ring_scale is None else float(ring_scale)
    if not math.isfinite(scale) or scale <= 0:
        raise ValueError(f"ring_scale must be positive, not {ring_scale!r}")
    where = pathlib.Path(where).resolve()
    where.mkdir(parents=True, exist_ok=True)
    _, path = write_params(params, where)
    command = logic_build(where, "lock_harness", [SV / "lock_harness.sv"], simulator)
    output = _run(command + [f"+model_params={path}", f"+n={n}", f"+hold={hold_cycles}",
                             f"+limit={limit_cycles}", f"+scale={scale:.17g}"], where, "lock run")
    (where / f"lock_{n}.log").write_text(output)
    return parse_lock(output, n, limit_cycles)


def parse_lock(output, n, limit_cycles=LIMIT_CYCLES):
    """Figures of a lock run's summary line."""
    found = [LOCK_SUMMARY.fullmatch(line.strip()) for line in output.splitlines() if line.startswith("lock summary")]
    if len(found) != 1 or found[0] is None:
        raise SimulationError(f"lock run at n = {n}: no summary line")
    fields = found[0].groups()
    reason = fields[0]
    if reason == "limit":
        raise SimulationError(f"lock run at n = {n}: no lock and no failure flag in {limit_cycles} cycles")
    if reason not in ("locked", "failed"):
        raise SimulationError(f"lock run at n = {n}: ended for an unknown reason {reason}")
    locked = reason == "locked"
    return {
        "lock_time_s": _number(fields[2], "lock time") if locked else None,
        "end_s": _number(fields[1], "end time"),
        "frequency_hz": _number(fields[4], "frequency"),
        "band": int(fields[5]),
        "cal_fail": fields[6] == "1",
        "lock_fail": fields[7] == "1",
        "locked": fields[8] == "1",
        "vctrl_v": _number(fields[9], "vctrl"),
        "assertions": int(fields[10]),
        "window_assertions": int(fields[11]),
        "band_assertions": int(fields[12]),
        "divide_assertions": int(fields[13]),
        "overlap_assertions": int(fields[14]),
        "apb_errors": int(fields[15]),
    }


def ring_frequency(params, band, vctrl):
    """The ring table at a vctrl, interpolated as the models do and clamped at the grid's ends."""
    ring = params["ring"]
    return float(numpy.interp(vctrl, ring["vctrl_v"], ring["frequency_hz"][band]))


def static_offset(params, vctrl):
    """The models' static offset at VCTRL: the width difference at which the pump's measured pair charge,
    interpolated in vctrl as the models do, is zero, less the detector's skew."""
    charge = params["pump"]["charge"]
    levels = charge["vctrl_v"]
    upper = int(numpy.clip(numpy.searchsorted(levels, vctrl), 1, len(levels) - 1))
    share = float(numpy.clip((vctrl - levels[upper - 1]) / (levels[upper] - levels[upper - 1]), 0.0, 1.0))
    widths = numpy.union1d(charge["width_s"][upper - 1], charge["width_s"][upper])
    total = ((1 - share) * numpy.interp(widths, charge["width_s"][upper - 1], charge["charge_c"][upper - 1])
             + share * numpy.interp(widths, charge["width_s"][upper], charge["charge_c"][upper]))
    crossing = numpy.nonzero((total[:-1] < 0) & (total[1:] >= 0))[0]
    if crossing.size != 1:
        raise ValueError(f"the pump's pair charge does not cross zero once at {vctrl} V")
    k = int(crossing[0])
    zero = widths[k] - total[k] * (widths[k + 1] - widths[k]) / (total[k + 1] - total[k])
    return float(zero - params["pfd"]["skew_s"])


def lock_vctrl(params, band, frequency):
    """vctrl at which a band runs at a frequency, from the same table."""
    ring = params["ring"]
    row = ring["frequency_hz"][band]
    if not row[0] <= frequency <= row[-1]:
        raise ValueError(f"band {band} does not reach {frequency:g} Hz")
    return float(numpy.interp(frequency, row, ring["vctrl_v"]))


def step_run(params, state, cycles, where, simulator="icarus", precision="1fs"):
    """Offsets (s) and ring frequencies (Hz) of each reference cycle, and the assertion count."""
    required = ("band", "n", "vin_v", "zero_v", "vctrl_v", "offset_s")
    missing = [key for key in required if key not in state]
    if missing:
        raise ValueError(f"state lacks {missing}")
    if "trim" in state and "ring_hz" in state:
        raise ValueError("give the ring's trim or its frequency, not both")
    if not isinstance(cycles, int) or cycles < 1:
        raise ValueError(f"cycles must be a positive integer, not {cycles!r}")
    band, n = int(state["band"]), int(state["n"])
    if not 0 <= band <= 15 or not 12 <= n <= 16:
        raise ValueError(f"band {band} or n {n} out of range")
    where = pathlib.Path(where).resolve()
    where.mkdir(parents=True, exist_ok=True)
    checked, path = write_params(params, where)
    values = {key: float(state[key]) for key in ("vin_v", "zero_v", "vctrl_v", "offset_s")}
    if "ring_hz" in state:
        scale = float(state["ring_hz"]) / ring_frequency(checked, band, values["vctrl_v"])
    else:
        scale = 1.0 + float(state.get("trim", 0.0))
    if not all(math.isfinite(value) for value in list(values.values()) + [scale]) or scale <= 0:
        raise ValueError(f"state is not finite or the ring's scale is not positive: {state}")

    sources = model_sources() + [SV / "step_harness.sv"]
    command = build(where, "step_harness", sources, simulator, precision,
                    [SV / "lint.vlt"] if simulator == "verilator" else ())
    output = _run(command + [f"+model_params={path}", f"+n={n}", f"+band={band}", f"+cycles={cycles}",
                             f"+in={values['vin_v']:.17g}", f"+zero={values['zero_v']:.17g}",
                             f"+control={values['vctrl_v']:.17g}", f"+scale={scale:.17g}",
                             f"+offset={values['offset_s']:.17g}"], where, "step run")
    (where / f"step_{precision}.log").write_text(output)
    return parse_step(output, cycles)


def parse_step(output, cycles):
    """Offsets, frequencies and assertion count of a step run's output."""
    summaries = [STEP_SUMMARY.fullmatch(line.strip()) for line in output.splitlines()
                 if line.startswith("step summary")]
    if len(summaries) != 1 or summaries[0] is None:
        raise SimulationError("step run: no summary line")
    summary = [int(value) for value in summaries[0].groups()]
    if summary[0] != cycles:
        raise SimulationError(f"step run: {summary[0]} cycles run, {cycles} asked")
    if summary[1] < cycles:
        raise SimulationError(f"step run: {summary[1]} feedback edges in {cycles} cycles")
    offsets, frequencies = [], []
    for line in output.splitlines():
        if line.startswith("cycle"):
            match = STEP_LINE.fullmatch(line.strip())
            if match is None:
                raise SimulationError(f"step run: unreadable line {line}")
            if int(match.group(1)) != len(offsets):
                raise SimulationError("step run: cycles out of order")
            offsets.append(_number(match.group(2), "offset"))
            frequencies.append(_number(match.group(3), "frequency"))
    if len(offsets) != cycles:
        raise SimulationError(f"step run: {len(offsets)} cycles printed, {cycles} asked")
    return {"offsets_s": numpy.array(offsets), "frequencies_hz": numpy.array(frequencies),
            "assertions": summary[2]}


def step(params, state, cycles, where, simulator="icarus"):
    """Feedback-minus-reference offset (s) of each reference cycle, with the loop closed at a fixed band
    and N from STATE: band, n, the filter's node voltages vin_v (C1), zero_v (C2) and vctrl_v, the
    first cycle's offset_s, and either the ring's relative trim or its frequency ring_hz at vctrl_v."""
    return step_run(params, state, cycles, where, simulator)["offsets_s"]


def charge_run(params, vout, offsets, where, simulator="icarus"):
    """The detector and pump models with the output held at VOUT, one feedback offset a reference cycle
    (OFFSETS, s): each cycle's width difference of the pulse pair (s) and charge (C)."""
    offsets = [float(offset) for offset in offsets]
    if len(offsets) < 2 or not all(math.isfinite(offset) for offset in offsets + [float(vout)]):
        raise ValueError("need two or more finite offsets and a finite level")
    where = pathlib.Path(where).resolve()
    where.mkdir(parents=True, exist_ok=True)
    _, path = write_params(params, where)
    listed = where / "offsets.txt"
    listed.write_text("".join(f"{offset:.17g}\n" for offset in offsets))
    sources = [SV / name for name in ("pll_model_pkg.sv", "pfd_model.sv", "cp_model.sv", "charge_harness.sv")]
    command = build(where, "charge_harness", sources, simulator)
    output = _run(command + [f"+model_params={path}", f"+offsets={listed}", f"+vout={float(vout):.17g}"], where, "charge run")
    (where / "charge.log").write_text(output)
    return parse_charge(output, len(offsets))


def parse_charge(output, cycles):
    """Width differences and charges of a charge run's cycles; a run that raised an assertion is refused."""
    summaries = [CHARGE_SUMMARY.fullmatch(line.strip()) for line in output.splitlines() if line.startswith("charge summary")]
    if len(summaries) != 1 or summaries[0] is None:
        raise SimulationError("charge run: no summary line")
    run, assertions = (int(value) for value in summaries[0].groups())
    if run != cycles:
        raise SimulationError(f"charge run: {run} cycles run, {cycles} asked")
    if assertions:
        raise SimulationError(f"charge run: the models raised {assertions} assertions")
    widths, charges = [], []
    for line in output.splitlines():
        if line.startswith("charge cycle"):
            match = CHARGE_LINE.fullmatch(line.strip())
            if match is None or int(match.group(1)) != len(charges):
                raise SimulationError(f"charge run: unreadable or out of order: {line}")
            widths.append(_number(match.group(3), "width"))
            charges.append(_number(match.group(4), "charge"))
    if len(charges) != cycles:
        raise SimulationError(f"charge run: {len(charges)} cycles printed, {cycles} asked")
    return {"width_s": numpy.array(widths), "charge_c": numpy.array(charges)}
