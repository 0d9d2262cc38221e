"""Supply current and power of each block, from the meters that the power bench averages."""

import argparse
import math
import sys
from pathlib import Path

from usvar.measure.records import MeasurementError, process_seconds, print_figures, read_figures

# meter names as the deck writes them, with the block each one feeds
BLOCKS = {
    "ota1": "OTA 1",
    "ota2": "OTA 2",
    "cmfb1": "CMFB 1",
    "cmfb2": "CMFB 2",
    "bias": "Bias",
    "driver1": "Driver, phase 1",
    "driver2": "Driver, phase 2",
    "network1": "Switch network 1",
    "network2": "Switch network 2",
    "reference": "Reference (IBIAS)",
}

BALANCE_TOLERANCE = 0.001
SETTLE_TOLERANCE = 0.01
REFERENCE_A = 10e-6
REFERENCE_TOLERANCE = 0.02


def breakdown(currents: dict[str, float], vdd: float) -> dict[str, float]:
    """Each block in uA and uW, and the supply meter against their sum.

    The blocks must add up to the supply meter within BALANCE_TOLERANCE of it, so that a
    block left off its meter fails. The two halves of the window must agree within
    SETTLE_TOLERANCE, and the reference must carry its 10 uA.
    """
    if not (math.isfinite(vdd) and vdd > 0):
        raise MeasurementError(f"supply {vdd} V is not positive")
    wanted = ["supply", "supply_first", "supply_second", "vcmo_divider", *BLOCKS]
    missing = [name for name in wanted if name not in currents]
    if missing:
        raise MeasurementError(f"the bench wrote no current for {', '.join(missing)}")

    supply = currents["supply"]
    if not supply > 0:
        raise MeasurementError(f"the supply meter averaged {supply:.6g} A, which is not a load")

    drift = abs(currents["supply_first"] - currents["supply_second"])
    if not drift <= SETTLE_TOLERANCE * supply:
        raise MeasurementError(
            f"the supply current moved by {1e6 * drift:.4g} uA between the halves of the window "
            f"(more than {100 * SETTLE_TOLERANCE:g}%), so the circuit has not settled"
        )

    reference = currents["reference"]
    if not abs(reference - REFERENCE_A) <= REFERENCE_TOLERANCE * REFERENCE_A:
        raise MeasurementError(
            f"the reference carried {1e6 * reference:.4g} uA where the bench meant {1e6 * REFERENCE_A:g} uA"
        )

    total = sum(currents[name] for name in BLOCKS)
    if not abs(total - supply) <= BALANCE_TOLERANCE * supply:
        raise MeasurementError(
            f"the blocks add up to {1e6 * total:.6g} uA against {1e6 * supply:.6g} uA at the supply meter "
            f"(more than {100 * BALANCE_TOLERANCE:g}% apart)"
        )

    figures = {}
    for name in BLOCKS:
        figures[f"{name}_ua"] = 1e6 * currents[name]
        figures[f"{name}_uw"] = 1e6 * currents[name] * vdd
    figures.update({
        "blocks_ua": 1e6 * total,
        "blocks_uw": 1e6 * total * vdd,
        "supply_ua": 1e6 * supply,
        "supply_uw": 1e6 * supply * vdd,
        "balance_pct": 100 * (total - supply) / supply,
    })
    figures["vcmo_divider_ua"] = 1e6 * currents["vcmo_divider"]
    figures["vcmo_divider_uw"] = 1e6 * currents["vcmo_divider"] * vdd
    return figures


def measure_run(currents: Path, levels: Path) -> dict[str, float]:
    measured = read_figures(levels)
    if "vdd" not in measured:
        raise MeasurementError(f"{levels}: no mean of vdd")
    return breakdown(read_figures(currents), measured["vdd"])


def _number(value: float, decimals: int) -> str:
    """Fixed decimals, or two significant digits for the leakage of the blocks with no static current."""
    return f"{value:.{decimals}f}" if abs(value) >= 0.1 else f"{value:.2g}"


def table(folders: list[Path]) -> str:
    """Markdown table of the blocks in uA and uW, one column pair for each run folder."""
    if not folders:
        raise MeasurementError("no run folder given")
    runs = {}
    for folder in folders:
        figures = measure_run(folder / "currents.txt", folder / "levels.txt")
        figures["cpu_s"] = process_seconds(folder / "cpu.txt")
        runs[folder.name] = figures

    header = "| Block | " + " | ".join(f"{corner} uA | {corner} uW" for corner in runs) + " |"
    lines = [header, "|---|" + "---:|---:|" * len(runs)]
    rows = [*BLOCKS.items(), ("blocks", "Sum of blocks"), ("supply", "Supply meter"),
            ("vcmo_divider", "VCMO divider, ahead of the meter")]
    for name, label in rows:
        cells = [f"{_number(figures[name + '_ua'], 3)} | {_number(figures[name + '_uw'], 2)}" for figures in runs.values()]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    lines.append("| CPU of the run (s) | " + " | ".join(f"{figures['cpu_s']:.1f} | " for figures in runs.values()) + " |")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m usvar.measure.power", description=__doc__)
    parser.add_argument("paths", type=Path, nargs="+",
                        help="currents.txt and levels.txt of one run, or run folders with --table")
    parser.add_argument("--table", action="store_true", help="print a table of the run folders given")
    args = parser.parse_args(argv)
    try:
        if args.table:
            print(table(args.paths))
        else:
            if len(args.paths) != 2:
                parser.error("give the currents file and the levels file of one run")
            print_figures(measure_run(*args.paths))
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
