"""Pictures of drawn cells with the kit's layer colours, for the datasheet."""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

SIZE = 640


def picture(layout: Path, image: Path, technology: Path) -> None:
    if not layout.is_file():
        raise FileNotFoundError(f"{layout}: no such layout")
    view = lay.LayoutView()
    view.load_layout(str(layout), 0)
    view.load_layer_props(str(technology))
    view.max_hier()
    box = view.cellview(0).cell.dbbox()
    if box.empty():
        raise ValueError(f"{layout}: the cell is empty")

    # a little margin, so that the rings on the cell's edge stay in the picture
    margin = 0.03 * max(box.width(), box.height())
    view.zoom_box(box.enlarged(margin, margin))
    view.save_image(str(image), SIZE, SIZE)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m usvar.layout.pictures", description=__doc__)
    parser.add_argument("--technology", type=Path, required=True, help="the kit's layer properties (.lyp)")
    parser.add_argument("pairs", nargs="+", help="layout, then its picture, for each cell")
    args = parser.parse_args(argv)
    if len(args.pairs) % 2 or not args.technology.is_file():
        print("error: give a layout and a picture for each cell, and the kit's .lyp", file=sys.stderr)
        return 2
    try:
        for layout, image in zip(args.pairs[::2], args.pairs[1::2]):
            picture(Path(layout), Path(image), args.technology)
            print(f"wrote {image}")
    except (OSError, ValueError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
