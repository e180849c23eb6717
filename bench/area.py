"""Area estimate of the analog core from its netlist, device by device, and of the logic from Yosys."""
import re

# footprint of one device, um: contacted diffusion each side of a gate, a MIM
# capacitor's spacing, a resistor's contact heads and implant enclosure
GATE_ENDS = 0.55
GATE_SIDES = 0.25
MIM_SPACING = 0.5
RESISTOR_SIDES = 0.3
RESISTOR_HEADS = 2.2

# wiring, wells, guard rings and spacing between devices
ANALOG_FACTOR = 2.0
# placement density of the synthesised logic
LOGIC_UTILISATION = 0.6


class AreaError(ValueError):
    pass


def _joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Each .subckt by name: its port names and its instance lines."""
    found, current = {}, None
    for line in _joined(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise AreaError(f"subcircuit without a name: {line!r}")
            current = words[1].lower()
            found[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            found[current].append(words)
    return found


def _parameters(words):
    values = {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            try:
                values[key.lower()] = float(value)
            except ValueError:
                raise AreaError(f"unreadable value {word!r}") from None
    return values


def _count(values):
    count = values.get("mult", 1.0)
    if "m" in values and values.get("m") != count:
        count *= values["m"]
    return count


def device_area(model, values):
    """Footprint in um2 of one kit device line's model and W, L, MF, mult."""
    model = model.lower()
    if model.startswith("sky130_fd_pr__") and ("fet" in model):
        if "w" not in values or "l" not in values:
            raise AreaError(f"{model} without W or L")
        fingers = values.get("nf", 1.0)
        return (values["l"] + 2 * GATE_ENDS) * fingers * (values["w"] / fingers + 2 * GATE_SIDES) * _count(values)
    if model.startswith("sky130_fd_pr__cap_mim"):
        if "w" not in values or "l" not in values:
            raise AreaError(f"{model} without W or L")
        # xschem writes MF again as m, which is the multiplier ngspice applies
        return (values["w"] + 2 * MIM_SPACING) * (values["l"] + 2 * MIM_SPACING) * _count(values)
    if model.startswith("sky130_fd_pr__res"):
        # an extracted resistor of fixed width carries it in its name (res_high_po_0p35)
        fixed = re.fullmatch(r"sky130_fd_pr__res_\w+_(\d+)p(\d+)", model)
        if fixed and "w" not in values:
            values = {**values, "w": float(f"{fixed.group(1)}.{fixed.group(2)}")}
        if "w" not in values or "l" not in values:
            raise AreaError(f"{model} without W or L")
        return (values["w"] + 2 * RESISTOR_SIDES) * (values["l"] + 2 * RESISTOR_HEADS) * _count(values)
    return None


def device_total(text, top):
    """Summed device footprint under TOP, with every instance expanded; a subcircuit that is neither
    defined nor a kit device is an error."""
    cells = subcircuits(text)
    if top.lower() not in cells:
        raise AreaError(f"no subcircuit {top}")
    memo = {}

    def total(name, stack):
        if name in memo:
            return memo[name]
        if name in stack:
            raise AreaError(f"recursive subcircuit {name}")
        area = 0.0
        for words in cells[name]:
            kind = words[0][0].lower()
            if kind in "cr":
                continue  # wire estimates and bench parts, not drawn devices
            if kind != "x":
                continue
            values = _parameters(words)
            plain = [word for word in words[1:] if "=" not in word]
            if not plain:
                raise AreaError(f"instance without a model: {' '.join(words)}")
            model = plain[-1].lower()
            own = device_area(model, values)
            if own is not None:
                area += own
            elif model in cells:
                area += total(model, stack | {name}) * _count(values)
            elif model.startswith("sky130_fd_sc_hd__"):
                continue  # lane loads belong to the lanes
            else:
                raise AreaError(f"{name}: unknown subcircuit or device {model}")
        memo[name] = area
        return area

    return total(top.lower(), frozenset())


def logic_area(yosys_log):
    """Chip area of the mapped logic from the last 'Chip area' line of a Yosys stat."""
    found = re.findall(r"Chip area for (?:top )?module '?\\?\S*?'?:\s*([0-9.]+)", yosys_log)
    if not found:
        found = re.findall(r"Chip area\s*:?\s*([0-9.]+)", yosys_log)
    if not found:
        raise AreaError("no chip area in the Yosys log")
    return float(found[-1])


def estimate(text, top, logic_cells_um2):
    analog = device_total(text, top) * ANALOG_FACTOR
    logic = logic_cells_um2 / LOGIC_UTILISATION
    return {"analog_um2": analog, "logic_um2": logic, "area_estimate_um2": analog + logic}
