"""Parallel devices of an extracted cell merged: transistor fingers into one multi-finger
device each, capacitor units into one capacitor each.

Magic extracts every finger of a drawn device as a transistor of its own. Fingers
that share all four nets, the model, the length and the finger width are one
device of the kit with ng fingers, and simulate as such at a fraction of the
cost. Drain and source areas follow the nets they sit on, so a finger drawn the
other way round adds its drain area to the merged device's source. Dummy capacitor
units, drawn with both plates on one net, carry no charge and are left out, since each
cap_cmim is a node of its own in the simulation (its 55 mOhm series resistor). So are
the dummy transistors with all four terminals on one net, which cost a model evaluation
each and carry nothing.

The cap_cmim units on the same two plates are one capacitor: a rectangle of their summed
area and summed perimeter. The kit's cap_cmim is an area term and a sidewall term, so
the rectangle holds their capacitance exactly, and its mismatch, a relative sigma of 1%
over the square root of the area in um2, is that of the units' independent draws
together. The units' series resistors, 55 mOhm each, become one of 55 mOhm, against
switches of hundreds of ohms.

Magic's plain capacitors (wiring, fill and shields) are written with scale={cap_cpara},
the kit's parasitic factor of the corner (1.0 typical, 1.1 at wcs, 0.9 at bcs), which the
kit's own cparasitic subcircuit applies to its extracted values. The value stays a plain
number, which the sign-off and the project's capacitor readers take as the typical value.
"""

import argparse
import math
import sys
from pathlib import Path

from usvar.design.netlist import PARASITIC_FACTOR, value
from usvar.measure.records import MeasurementError

TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("ad", "as", "pd", "ps")


def _joined(text: str) -> list[str]:
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _format(number: float) -> str:
    return f"{number:.6g}"


def _parameters(fields: list[str], first: int) -> dict[str, str]:
    """The name=value fields of a device line from field first on, names in lower case."""
    parameters = {}
    for field in fields[first:]:
        name, separator, number = field.partition("=")
        if not separator:
            raise MeasurementError(f"{fields[0]}: '{field}' is not a parameter")
        parameters[name.lower()] = number
    return parameters


def merge(text: str) -> tuple[str, int, int]:
    """The netlist with parallel fingers merged, and the transistor counts before and after."""
    lines = _joined(text)
    devices, order, output = {}, [], []
    before = 0
    for line in lines:
        fields = line.split()
        model = fields[5].lower() if len(fields) > 5 and fields[0][:1] in "xX" else ""
        if model not in TRANSISTORS:
            output.append(line)
            continue
        before += 1
        drain, gate, source, bulk = fields[1:5]
        parameters = _parameters(fields, 6)
        for name in ("w", "l"):
            if name not in parameters:
                raise MeasurementError(f"{fields[0]} has no {name}")
        fingers = int(value(parameters.pop("ng", "1")))
        width = value(parameters.pop("w")) / fingers
        if parameters.pop("m", "1") not in ("1", "1.0"):
            raise MeasurementError(f"{fields[0]} has a multiplier, which an extraction does not give")
        areas = {name: value(parameters.pop(name, "0")) for name in SUMMED}
        first, second = sorted((drain, source))
        if (drain, source) != (first, second):
            areas = {"ad": areas["as"], "as": areas["ad"], "pd": areas["ps"], "ps": areas["pd"]}
        rest = tuple(sorted(parameters.items()))
        key = (model, gate, bulk, first, second, round(width * 1e9), rest)
        if key not in devices:
            devices[key] = {"name": fields[0], "fingers": 0, "width": width, **{name: 0.0 for name in SUMMED}}
            order.append(key)
            output.append(key)
        merged = devices[key]
        merged["fingers"] += fingers
        for name in SUMMED:
            merged[name] += areas[name]

    rendered = []
    for entry in output:
        if isinstance(entry, str):
            rendered.append(entry)
            continue
        model, gate, bulk, first, second, _, rest = entry
        merged = devices[entry]
        sizes = " ".join(f"{name}={_format(merged[name])}" for name in SUMMED)
        extra = "".join(f" {name}={number}" for name, number in rest)
        rendered.append(f"{merged['name']} {first} {gate} {second} {bulk} {model} {sizes} "
                        f"w={_format(merged['width'] * merged['fingers'])} ng={merged['fingers']}{extra}")
    return "\n".join(rendered) + "\n", before, len(order)


def drop_shorted(text: str) -> tuple[str, int]:
    """The netlist without the cap_cmim units whose plates are one net, and their count."""
    kept, dropped = [], 0
    for line in _joined(text):
        fields = line.split()
        if len(fields) > 3 and fields[0][:1] in "xX" and fields[3].lower() == "cap_cmim" \
                and fields[1].lower() == fields[2].lower():
            dropped += 1
            continue
        kept.append(line)
    return "\n".join(kept) + "\n", dropped


def drop_shorted_transistors(text: str) -> tuple[str, int]:
    """The netlist without the transistors whose four terminals are one net, and their count.

    Such a device is a dummy at the end of a matched row. With no voltage across any of its
    junctions or its gate it carries no charge, so it is left out as the dummy capacitor
    units are, and the sign-off's LVS drops it the same way.
    """
    kept, dropped = [], 0
    for line in _joined(text):
        fields = line.split()
        if len(fields) > 5 and fields[0][:1] in "xX" and fields[5].lower() in TRANSISTORS \
                and len({net.lower() for net in fields[1:5]}) == 1:
            dropped += 1
            continue
        kept.append(line)
    return "\n".join(kept) + "\n", dropped


def _unit(fields: list[str]) -> tuple[float, float]:
    """Width and length of a cap_cmim line in um."""
    parameters = _parameters(fields, 4)
    if "w" not in parameters or "l" not in parameters:
        raise MeasurementError(f"{fields[0]} has no w or no l")
    if set(parameters) - {"w", "l"}:
        raise MeasurementError(f"{fields[0]} has parameters other than w and l: {' '.join(sorted(set(parameters) - {'w', 'l'}))}")
    return value(parameters["w"]) * 1e6, value(parameters["l"]) * 1e6


def rectangle(area: float, perimeter: float) -> tuple[float, float]:
    """Width and length of the rectangle with this area and perimeter, the width the longer."""
    half = perimeter / 2
    discriminant = half * half - 4 * area
    if area <= 0 or discriminant < -1e-9 * half * half:
        raise MeasurementError(f"no rectangle has area {area:g} and perimeter {perimeter:g}")
    root = math.sqrt(max(discriminant, 0.0))
    return (half + root) / 2, (half - root) / 2


def merge_capacitors(text: str) -> tuple[str, int, int]:
    """The netlist with the cap_cmim units of each pair of plates made one, and the counts before and after.

    Each merged capacitor takes the place and the name of its first unit. Units within
    one subcircuit are merged, never across subcircuits.
    """
    output, groups = [], {}
    before = 0
    for line in _joined(text):
        fields = line.split()
        if fields and fields[0].lower().startswith(".subckt"):
            groups = {}
        if len(fields) > 3 and fields[0][:1] in "xX" and fields[3].lower() == "cap_cmim":
            before += 1
            width, length = _unit(fields)
            key = (fields[1], fields[2])
            if key not in groups:
                groups[key] = {"name": fields[0], "count": 0, "area": 0.0, "perimeter": 0.0, "line": line}
                output.append(groups[key])
            group = groups[key]
            group["count"] += 1
            group["area"] += width * length
            group["perimeter"] += 2 * (width + length)
            continue
        output.append(line)

    rendered, after = [], 0
    for entry in output:
        if isinstance(entry, str):
            rendered.append(entry)
            continue
        after += 1
        if entry["count"] == 1:
            rendered.append(entry["line"])
            continue
        width, length = rectangle(entry["area"], entry["perimeter"])
        top, bottom = entry["line"].split()[1:3]
        rendered.append(f"{entry['name']} {top} {bottom} cap_cmim w={width:.9g}u l={length:.9g}u")
    return "\n".join(rendered) + "\n", before, after


CORNER_SCALE = f"scale={PARASITIC_FACTOR}"
SCALED_NOTE = "* plain capacitors scaled by the kit's cap_cpara at the corner"


def corner_scaled(text: str) -> tuple[str, int]:
    """The netlist with every plain capacitor scaled by cap_cpara, and their count.

    A plain capacitor is a C line of two nodes and a value. Any other form is refused,
    so that no capacitor keeps its typical value at a wcs or bcs corner unseen.
    """
    lines, count = [], 0
    for number, line in enumerate(_joined(text)):
        fields = line.split()
        if fields and fields[0][:1] in "cC":
            if len(fields) != 4:
                raise MeasurementError(f"{fields[0]}: '{line}' is not a plain capacitor of two nodes and a value")
            value(fields[3])
            line = f"{line} {CORNER_SCALE}"
            count += 1
        lines.append(line)
        if number == 0 and line.startswith("*"):
            lines.append(SCALED_NOTE)
    return "\n".join(lines) + "\n", count


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m usvar.layout.extraction", description=__doc__)
    parser.add_argument("netlists", type=Path, nargs="+", help="extracted cells, one subcircuit each")
    parser.add_argument("--out", type=Path, required=True, help="folder for the merged netlists")
    parser.add_argument("--units", action="store_true",
                        help="keep each live capacitor unit a device of its own, as the record of make capacitor-merge needs")
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        for path in args.netlists:
            text, before, after = merge(path.read_text())
            if after == 0:
                raise MeasurementError(f"{path} holds no transistor of the kit")
            text, dummies = drop_shorted(text)
            text, shorted = drop_shorted_transistors(text)
            units = capacitors = 0
            if not args.units:
                text, units, capacitors = merge_capacitors(text)
            text, scaled = corner_scaled(text)
            (args.out / path.name).write_text(text)
            print(f"{path.name}: {before} extracted transistors merged into {after}"
                  + (f", {shorted} of them dummies with every terminal on one net, left out" if shorted else "")
                  + (f", {dummies} dummy capacitor units left out" if dummies else "")
                  + (f", {units} capacitor units merged into {capacitors}" if units else "")
                  + f", {scaled} plain capacitors scaled by cap_cpara")
    except (OSError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
