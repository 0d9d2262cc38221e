"""Means of the supply and reference nodes that a bench drove, against the levels it meant."""

import argparse
import math
import os
from pathlib import Path

from usvar.measure.records import MeasurementError, read_figures, run

TOLERANCE = 0.01
VCMI_V = 0.30


def meant(vdd: float) -> dict[str, float]:
    """Supply, output common-mode reference (a VDD/2 divider) and summing-node reference."""
    if not (math.isfinite(vdd) and vdd > 0):
        raise MeasurementError(f"supply {vdd} V is not positive")
    return {"vdd": vdd, "vcmo": vdd / 2, "vcmi": VCMI_V}


def check(measured: dict[str, float], wanted: dict[str, float], tolerance: float = TOLERANCE) -> dict[str, float]:
    """Each wanted mean must be in the record and within the tolerance of its level.

    Returns the measured means as figures, named NODE_mean_v.
    """
    if not wanted:
        raise MeasurementError("no stimulus level to check")
    figures = {}
    for name, level in wanted.items():
        if name not in measured:
            raise MeasurementError(f"the bench wrote no mean of {name}")
        value = measured[name]
        if not abs(value - level) <= tolerance * abs(level):
            raise MeasurementError(
                f"{name} averaged {value:.6g} V where the bench meant {level:.6g} V "
                f"(more than {100 * tolerance:g}% off), so the stimulus is not what the figures assume"
            )
        figures[f"{name}_mean_v"] = value
    return figures


def measure(argv: list[str] | None = None) -> dict[str, float]:
    parser = argparse.ArgumentParser(prog="python3 -m usvar.measure.stimulus", description=__doc__)
    parser.add_argument("file", type=Path, help="'node mean' lines written by the bench deck")
    parser.add_argument("--vdd", type=float, help="supply the bench meant (default: $SIGNOFF_VDD)")
    parser.add_argument("--nodes", nargs="+", default=["vdd", "vcmo", "vcmi"], help="nodes to check")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE, help="largest relative error")
    args = parser.parse_args(argv)
    vdd = args.vdd
    if vdd is None:
        if "SIGNOFF_VDD" not in os.environ:
            raise MeasurementError("no supply given and SIGNOFF_VDD is not set")
        vdd = float(os.environ["SIGNOFF_VDD"])
    levels = meant(vdd)
    unknown = [node for node in args.nodes if node not in levels]
    if unknown:
        parser.error(f"no level is known for {', '.join(unknown)}")
    return check(read_figures(args.file), {node: levels[node] for node in args.nodes}, args.tolerance)


def main(argv: list[str] | None = None) -> int:
    return run(measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
