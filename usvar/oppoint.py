"""Headroom of each OTA device, Vds against Vdsat at the quiescent point and both output peaks."""

import argparse
import math
from pathlib import Path

from usvar.records import MeasurementError, run

POINTS = ("quiescent", "positive", "negative")
QUIESCENT_MARGIN_MV = 50.0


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
    parser = argparse.ArgumentParser(prog="python3 -m usvar.oppoint", description=__doc__)
    parser.add_argument("file", type=Path, help="rows written by the oppoint deck")
    parser.add_argument("--markdown", type=Path, help="write the device table here")
    parser.add_argument("--limit-mv", type=float, default=QUIESCENT_MARGIN_MV,
                        help="least Vds above Vdsat at the quiescent point")
    args = parser.parse_args(argv)
    table = read_table(args.file)
    if args.markdown:
        args.markdown.write_text(markdown(table))
    return summarise(table, args.limit_mv)


def main(argv: list[str] | None = None) -> int:
    return run(measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
