"""The kit's filler on the delivery copy placed in a seal ring, failing on any fill inside the macro."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db

from usvar.layout.delivery import read_gds
from usvar.measure.records import MeasurementError

# fill (datatype 22) that the kit's three filler macros draw
FILL = {"Activ": 1, "GatPoly": 5, "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
        "TopMetal1": 126, "TopMetal2": 134}
DATATYPE = 22
SEAL = (39, 0)
TOP = "fill_trial"
MARGIN = 100.0


def wrap(delivery: Path, out: Path, cell: str, margin: float = MARGIN) -> float:
    """A square chip of its own around the macro, margin um clear on every side; its side (um)."""
    layout = read_gds(delivery)
    macro = layout.cell(cell)
    if macro is None:
        raise MeasurementError(f"{delivery}: no cell {cell}")
    box = macro.bbox()
    side = max(box.width(), box.height()) + 2 * round(margin / layout.dbu)
    chip = layout.create_cell(TOP)
    chip.insert(db.CellInstArray(macro.cell_index(), db.Trans(db.Vector((side - box.width()) // 2 - box.left,
                                                                        (side - box.height()) // 2 - box.bottom))))
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return side * layout.dbu


def run_kit(script: Path, arguments: list[str], log: Path) -> None:
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
    environment = dict(os.environ, PDK="ihp-sg13g2", KLAYOUT_PATH=str(kit))
    command = ["klayout", "-n", "sg13g2", "-zz", "-r", str(kit / "tech" / "scripts" / script), *arguments]
    with log.open("w") as output:
        finished = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment)
    if finished.returncode != 0:
        raise MeasurementError(f"{script} stopped with status {finished.returncode}; see {log}")


def fill_count(filled: Path, cell: str) -> dict[str, tuple[int, int]]:
    """Pieces of each fill layer inside the macro's outline and outside it, in the filled chip.
    The outline must lie in the seal ring's opening, and the filler must have filled every layer
    somewhere, or the trial proves nothing."""
    layout = read_gds(filled)
    top = layout.cell(TOP)
    if top is None:
        raise MeasurementError(f"{filled}: no cell {TOP}")
    macro = layout.cell(cell)
    placed = [instance for instance in top.each_inst() if macro is not None and instance.cell_index == macro.cell_index()]
    if len(placed) != 1:
        raise MeasurementError(f"{filled}: {len(placed)} placements of {cell} in {TOP}")
    outline = db.Region(placed[0].bbox())
    index = layout.find_layer(*SEAL)
    seal = db.Region(top.begin_shapes_rec(index)).merged() if index is not None else db.Region()
    if not (outline - seal.holes()).is_empty():
        raise MeasurementError(f"{filled}: the macro does not lie inside the seal ring's opening")
    found = {}
    for name, number in FILL.items():
        index = layout.find_layer(number, DATATYPE)
        pieces = db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()
        inside = pieces.overlapping(outline).count()
        outside = pieces.count() - inside
        if outside == 0:
            raise MeasurementError(f"{filled}: the filler drew no {name} fill outside the macro")
        found[name] = (inside, outside)
    return found


def trial(delivery: Path, folder: Path, cell: str) -> dict[str, tuple[int, int]]:
    folder.mkdir(parents=True, exist_ok=True)
    wrapped, sealed, filled = folder / "wrapped.gds", folder / "sealed.gds", folder / "filled.gds"
    for path in (sealed, filled):
        path.unlink(missing_ok=True)
    side = wrap(delivery, wrapped, cell)
    run_kit(Path("sealring.py"), ["-rd", f"width={side:.3f}", "-rd", f"height={side:.3f}", "-rd", f"input={wrapped}",
                                  "-rd", f"output={sealed}"], folder / "sealring.log")
    run_kit(Path("filler.py"), ["-rd", f"output_file={filled}", str(sealed)], folder / "filler.log")
    return fill_count(filled, cell)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m usvar.layout.fill_trial", description=__doc__)
    parser.add_argument("delivery", type=Path, help="the delivery copy")
    parser.add_argument("folder", type=Path, help="where the chip, its seal ring and its fill are written")
    parser.add_argument("--cell", default="usvar_biquad")
    args = parser.parse_args(argv)
    try:
        found = trial(args.delivery, args.folder, args.cell)
    except (OSError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"{'layer':<10} {'inside':>7} {'outside':>8}")
    for name, (inside, outside) in found.items():
        print(f"{name:<10} {inside:>7} {outside:>8}")
    inside = sum(count for count, _ in found.values())
    print(f"fill inside {args.cell}: {inside} pieces" + ("" if inside == 0 else ", which the nofill should have kept out"))
    return 1 if inside else 0


if __name__ == "__main__":
    raise SystemExit(main())
