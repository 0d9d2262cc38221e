"""Figures of the driver bench: lead, non-overlap, edges and skew of both phase drivers."""

import argparse
from pathlib import Path

from usvar.measure.records import MeasurementError, read_figures, run

FIGURES = ("gap_ns", "lead1_ns", "lead2_ns", "edge_ns", "skew_ns")


def summarise(figures: dict[str, float]) -> dict[str, float]:
    """The bench's figures, gap_ns first, once every one is there and the edges are real."""
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise MeasurementError(f"the bench wrote no {', '.join(missing)}")

    # A 10 to 90% edge of zero or less means a measure found the wrong crossing.
    if not figures["edge_ns"] > 0:
        raise MeasurementError(f"an edge of {figures['edge_ns']:.4g} ns is not positive")
    return {name: figures[name] for name in FIGURES}


def measure(argv: list[str] | None = None) -> dict[str, float]:
    parser = argparse.ArgumentParser(prog="python3 -m usvar.measure.driver", description=__doc__)
    parser.add_argument("file", type=Path, help="figures written by the driver bench")
    args = parser.parse_args(argv)
    return summarise(read_figures(args.file))


def main(argv: list[str] | None = None) -> int:
    return run(measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
