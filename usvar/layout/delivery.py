"""The macro's delivery copy: the signed-off GDS with the kit's nofill shapes over its outline."""

import argparse
import hashlib
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from usvar.measure.records import MeasurementError

# nofill (datatype 23) of each layer that the kit's filler fills
NOFILL = {"Activ": 1, "GatPoly": 5, "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
          "TopMetal1": 126, "TopMetal2": 134}
DATATYPE = 23
# The kit's GFil.i caps a GatPoly nofill shape at 400 um a side, and abutting tiles merge, so
# the GatPoly nofill is cut into tiles with 1 um gaps. A gap that narrow takes no GatPoly fill
# piece (1.4 by 5 um), and the Activ nofill over the whole outline keeps the filler out of it too.
TILE_LIMIT = 400.0
TILE_GAP = 1.0

CAPACITOR = re.compile(r"^C\S*\s+\S+\s+\S+\s+(\S+)")


def tiles(box: db.Box, dbu: float, limit: float = TILE_LIMIT, gap: float = TILE_GAP) -> list[db.Box]:
    """Boxes that cover box but for gaps of gap um between them, each at most limit um a side."""
    step, space = round(limit / dbu), round(gap / dbu)
    found = []
    columns = -(-(box.width() + space) // (step + space))
    rows = -(-(box.height() + space) // (step + space))
    for i in range(columns):
        for j in range(rows):
            left = box.left + i * (box.width() + space) // columns
            right = box.left + (i + 1) * (box.width() + space) // columns - space
            bottom = box.bottom + j * (box.height() + space) // rows
            top = box.bottom + (j + 1) * (box.height() + space) // rows - space
            found.append(db.Box(left // 5 * 5, bottom // 5 * 5, right // 5 * 5, top // 5 * 5))
    return found


def nofill_shapes(box: db.Box, dbu: float) -> dict[str, list[db.Box]]:
    """The nofill shapes of each layer over the outline box."""
    shapes = {name: [box] for name in NOFILL}
    shapes["GatPoly"] = tiles(box, dbu)
    return shapes


def nofill_layers(layout: db.Layout) -> list[int]:
    return [index for index in layout.layer_indexes() if layout.get_info(index).datatype == DATATYPE]


def read_gds(path: Path) -> db.Layout:
    if not path.is_file():
        raise MeasurementError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasurementError(f"{path}: not a readable GDS ({error})") from None
    return layout


def read_top(path: Path, cell: str) -> db.Layout:
    layout = read_gds(path)
    tops = [top.name for top in layout.top_cells()]
    if tops != [cell]:
        raise MeasurementError(f"{path}: top cells {tops}, expected {cell} alone")
    return layout


def capacitance(path: Path) -> float:
    """Sum of every plain capacitor of a netlist (F). A netlist without one, or a value that is
    not a number, fails."""
    if not path.is_file():
        raise MeasurementError(f"{path}: no such netlist")
    total, count = 0.0, 0
    for line in path.read_text().splitlines():
        if not line.startswith("C"):
            continue
        found = CAPACITOR.match(line)
        try:
            value = float(found.group(1)) if found else None
        except ValueError:
            value = None
        if value is None:
            raise MeasurementError(f"{path}: capacitor not understood: {line.strip()}")
        total += value
        count += 1
    if count == 0:
        raise MeasurementError(f"{path}: no capacitor")
    return total


def digest(path: Path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()


def write_copy(source: Path, out: Path, cell: str) -> dict[str, int]:
    """Write the copy with nofill over the top cell's box; the number of nofill shapes of each layer."""
    layout = read_top(source, cell)
    if any(not layout.top_cell().begin_shapes_rec(index).at_end() for index in nofill_layers(layout)):
        raise MeasurementError(f"{source}: already carries nofill, which Magic would read as layers of its own")
    top = layout.top_cell()
    counts = {}
    for name, shapes in nofill_shapes(top.bbox(), layout.dbu).items():
        target = top.shapes(layout.layer(NOFILL[name], DATATYPE))
        for box in shapes:
            target.insert(box)
        counts[name] = len(shapes)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return counts


def same_but_nofill(source: Path, copy: Path, cell: str) -> None:
    """Fail unless the copy, with its nofill layers taken out, equals the source shape for shape."""
    original, delivered = read_top(source, cell), read_top(copy, cell)
    for index in nofill_layers(delivered):
        delivered.delete_layer(index)
    if not db.LayoutDiff().compare(original, delivered, db.LayoutDiff.Silent):
        raise MeasurementError(f"{copy}: differs from {source} in more than its nofill")


def nofill_held(copy: Path, cell: str) -> dict[str, tuple[float, float]]:
    """Each nofill layer's merged area (um2) and its largest side (um) in the copy, which must
    cover the top cell's box on every layer and keep GatPoly's shapes within the kit's cap."""
    layout = read_top(copy, cell)
    top = layout.top_cell()
    outline = db.Region(top.bbox())
    found = {}
    for name, number in NOFILL.items():
        index = layout.find_layer(number, DATATYPE)
        region = db.Region(top.begin_shapes_rec(index)).merged() if index is not None else db.Region()
        if region.is_empty():
            raise MeasurementError(f"{copy}: no {name} nofill")
        side = max(max(piece.bbox().width(), piece.bbox().height()) for piece in region.each()) * layout.dbu
        uncovered = (outline - region).area() * layout.dbu ** 2
        if name == "GatPoly":
            if side > TILE_LIMIT:
                raise MeasurementError(f"{copy}: a GatPoly nofill shape {side:.3f} um long, over {TILE_LIMIT:g} um")
        elif uncovered > 0:
            raise MeasurementError(f"{copy}: {name} nofill leaves {uncovered:.3f} um2 of the outline open")
        found[name] = (region.area() * layout.dbu ** 2, side)
    return found


def kit_drc(copy: Path, folder: Path, cell: str) -> dict[str, int]:
    """The kit's main deck on the copy, flat and on one thread as signoff runs it: the count of
    each rule that it flagged. A deck that stops early or never reached GFil.i fails."""
    deck = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/drc/ihp-sg13g2.drc"
    folder.mkdir(parents=True, exist_ok=True)
    report, log = folder / "main.lyrdb", folder / "main.log"
    for path in (report, log):
        path.unlink(missing_ok=True)
    switches = {"input": copy.resolve(), "topcell": cell, "report": report.resolve(), "log": log.resolve(),
                "run_mode": "flat", "threads": 1, "no_recommended": "false"}
    command = ["klayout", "-b", "-r", str(deck)] + [part for key, value in switches.items() for part in ("-rd", f"{key}={value}")]
    with (folder / "main.out").open("w") as output:
        finished = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text() if log.is_file() else ""
    if finished.returncode != 0 or not re.search(r"DRC run for tables '[\w ]+' completed", text):
        raise MeasurementError(f"the kit's deck did not finish on {copy}; see {log}")
    if "Executing rule GFil.i" not in text:
        raise MeasurementError(f"the kit's deck never ran GFil.i on {copy}; see {log}")
    results = rdb.ReportDatabase()
    results.load(str(report))
    return {category.name(): category.num_items() for category in results.each_category() if category.num_items()}


def deliver(source: Path, out: Path, netlists: list[Path], cell: str, drc: Path | None = None) -> list[str]:
    """Write the delivery copy, show that the extraction's inputs and outputs are as they were,
    and run the kit's deck on the copy when given a folder for it."""
    before = digest(source) if source.is_file() else None
    capacitances = {path: capacitance(path) for path in netlists}
    write_copy(source, out, cell)
    same_but_nofill(source, out, cell)
    held = nofill_held(out, cell)
    if digest(source) != before:
        raise MeasurementError(f"{source}: changed while the copy was written")
    for path, value in capacitances.items():
        if capacitance(path) != value:
            raise MeasurementError(f"{path}: its capacitance changed while the copy was written")

    violations = kit_drc(out, drc, cell) if drc else {}
    if violations:
        raise MeasurementError(f"{out}: the kit's deck flags " + ", ".join(f"{rule} {count}" for rule, count in violations.items()))

    lines = [f"source {source} sha256 {before[:12]}, unchanged; copy {out} sha256 {digest(out)[:12]}"]
    lines += [f"{path}: {1e12 * value:.3f} pF of plain capacitors, unchanged" for path, value in capacitances.items()]
    lines += [f"{name} {NOFILL[name]}/{DATATYPE}: {area:.0f} um2, largest side {side:.2f} um" for name, (area, side) in held.items()]
    if drc:
        lines.append(f"the kit's main deck on {out}: no violation")
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m usvar.layout.delivery", description=__doc__)
    parser.add_argument("source", type=Path, help="the GDS that the extraction and signoff read")
    parser.add_argument("out", type=Path, help="the delivery copy")
    parser.add_argument("--netlist", type=Path, action="append", default=[],
                        help="an extracted netlist that must keep its capacitance")
    parser.add_argument("--cell", default="usvar_biquad")
    parser.add_argument("--drc", type=Path, help="a folder for the kit's deck on the copy")
    args = parser.parse_args(argv)
    if not args.netlist:
        parser.error("give at least one --netlist")
    try:
        lines = deliver(args.source, args.out, args.netlist, args.cell, args.drc)
    except (OSError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
