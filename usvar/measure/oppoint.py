"""Headroom of each OTA device, Vds against Vdsat at the quiescent point and both output peaks."""

import argparse
import math
from pathlib import Path

from usvar.measure import loopgain
from usvar.measure.records import MeasurementError, read_figures, run

POINTS = ("quiescent", "positive", "negative")
SIGNS = {"quiescent": 0, "positive": 1, "negative": -1}
QUIESCENT_MARGIN_MV = 50.0

# The oppoint deck holds both OTAs in phase 2 only.
HELD_PHASES = (2,)

# held outputs against the peaks that the deck meant
SWING_TOLERANCE = 0.01
SWING_QUIESCENT_MV = 0.5
COMMON_MODE_MV = 5.0


def read_table(path: str | Path) -> dict[str, dict[str, tuple[float, float]]]:
    """Rows of 'point device vds vdsat' as the oppoint deck writes them, by device and point.

    Voltages are taken as magnitudes, so that PMOS and NMOS rows read alike.
    """
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    table: dict[str, dict[str, tuple[float, float]]] = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            point, device, vds, vdsat = fields[0], fields[1], float(fields[2]), float(fields[3])
        except (IndexError, ValueError):
            raise MeasurementError(f"{path}, line {number}: not a 'point device vds vdsat' row") from None
        if len(fields) != 4 or point not in POINTS or not (math.isfinite(vds) and math.isfinite(vdsat)):
            raise MeasurementError(f"{path}, line {number}: not a 'point device vds vdsat' row")
        rows = table.setdefault(device, {})
        if point in rows:
            raise MeasurementError(f"{path}, line {number}: {device} at {point} appears twice")
        rows[point] = (abs(vds), abs(vdsat))
    if not table:
        raise MeasurementError(f"{path}: no devices")
    for device, rows in table.items():
        missing = [point for point in POINTS if point not in rows]
        if missing:
            raise MeasurementError(f"{path}: {device} has no row at {', '.join(missing)}")
    return table


def read_peaks(path: str | Path) -> dict[str, float]:
    """Lines of 'ota peak' in volts a side, as the oppoint deck writes them."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    peaks = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        try:
            ota, value = fields[0], float(fields[1])
        except (IndexError, ValueError):
            raise MeasurementError(f"{path}, line {number}: not an 'ota peak' pair") from None
        if len(fields) != 2 or not value > 0:
            raise MeasurementError(f"{path}, line {number}: not an 'ota peak' pair")
        peaks[ota] = value
    if not peaks:
        raise MeasurementError(f"{path}: no peaks")
    return peaks


def check_swings(path: str | Path, peaks: dict[str, float]) -> dict[str, float]:
    """Rows of 'ota point swing_mv common_mv' against twice each OTA's peak, differential.

    Returns the largest relative swing error and common-mode move as figures.
    """
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    seen = set()
    swing_error, common_error = 0.0, 0.0
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        try:
            ota, point, swing, common = fields[0], fields[1], float(fields[2]), float(fields[3])
        except (IndexError, ValueError):
            raise MeasurementError(f"{path}, line {number}: not an 'ota point swing common' row") from None
        if len(fields) != 4 or ota not in peaks or point not in SIGNS or not (math.isfinite(swing) and math.isfinite(common)):
            raise MeasurementError(f"{path}, line {number}: not an 'ota point swing common' row")
        wanted = 2e3 * SIGNS[point] * peaks[ota]
        allowed = SWING_TOLERANCE * abs(wanted) if wanted else SWING_QUIESCENT_MV
        if abs(swing - wanted) > allowed:
            raise MeasurementError(f"{ota} at {point} swings {swing:.4g} mV where the deck meant {wanted:.4g} mV")
        if abs(common) > COMMON_MODE_MV:
            raise MeasurementError(f"{ota} at {point} moves its common mode by {common:.4g} mV")
        if wanted:
            swing_error = max(swing_error, abs(swing - wanted) / abs(wanted))
        common_error = max(common_error, abs(common))
        seen.add((ota, point))
    missing = [f"{ota} at {point}" for ota in peaks for point in POINTS if (ota, point) not in seen]
    if missing:
        raise MeasurementError(f"{path}: no swing of {', '.join(missing)}")
    return {"swing_error_pct": 100 * swing_error, "common_mode_move_mv": common_error}


def check_held_points(figures: dict[str, float],
                      limit_mv: float = loopgain.OPERATING_POINT_LIMIT_MV,
                      settling_mv: float = loopgain.SETTLING_LIMIT_MV) -> dict[str, float]:
    """The held transient and every point read from it, as the oppoint deck writes them.

    The end of the clocked transient goes through the ota bench's checks. Each point must
    then have converged, lie within limit_mv of where its DC paths should put every node,
    and keep both summing nodes' common modes within settling_mv of VCMI. Returns the worst
    error and summing-node common mode over the points.
    """
    loopgain.check_held(figures, limit_mv, HELD_PHASES)
    errors, summing = [], []
    for point in POINTS:
        names = [f"converged_{point}", f"op_error_{point}_mv", f"summing_cm_{point}_mv"]
        missing = [name for name in names if name not in figures]
        if missing:
            raise MeasurementError(f"the bench wrote no {', '.join(missing)}")
        converged, error, common = (figures[name] for name in names)
        if converged != 1:
            raise MeasurementError(f"the operating point at {point} did not converge")
        if not error <= limit_mv:
            raise MeasurementError(f"the operating point at {point} lies {error:.3g} mV from where its DC paths "
                                   f"should hold it, more than {limit_mv:g} mV")
        if not common <= settling_mv:
            raise MeasurementError(f"a summing node's common mode lies {common:.3g} mV from VCMI at {point}, "
                                   f"more than {settling_mv:g} mV")
        errors.append(error)
        summing.append(common)
    return {"op_error_mv": max(errors), "summing_cm_mv": max([*summing, figures["summing_cm_phase2_mv"]])}


def margin_mv(row: tuple[float, float]) -> float:
    vds, vdsat = row
    return 1000 * (vds - vdsat)


def region(row: tuple[float, float]) -> str:
    return "saturation" if margin_mv(row) >= 0 else "triode"


def summarise(table: dict[str, dict[str, tuple[float, float]]],
              limit_mv: float = QUIESCENT_MARGIN_MV) -> dict[str, float]:
    """Least margin at the quiescent point and at the peaks, and how many devices miss.

    A device misses when it keeps less than limit_mv at the quiescent point or leaves
    saturation at either peak.
    """
    quiescent = {device: margin_mv(rows["quiescent"]) for device, rows in table.items()}
    peak = {device: min(margin_mv(rows[point]) for point in POINTS[1:]) for device, rows in table.items()}
    misses = [device for device in table if quiescent[device] < limit_mv or peak[device] < 0]
    return {
        "margin_quiescent_mv": min(quiescent.values()),
        "margin_peak_mv": min(peak.values()),
        "devices": len(table),
        "devices_short": len(misses),
    }


def markdown(table: dict[str, dict[str, tuple[float, float]]]) -> str:
    head = ["Device"]
    for point in POINTS:
        head += [f"{point} Vds (V)", "Vdsat (V)", "margin (mV)", "region"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for device, rows in table.items():
        cells = [device]
        for point in POINTS:
            row = rows[point]
            cells += [f"{row[0]:.3f}", f"{row[1]:.3f}", f"{margin_mv(row):.0f}", region(row)]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def measure(argv: list[str] | None = None) -> dict[str, float]:
    parser = argparse.ArgumentParser(prog="python3 -m usvar.measure.oppoint", description=__doc__)
    parser.add_argument("file", type=Path, help="rows written by the oppoint deck")
    parser.add_argument("--held", type=Path, required=True,
                        help="figures of the held point written by the oppoint deck")
    parser.add_argument("--markdown", type=Path, help="write the device table here")
    parser.add_argument("--limit-mv", type=float, default=QUIESCENT_MARGIN_MV,
                        help="least Vds above Vdsat at the quiescent point")
    parser.add_argument("--peaks", type=Path, help="peak a side of each OTA, as the deck meant it")
    parser.add_argument("--swings", type=Path, help="held swings of each OTA, checked against --peaks")
    args = parser.parse_args(argv)
    if (args.peaks is None) != (args.swings is None):
        parser.error("--peaks and --swings go together")
    figures = check_held_points(read_figures(args.held))
    if args.peaks:
        peaks = read_peaks(args.peaks)
        figures.update({f"peak_{ota.removeprefix('x')}_mv": 1e3 * value for ota, value in peaks.items()})
        figures.update(check_swings(args.swings, peaks))
    table = read_table(args.file)
    if args.markdown:
        args.markdown.write_text(markdown(table))
    return figures | summarise(table, args.limit_mv)


def main(argv: list[str] | None = None) -> int:
    return run(measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
