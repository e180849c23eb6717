#!/usr/bin/env python3
"""Fitted parameters of one corner, checked and written as the real-number models' data file."""
import argparse
import json
import math
import pathlib

BANDS = 16
GRID_MAX = 32
FORMAT = 2
CHARGE_LEVELS_MAX = 8

# frequency written for every point of a band that was not fitted; the ring model refuses it
UNFITTED = 0.0

SCALARS = {
    "ring": ["pole_hz", "start_s"],
    "bias": ["vmid_v", "start_s", "fast_error", "slow_tau_s"],
    "pump": ["tail_fraction", "preset_ohm", "leak_a"],
    "pfd": ["reset_s", "delay_s", "skew_s", "window_s"],
    "divider": ["latency_s"],
    "filter": ["c1_f", "c2_f", "c3_f", "r2_ohm", "r3_ohm", "port_f"],
}

POSITIVE = ["reference_hz", "corner.vdd", "ring.pole_hz", "bias.vmid_v", "bias.slow_tau_s",
            "pump.preset_ohm", "pfd.reset_s", "pfd.window_s", "filter.c1_f", "filter.c2_f",
            "filter.c3_f", "filter.r2_ohm", "filter.r3_ohm"]
NOT_NEGATIVE = ["ring.start_s", "bias.start_s", "pfd.delay_s",
                "divider.latency_s", "filter.port_f"]


class ParameterError(ValueError):
    pass


def _refuse_constant(name):
    raise ParameterError(f"non-finite value {name}")


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{where}: not a number: {value!r}")
    if not math.isfinite(value):
        raise ParameterError(f"{where}: not finite: {value!r}")
    return float(value)


def _section(data, name):
    if name not in data:
        raise ParameterError(f"missing key {name}")
    if not isinstance(data[name], dict):
        raise ParameterError(f"{name}: not an object")
    return data[name]


def _grid(values, where):
    if not isinstance(values, list) or len(values) < 2 or len(values) > GRID_MAX:
        raise ParameterError(f"{where}: needs 2 to {GRID_MAX} values")
    grid = [_number(value, f"{where}[{index}]") for index, value in enumerate(values)]
    if any(later <= earlier for earlier, later in zip(grid, grid[1:])):
        raise ParameterError(f"{where}: not increasing")
    return grid


def _row(values, size, where):
    if not isinstance(values, list) or len(values) != size:
        raise ParameterError(f"{where}: needs {size} values, one a grid point")
    row = [_number(value, f"{where}[{index}]") for index, value in enumerate(values)]
    if any(value <= 0 for value in row):
        raise ParameterError(f"{where}: values must be positive")
    return row


def _lookup(data, dotted):
    value = data
    for part in dotted.split("."):
        value = value[part]
    return value


def validate(data):
    """The corner's parameters with every key checked, as plain floats."""
    if not isinstance(data, dict):
        raise ParameterError("parameters: not an object")
    corner = _section(data, "corner")
    for key in ("name", "process"):
        if not isinstance(corner.get(key), str) or not corner[key]:
            raise ParameterError(f"corner.{key}: missing or not a name")
    result = {"corner": {"name": corner["name"], "process": corner["process"],
                         "vdd": _number(corner.get("vdd"), "corner.vdd"),
                         "temp": _number(corner.get("temp"), "corner.temp")}}
    if "reference_hz" not in data:
        raise ParameterError("missing key reference_hz")
    result["reference_hz"] = _number(data["reference_hz"], "reference_hz")

    for name, keys in SCALARS.items():
        section = _section(data, name)
        result[name] = {}
        for key in keys:
            if key not in section:
                raise ParameterError(f"missing key {name}.{key}")
            result[name][key] = _number(section[key], f"{name}.{key}")

    ring = data["ring"]
    for key in ("vctrl_v", "frequency_hz"):
        if key not in ring:
            raise ParameterError(f"missing key ring.{key}")
    grid = _grid(ring["vctrl_v"], "ring.vctrl_v")
    rows = ring["frequency_hz"]
    if not isinstance(rows, list) or len(rows) != BANDS:
        raise ParameterError(f"ring.frequency_hz: needs {BANDS} rows, one a band")
    result["ring"]["vctrl_v"] = grid
    # a band that was not fitted has the row null
    result["ring"]["frequency_hz"] = [None if row is None else _row(row, len(grid), f"ring.frequency_hz[{band}]")
                                      for band, row in enumerate(rows)]
    if not fitted_bands(result):
        raise ParameterError("ring.frequency_hz: no band is fitted")

    pump = data["pump"]
    for key in ("vctrl_v", "up_a", "down_a"):
        if key not in pump:
            raise ParameterError(f"missing key pump.{key}")
    grid = _grid(pump["vctrl_v"], "pump.vctrl_v")
    result["pump"]["vctrl_v"] = grid
    for key in ("up_a", "down_a"):
        result["pump"][key] = _row(pump[key], len(grid), f"pump.{key}")
    result["pump"]["charge"] = _charge(pump.get("charge"))

    for key in POSITIVE:
        if _lookup(result, key) <= 0:
            raise ParameterError(f"{key}: must be positive")
    for key in NOT_NEGATIVE:
        if _lookup(result, key) < 0:
            raise ParameterError(f"{key}: must not be negative")
    if abs(result["pump"]["tail_fraction"]) >= 1:
        raise ParameterError("pump.tail_fraction: must lie within -1 and 1")
    if abs(result["bias"]["fast_error"]) >= 1:
        raise ParameterError("bias.fast_error: must lie within -1 and 1")
    if result["pfd"]["window_s"] <= result["pfd"]["reset_s"]:
        raise ParameterError("pfd.window_s: must exceed the reset pulse")
    if abs(result["pfd"]["skew_s"]) > 2 * result["pfd"]["delay_s"]:
        raise ParameterError("pfd.skew_s: either delay would be negative")
    return result


def _charge(charge):
    """The pump's measured charge per pulse pair: levels, and at each the width differences and charges."""
    if not isinstance(charge, dict):
        raise ParameterError("missing key pump.charge")
    for key in ("vctrl_v", "width_s", "charge_c"):
        if key not in charge:
            raise ParameterError(f"missing key pump.charge.{key}")
    levels = _grid(charge["vctrl_v"], "pump.charge.vctrl_v")
    if len(levels) > CHARGE_LEVELS_MAX:
        raise ParameterError(f"pump.charge.vctrl_v: at most {CHARGE_LEVELS_MAX} levels")
    widths, charges = charge["width_s"], charge["charge_c"]
    if not isinstance(widths, list) or not isinstance(charges, list) or len(widths) != len(levels) or len(charges) != len(levels):
        raise ParameterError("pump.charge: width_s and charge_c need one row a level")
    width_rows = [_grid(row, f"pump.charge.width_s[{index}]") for index, row in enumerate(widths)]
    charge_rows = []
    for index, row in enumerate(charges):
        if not isinstance(row, list) or len(row) != len(width_rows[index]):
            raise ParameterError(f"pump.charge.charge_c[{index}]: needs one value a width")
        values = [_number(value, f"pump.charge.charge_c[{index}][{point}]") for point, value in enumerate(row)]
        if not values[0] < 0 < values[-1]:
            raise ParameterError(f"pump.charge.charge_c[{index}]: must run from negative to positive")
        charge_rows.append(values)
    return {"vctrl_v": levels, "width_s": width_rows, "charge_c": charge_rows}


def load(source):
    """Checked parameters from a JSON file, a JSON string's path, or an already parsed dict."""
    if isinstance(source, dict):
        return validate(source)
    path = pathlib.Path(source)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"{path}: {error}") from error
    try:
        data = json.loads(text, parse_constant=_refuse_constant)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: {error}") from error
    return validate(data)


def fitted_bands(params):
    """Bands whose ring row was fitted."""
    return [band for band, row in enumerate(params["ring"]["frequency_hz"]) if row is not None]


def lines(params):
    """The data file as name value lines, in the order the models read them."""
    out = [("format", FORMAT), ("reference_hz", params["reference_hz"]), ("vdd_v", params["corner"]["vdd"])]
    ring = params["ring"]
    out.append(("ring.points", len(ring["vctrl_v"])))
    out += [(f"ring.vctrl_v.{index}", value) for index, value in enumerate(ring["vctrl_v"])]
    for band, row in enumerate(ring["frequency_hz"]):
        row = row if row is not None else [UNFITTED] * len(ring["vctrl_v"])
        out += [(f"ring.frequency_hz.{band}.{index}", value) for index, value in enumerate(row)]
    out += [("ring.pole_hz", ring["pole_hz"]), ("ring.start_s", ring["start_s"])]
    out += [(f"bias.{key}", params["bias"][key]) for key in SCALARS["bias"]]
    pump = params["pump"]
    out.append(("pump.points", len(pump["vctrl_v"])))
    for key in ("vctrl_v", "up_a", "down_a"):
        out += [(f"pump.{key}.{index}", value) for index, value in enumerate(pump[key])]
    out += [(f"pump.{key}", pump[key]) for key in SCALARS["pump"]]
    charge = pump["charge"]
    out.append(("pump.charge.levels", len(charge["vctrl_v"])))
    out += [(f"pump.charge.points.{level}", len(row)) for level, row in enumerate(charge["width_s"])]
    out += [(f"pump.charge.vctrl_v.{level}", value) for level, value in enumerate(charge["vctrl_v"])]
    for key in ("width_s", "charge_c"):
        out += [(f"pump.charge.{key}.{level}.{point}", value)
                for level, row in enumerate(charge[key]) for point, value in enumerate(row)]
    out += [(f"pfd.{key}", params["pfd"][key]) for key in SCALARS["pfd"]]
    out += [(f"divider.{key}", params["divider"][key]) for key in SCALARS["divider"]]
    out += [(f"filter.{key}", params["filter"][key]) for key in SCALARS["filter"]]
    out.append(("end", 1))
    return out


def write(params, path, source="a parameter set"):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = [f"# written by model/sv_params.py from {source}"]
    unfitted = [band for band in range(BANDS) if band not in fitted_bands(params)]
    if unfitted:
        text.append(f"# ring rows of bands {' '.join(map(str, unfitted))} were not fitted: written as {UNFITTED:g}, "
                    "and the ring model runs no edges in them")
    text += [f"{name} {float(value):.17g}" for name, value in lines(params)]
    path.write_text("\n".join(text) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="check a corner's fitted parameters and write the models' data file")
    parser.add_argument("json")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    write(load(args.json), args.output, args.json)


if __name__ == "__main__":
    main()
