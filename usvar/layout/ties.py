"""Worst distance from any part of a device's active to a tie, read from a layout's own layers."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

from usvar.measure.records import MeasurementError

# kit latch-up rules LU.a and LU.b, which the kit's deck checks only for shapes with no
# part within reach
LIMIT_UM = 20.0

LAYERS = {"Activ": (1, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0)}
SIDES = 256
RESOLUTION_UM = 0.001


def read(path: Path) -> tuple[db.Layout, db.Cell]:
    if not path.is_file():
        raise MeasurementError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasurementError(f"{path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MeasurementError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def layers(layout: db.Layout, cell: db.Cell) -> dict[str, db.Region]:
    found = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        found[name] = region.merged()
    return found


def disc(radius: int) -> db.Polygon:
    """Polygon inscribed in a circle, so the grown ties never reach farther than the radius."""
    points = [db.Point(int(radius * math.cos(2 * math.pi * i / SIDES)),
                       int(radius * math.sin(2 * math.pi * i / SIDES))) for i in range(SIDES)]
    return db.Polygon(points)


def grown(ties: db.Region, radius: int) -> db.Region:
    if radius <= 0:
        return ties.dup()
    return ties.minkowski_sum(disc(radius)).merged()


def farthest(actives: db.Region, ties: db.Region, dbu: float) -> tuple[float, tuple[float, float], db.Box]:
    """Worst distance (um) from a point of the actives to the ties, that point, and its active's box.

    The ties are grown by a disc until they cover every active, and the farthest point is
    what is left just short of that radius.
    """
    if ties.is_empty():
        raise MeasurementError("no tie within reach of the active")
    step = int(round(RESOLUTION_UM / dbu))
    low, high = 0, step
    while not (actives - grown(ties, high)).is_empty():
        low, high = high, high * 2
        if high * dbu > 1e4:
            raise MeasurementError("active more than 10 mm from every tie")
    while high - low > step:
        middle = (low + high) // 2
        if (actives - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    left = actives - grown(ties, low)
    if left.is_empty():
        return 0.0, (0.0, 0.0), actives.bbox()

    # Mirrored devices leave one piece each, so the place is that of the largest piece.
    piece = max(left.each(), key=lambda polygon: (polygon.area(), -polygon.bbox().left))
    centre = piece.bbox().center()
    shape = actives.interacting(db.Region(piece)).bbox()
    return high * dbu, (centre.x * dbu, centre.y * dbu), shape


def measure(path: Path) -> list[dict]:
    """One row per kind of device active: the worst distance to its tie and where it lies."""
    layout, cell = read(path)
    found = layers(layout, cell)
    if found["Activ"].is_empty():
        raise MeasurementError(f"{path}: no active")
    dbu = layout.dbu
    contacted = found["Activ"].interacting(found["Cont"])
    wells = found["NWell"]
    n_plus = found["Activ"] - found["pSD"] - wells
    p_plus = (found["Activ"] & found["pSD"] & wells).merged()
    substrate_ties = (contacted & found["pSD"]) - wells
    well_ties = (contacted - found["pSD"]) & wells

    rows = []
    if not n_plus.is_empty():
        rows.append(("N+ in substrate", farthest(n_plus, substrate_ties, dbu)))
    if not p_plus.is_empty():
        # A tie serves only the actives of its own well.
        worst = None
        for well in wells.each():
            inside = db.Region(well)
            actives = p_plus & inside
            if actives.is_empty():
                continue
            ties = well_ties & inside
            if ties.is_empty():
                box = actives.bbox()
                raise MeasurementError(
                    f"{path}: n-well at ({box.left * dbu:g}, {box.bottom * dbu:g}) has P+ active and no tie")
            result = farthest(actives, ties, dbu)
            if worst is None or result[0] > worst[0]:
                worst = result
        rows.append(("P+ in n-well", worst))
    if not rows:
        raise MeasurementError(f"{path}: no device active")
    return [{"cell": cell.name, "active": kind, "worst_um": distance, "at": point,
             "shape": (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)}
            for kind, (distance, point, box) in rows]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m usvar.layout.ties", description=__doc__.splitlines()[0])
    parser.add_argument("layouts", type=Path, nargs="+")
    args = parser.parse_args(argv)
    try:
        rows = [row for path in args.layouts for row in measure(path)]
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print(f"{'cell':<15} {'active':<16} {'worst_um':>9}  {'farthest point (um)':<22} {'active shape (um)':<36} status")
    status = 0
    for row in rows:
        met = row["worst_um"] <= LIMIT_UM
        status |= 0 if met else 1
        x, y = row["at"]
        left, bottom, right, top = row["shape"]
        print(f"{row['cell']:<15} {row['active']:<16} {row['worst_um']:>9.3f}  {f'({x:.2f}, {y:.2f})':<22} "
              f"{f'({left:.2f}, {bottom:.2f}) to ({right:.2f}, {top:.2f})':<36} "
              f"{'met' if met else 'missed'} (at most {LIMIT_UM:g})")
    return status


if __name__ == "__main__":
    raise SystemExit(main())
