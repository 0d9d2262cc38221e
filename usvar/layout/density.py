"""Densities of the drawn cells under the kit's density deck, and their sum over the cells' summed area."""

import argparse
import re
import sys
from pathlib import Path

from usvar.measure.records import MeasurementError

# the layers that the kit's deck judges, in its order
LAYERS = ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2", "LBE")

AREA = re.compile(r"Total area of the design is ([0-9.]+) um\^2")
DENSITY = re.compile(r"\b(\w+)\s+Density % =\s*([0-9.]+)%\s+\[(Min = ([0-9.]+)%)?,?\s*(Max = ([0-9.]+)%)?\]")


def read(text: str, source: str = "deck output") -> dict:
    """The cell's area (um2) and each layer's density, minimum and maximum (fractions) from
    one run of the kit's deck. A layer the deck did not print, or printed twice, fails."""
    areas = AREA.findall(text)
    if len(areas) != 1 or float(areas[0]) <= 0:
        raise MeasurementError(f"{source}: no single design area")
    layers = {}
    for line in text.splitlines():
        if "Density % =" not in line:
            continue
        found = DENSITY.search(line)
        if not found or found.group(1) not in LAYERS:
            raise MeasurementError(f"{source}: density line not understood: {line.strip()}")
        name = found.group(1)
        if name in layers:
            raise MeasurementError(f"{source}: {name} printed twice")
        layers[name] = {"density": float(found.group(2)) / 100,
                        "min": float(found.group(4)) / 100 if found.group(4) else None,
                        "max": float(found.group(6)) / 100 if found.group(6) else None}
    missing = [name for name in LAYERS if name not in layers]
    if missing:
        raise MeasurementError(f"{source}: no density of {', '.join(missing)}")
    return {"area": float(areas[0]), "layers": layers}


def summed(cells: list[dict]) -> dict:
    """Each layer's density over the cells' summed area, each cell weighted by its box area and
    by how many times the IP holds it, with the kit's limits, which every run must agree on."""
    total = sum(cell["count"] * cell["area"] for cell in cells)
    result = {}
    for name in LAYERS:
        limits = {(cell["layers"][name]["min"], cell["layers"][name]["max"]) for cell in cells}
        if len(limits) != 1:
            raise MeasurementError(f"{name}: the runs disagree on the kit's limits")
        low, high = limits.pop()
        area = sum(cell["count"] * cell["area"] * cell["layers"][name]["density"] for cell in cells)
        result[name] = {"density": area / total, "min": low, "max": high}
    return {"area": total, "layers": result}


def argument(text: str) -> tuple[str, int, Path]:
    try:
        name, count, path = text.split(":", 2)
        count = int(count)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text}: give CELL:COUNT:FILE") from None
    if count < 1:
        raise argparse.ArgumentTypeError(f"{text}: a cell is held at least once")
    return name, count, Path(path)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m usvar.layout.density", description=__doc__)
    parser.add_argument("runs", type=argument, nargs="+",
                        help="CELL:COUNT:FILE, the kit's deck output on one cell and how many times the IP holds the cell")
    args = parser.parse_args(argv)
    try:
        cells = []
        for name, count, path in args.runs:
            cells.append({"name": name, "count": count, **read(path.read_text(), str(path))})
        total = summed(cells)
    except (OSError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print(f"{'cell':<15} {'count':>5} {'area_um2':>10} " + " ".join(f"{name:>9}" for name in LAYERS))
    for cell in cells:
        print(f"{cell['name']:<15} {cell['count']:>5} {cell['area']:>10.0f} "
              + " ".join(f"{100 * cell['layers'][name]['density']:>8.2f}%" for name in LAYERS))
    print(f"{'sum':<15} {'':>5} {total['area']:>10.0f} "
          + " ".join(f"{100 * total['layers'][name]['density']:>8.2f}%" for name in LAYERS))
    print()
    status = 0
    for name in LAYERS:
        layer = total["layers"][name]
        parts = []
        if layer["min"] is not None:
            met = layer["density"] >= layer["min"]
            status |= 0 if met else 1
            short = (layer["min"] - layer["density"]) * total["area"]
            parts.append(f"minimum {100 * layer['min']:g}% {'met' if met else f'missed by {short:.0f} um2'}")
        if layer["max"] is not None:
            over = layer["density"] > layer["max"]
            parts.append(f"maximum {100 * layer['max']:g}% {'exceeded' if over else 'kept'} (judged over the macro)")
        print(f"sum {name}: {100 * layer['density']:.2f}%, " + ", ".join(parts))
    return status


if __name__ == "__main__":
    raise SystemExit(main())
