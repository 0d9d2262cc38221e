"""Capacitors of a SPICE netlist, read from its subcircuits."""

import re
from collections import defaultdict
from dataclasses import dataclass

from usvar.measure.records import MeasurementError

SCALES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkg])?[a-z]*$")


def value(text: str) -> float:
    """A SPICE number with its scale suffix, such as 14.8u or 145.8f."""
    match = NUMBER.match(text.lower())
    if not match:
        raise MeasurementError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SCALES.get(match.group(2) or "", 1.0)


@dataclass(frozen=True)
class Subcircuit:
    ports: list[str]
    lines: list[list[str]]


def subcircuits(text: str) -> dict[str, Subcircuit]:
    """Ports and element lines of every subcircuit, in lower case, with continuations joined."""
    joined = []
    for line in text.lower().splitlines():
        line = line.split("$")[0].split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    cells, current = {}, None
    for line in joined:
        fields = line.split()
        if fields[0] == ".subckt":
            current = fields[1]
            cells[current] = Subcircuit([field for field in fields[2:] if "=" not in field], [])
        elif fields[0] == ".ends":
            current = None
        elif current is not None:
            cells[current].lines.append(fields)
    return cells


def _nodes_and_parameters(fields: list[str]) -> tuple[list[str], dict[str, str]]:
    parameters = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
    return [field for field in fields[1:] if "=" not in field], parameters


def mim_units(cells: dict[str, Subcircuit], name: str) -> dict[tuple[str, str], list[tuple[float, float]]]:
    """Every cap_cmim of a cell by its (top, bottom) nets, as (w, l) in um, through its subcircuits."""
    if name not in cells:
        raise MeasurementError(f"the netlist has no subcircuit {name}")
    units = defaultdict(list)
    for fields in cells[name].lines:
        if not fields[0].startswith("x"):
            continue
        nodes, parameters = _nodes_and_parameters(fields)
        model = nodes.pop()
        if model == "cap_cmim":
            if len(nodes) != 2 or "w" not in parameters or "l" not in parameters:
                raise MeasurementError(f"{name}: cap_cmim {fields[0]} has no plates or no size")
            if "m" in parameters and value(parameters["m"]) != 1:
                raise MeasurementError(f"{name}: cap_cmim {fields[0]} uses m, which shares one mismatch draw")
            units[tuple(nodes)].append((value(parameters["w"]) * 1e6, value(parameters["l"]) * 1e6))
        elif model in cells:
            mapping = dict(zip(cells[model].ports, nodes))
            for (top, bottom), inner in mim_units(cells, model).items():
                if top in mapping and bottom in mapping:
                    units[(mapping[top], mapping[bottom])].extend(inner)
    return dict(units)


# the kit's parasitic factor at the corner, as an extracted plain capacitor's scale names it
PARASITIC_FACTOR = "{cap_cpara}"


def plain_capacitance(fields: list[str], cpara: float = 1.0) -> float:
    """A plain capacitor's value in F, times cpara where it carries scale={cap_cpara}."""
    nodes, parameters = _nodes_and_parameters(fields)
    if len(nodes) != 3 or set(parameters) - {"scale"}:
        raise MeasurementError(f"{fields[0]}: '{' '.join(fields)}' is not a plain capacitor of two nodes and a value")
    scale = parameters.get("scale")
    if scale is None:
        return value(nodes[2])
    if scale != PARASITIC_FACTOR:
        raise MeasurementError(f"{fields[0]} is scaled by '{scale}', where only {PARASITIC_FACTOR} is read")
    return value(nodes[2]) * cpara


def grounded_capacitors(cells: dict[str, Subcircuit], name: str, ground: str = "vss",
                        cpara: float = 1.0) -> dict[str, float]:
    """Plain capacitors from a net of a cell to its ground port, in F, at the corner's cap_cpara."""
    if name not in cells:
        raise MeasurementError(f"the netlist has no subcircuit {name}")
    totals = defaultdict(float)
    for fields in cells[name].lines:
        if fields[0].startswith("c"):
            if len(fields) < 4:
                raise MeasurementError(f"{name}: '{' '.join(fields)}' has no value")
            first, second = fields[1], fields[2]
            if second == ground:
                totals[first] += plain_capacitance(fields, cpara)
            elif first == ground:
                totals[second] += plain_capacitance(fields, cpara)
    return dict(totals)
