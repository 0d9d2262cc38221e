"""Figures of the core bench: the drawn OTA with its CMFB as a held integrator."""

import argparse
from pathlib import Path

from usvar.measure.loopgain import OPERATING_POINT_LIMIT_MV
from usvar.measure.records import MeasurementError, read_figures, run

FIGURES = ("pm_deg", "gain_db", "ugf_mhz")


def summarise(figures: dict[str, float], limit_mv: float = OPERATING_POINT_LIMIT_MV) -> dict[str, float]:
    """Margin, gain and crossing, once the held operating point agrees with the transient."""
    if "op_error_mv" not in figures:
        raise MeasurementError("the bench wrote no op_error_mv")
    error = figures["op_error_mv"]
    if not 0 <= error <= limit_mv:
        raise MeasurementError(
            f"the held operating point lies {error:.3g} mV from the transient, more than {limit_mv:g} mV")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise MeasurementError(f"the bench wrote no {', '.join(missing)}")
    if not -180 < figures["pm_deg"] <= 180:
        raise MeasurementError(f"a phase margin of {figures['pm_deg']:.4g} deg is outside -180 to 180")
    if not figures["ugf_mhz"] > 0:
        raise MeasurementError(f"the loop crossing {figures['ugf_mhz']:.4g} MHz is not positive")
    summary = {name: figures[name] for name in FIGURES}
    summary["op_error_mv"] = error
    return summary


def measure(argv: list[str] | None = None) -> dict[str, float]:
    parser = argparse.ArgumentParser(prog="python3 -m usvar.measure.core", description=__doc__)
    parser.add_argument("file", type=Path, help="figures written by the core bench")
    parser.add_argument("--limit-mv", type=float, default=OPERATING_POINT_LIMIT_MV,
                        help="largest operating-point error against the transient")
    args = parser.parse_args(argv)
    return summarise(read_figures(args.file), args.limit_mv)


def main(argv: list[str] | None = None) -> int:
    return run(measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
