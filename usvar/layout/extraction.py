"""Parallel transistor fingers of an extracted cell merged into one multi-finger device each.

Magic extracts every finger of a drawn device as a transistor of its own. Fingers
that share all four nets, the model, the length and the finger width are one
device of the kit with ng fingers, and simulate as such at a fraction of the
cost. Drain and source areas follow the nets they sit on, so a finger drawn the
other way round adds its drain area to the merged device's source. Dummy capacitor
units, drawn with both plates on one net, carry no charge and are left out, since each
cap_cmim is a node of its own in the simulation.
"""

import argparse
import sys
from pathlib import Path

from usvar.design.netlist import value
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
        parameters = {}
        for field in fields[6:]:
            name, separator, number = field.partition("=")
            if not separator:
                raise MeasurementError(f"{fields[0]}: '{field}' is not a parameter")
            parameters[name.lower()] = number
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


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m usvar.layout.extraction", description=__doc__)
    parser.add_argument("netlists", type=Path, nargs="+", help="extracted cells, one subcircuit each")
    parser.add_argument("--out", type=Path, required=True, help="folder for the merged netlists")
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        for path in args.netlists:
            text, before, after = merge(path.read_text())
            if after == 0:
                raise MeasurementError(f"{path} holds no transistor of the kit")
            text, dummies = drop_shorted(text)
            (args.out / path.name).write_text(text)
            print(f"{path.name}: {before} extracted transistors merged into {after}"
                  + (f", {dummies} dummy capacitor units left out" if dummies else ""))
    except (OSError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
