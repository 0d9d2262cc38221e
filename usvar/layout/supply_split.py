"""The macro with each block's VDD strap cut from the ring and brought out to a pin of its own.

The drawing script and the top-level schematic are copied with every block's VDD on its
own net (VDD_OTA1, VDD_NETWORK2, ...), so that a deck can run one block from a clean
supply while the ring and every other block carry the ripple. Only the vias that join
each strap to the ring are left out, so the devices, their order and every other shape
stay as drawn.
"""

import argparse
import re
import sys
from pathlib import Path

from usvar.measure.records import MeasurementError

BLOCKS = ("DRIVER1", "DRIVER2", "BIAS", "OTA1", "CMFB1", "NETWORK1", "OTA2", "CMFB2", "NETWORK2")

# each edit of the drawing script: the text as drawn and its patched form
SCRIPT_EDITS = (
    ('            if net == "VDD":\n                self.cut(*end, "TopVia2")\n',
     '            if net == "VDD":\n                self.cut(*end, "TopVia2")\n'
     '            if net.startswith("VDD_"):\n'
     '                middle = db.Point(um((x + end[0]) / 2), um((y + end[1]) / 2))\n'
     '                self.top.shapes(self.pins["TopMetal2"]).insert(db.Box(middle, middle).enlarged(100, 100))\n'
     '                self.top.shapes(self.pins["TopMetal2"]).insert(db.Text(net, db.Trans(middle)))\n'
     '                return\n'),
    ('strap("VDD", x_stack, y, None, ring_bottom)', 'strap("VDD_" + network[1:].upper(), x_stack, y, None, ring_bottom)'),
    ('strap("VDD", x_stack, y, ring_east)', 'strap("VDD_" + network[1:].upper(), x_stack, y, ring_east)'),
    ('strap("VDD", 340.0, self.Y(row, 74.74), ring_west)', 'strap("VDD_" + ota[1:].upper(), 340.0, self.Y(row, 74.74), ring_west)'),
    ('strap("VDD", 151.5, y, ring_west)', 'strap("VDD_" + cmfb[1:].upper(), 151.5, y, ring_west)'),
    ('strap("VDD", x_strap, y, ring_west)', 'strap("VDD_" + driver[1:].upper(), x_strap, y, ring_west)'),
    ('strap("VDD", 520.0, below, ring_east)', 'strap("VDD_BIAS", 520.0, below, ring_east)'),
)


def split_script(text: str) -> str:
    for drawn, patched in SCRIPT_EDITS:
        if text.count(drawn) != 1:
            raise MeasurementError(f"the drawing script holds {text.count(drawn)} copies of {drawn.strip()!r}, not one")
        text = text.replace(drawn, patched)
    return text


def split_schematic(text: str) -> str:
    """The top level with each block instance on its own VDD port, appended after VSS."""
    lines = []
    found = set()
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", "usvar_biquad"]:
            if fields[-2:] != ["VDD", "VSS"]:
                raise MeasurementError("the top level's ports do not end with VDD VSS")
            line += " " + " ".join("VDD_" + block for block in BLOCKS)
        elif fields and fields[0].lower().startswith("x") and "VDD" in fields:
            block = fields[0][1:].upper()
            if block not in BLOCKS or fields.count("VDD") != 1:
                raise MeasurementError(f"instance {fields[0]} is not one of the split blocks")
            found.add(block)
            line = re.sub(r"\bVDD\b", "VDD_" + block, line)
        lines.append(line)
    if found != set(BLOCKS):
        raise MeasurementError(f"the top level lacks {sorted(set(BLOCKS) - found)}")
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("script", type=Path)
    parser.add_argument("schematic", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        script = split_script(args.script.read_text())
        schematic = split_schematic(args.schematic.read_text())
    except (OSError, MeasurementError) as error:
        print(f"supply_split: {error}", file=sys.stderr)
        return 2
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / args.script.name).write_text(script)
    (args.out / args.schematic.name).write_text(schematic)
    return 0


if __name__ == "__main__":
    sys.exit(main())
