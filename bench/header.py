#!/usr/bin/env python3
"""Model lines for one corner of the kit, for runs outside signoff (sweeps, crossings)."""
import argparse
import os
import pathlib

COMBINED = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
PASSIVES = {"tt": ("nom", "typical"), "ss": ("high", "high"), "ff": ("low", "low"),
            "sf": ("nom", "typical"), "fs": ("nom", "typical")}


def header(process, vdd, temp, res=None, cap=None):
    res = res or PASSIVES[process][0]
    cap = cap or PASSIVES[process][0]
    rescap = {"nom": "typical", "high": "high", "low": "low"}
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    includes = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
                f"continuous/parameters_cap_{cap}.spice"]
    includes += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    includes += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
                 f"rescap/res_{rescap[res]}__cap_{rescap[cap]}.spice", f"rescap/res_{rescap[res]}__cap_{rescap[cap]}__lin.spice"]
    lines += [f".include {COMBINED / name}" for name in includes]
    lines += [f".temp {temp:g}", f".param vdd={vdd:g}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("process", choices=sorted(PASSIVES))
    parser.add_argument("vdd", type=float)
    parser.add_argument("temp", type=float)
    parser.add_argument("--res", choices=["nom", "high", "low"])
    parser.add_argument("--cap", choices=["nom", "high", "low"])
    args = parser.parse_args()
    print(header(args.process, args.vdd, args.temp, args.res, args.cap), end="")


if __name__ == "__main__":
    main()
