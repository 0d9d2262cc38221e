"""Reading ngspice wrdata files and sampling them once a clock period."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    pass


# a vector name of a wrdata header, never a number
VECTOR_NAME = re.compile(r"^[A-Za-z_][\w.#:]*(\([\w.#:,]+\))?$")


def read_wrdata(path: str | Path) -> np.ndarray:
    """Whitespace columns as one array of rows.

    A first line of vector names, as ngspice writes with wr_vecnames set, is
    skipped when it names every column and holds no number.
    """
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error

    rows = []
    width = None
    names = None
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if not rows and names is None and all(VECTOR_NAME.match(field) for field in fields):
                names = fields
                continue
            raise MeasurementError(f"{path}, line {number}: not a row of numbers") from None
        if width is None:
            width = len(values)
        if len(values) != width:
            raise MeasurementError(f"{path}, line {number}: {len(values)} columns where {width} were expected")
        rows.append(values)

    if not rows:
        raise MeasurementError(f"{path}: no data rows")
    if names is not None and len(names) != width:
        raise MeasurementError(f"{path}: {len(names)} names in the first line for {width} columns")
    if width < 2:
        raise MeasurementError(f"{path}: a time column and at least one value column are needed")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: non-finite values in the data")
    return table


def read_figures(path: str | Path) -> dict[str, float]:
    """Lines of 'name value' as the bench deck writes them."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            name, value = fields[0], float(fields[1]) if len(fields) == 2 else None
        except ValueError:
            value = None
        if value is None or not math.isfinite(value):
            raise MeasurementError(f"{path}, line {number}: not a 'name value' pair")
        figures[name] = value
    return figures


def post_figures(path: str | Path) -> dict[str, float]:
    """Figures that a post printed as 'name = value', failing on any error it printed."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    figures = {}
    for line in text.splitlines():
        if line.startswith("error"):
            raise MeasurementError(f"{path}: {line}")
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            try:
                value = float(match[2])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise MeasurementError(f"{path}: {line!r} is not a finite number")
            figures[match[1]] = value
    return figures


def signal(table: np.ndarray, column: int, minus: int | None = None) -> tuple[np.ndarray, np.ndarray]:
    """Time from the first column and one value column, or the difference of two."""
    for index in (column, minus):
        if index is not None and not 1 <= index < table.shape[1]:
            raise MeasurementError(f"column {index} is not a value column of a {table.shape[1]}-column file")
    time = table[:, 0]
    values = table[:, column] - (table[:, minus] if minus is not None else 0.0)
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time column is not in order")
    return time, values


def sample(
    time: np.ndarray,
    values: np.ndarray,
    period: float,
    start: float | None = None,
    offset: float = 0.0,
    stop: float | None = None,
) -> np.ndarray:
    """Values at t = start + offset + k * period, linearly interpolated."""
    if not (math.isfinite(period) and period > 0):
        raise MeasurementError(f"sampling period {period} is not positive")
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else min(stop, time[-1])
    first = start + offset
    if first < time[0] or first > stop:
        raise MeasurementError(f"first sampling instant {first:.6g} s lies outside the record {time[0]:.6g} to {stop:.6g} s")

    # a relative slack keeps the last whole period when stop sits on it
    count = math.floor((stop - first) / period * (1 + 1e-9)) + 1
    instants = first + period * np.arange(count)
    return np.interp(instants, time, values)


def add_record_options(parser: argparse.ArgumentParser) -> None:
    parser.add_argument("file", type=Path, help="ngspice wrdata file")
    parser.add_argument("--column", type=int, default=1, help="value column, counted from 0 (default 1)")
    parser.add_argument("--minus", type=int, help="column to subtract, for a differential signal")
    parser.add_argument("--start", type=float, help="start of the time window in s")
    parser.add_argument("--stop", type=float, help="end of the time window in s")
    parser.add_argument("--period", type=float, default=1e-6, help="sampling period in s (default 1e-6)")
    parser.add_argument("--offset", type=float, default=0.0, help="first instant after --start in s")


def sampled_record(args: argparse.Namespace) -> np.ndarray:
    time, values = signal(read_wrdata(args.file), args.column, args.minus)
    return sample(time, values, args.period, args.start, args.offset, args.stop)


def checked_samples(samples, rate: float, minimum: int, what: str = "record") -> np.ndarray:
    """A record sampled at rate as a 1-D array of at least minimum finite samples."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < minimum:
        raise MeasurementError(f"{what} is too short: at least {minimum} samples are needed, got {samples.size}")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError(f"{what} contains non-finite samples")
    if not (math.isfinite(rate) and rate > 0):
        raise MeasurementError(f"sampling rate {rate} is not positive")
    return samples


def figures_command(summarise, prog: str, description: str | None, bench: str, limit_mv: float, limit_help: str):
    """The measure() of a post that summarises a held bench's figures file within an operating-point limit."""
    def measure(argv: list[str] | None = None) -> dict[str, float]:
        parser = argparse.ArgumentParser(prog=prog, description=description)
        parser.add_argument("file", type=Path, help=f"figures written by the {bench} bench")
        parser.add_argument("--limit-mv", type=float, default=limit_mv, help=limit_help)
        args = parser.parse_args(argv)
        return summarise(read_figures(args.file), args.limit_mv)
    return measure


def print_figures(figures: dict[str, float]) -> None:
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")


def run(measure, argv: list[str] | None) -> int:
    """Run a command-line measurement and turn its failures into exit code 2."""
    try:
        print_figures(measure(argv))
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


def finish(folder: str | Path, status: int) -> int:
    """A bench post's last step: the deck's own CPU time as cpu_s once the figures stand."""
    if status:
        return status
    return run(lambda _: {"cpu_s": process_seconds(Path(folder) / "cpu.txt")}, None)


def process_seconds(path: str | Path) -> float:
    """User plus system time of the ngspice process, as benches/cpu.sh wrote it at the end of the deck."""
    figures = read_figures(path)
    parts = [figures.get(name) for name in ("user_s", "system_s")]
    if any(part is None or not part >= 0 for part in parts):
        raise MeasurementError(f"{path}: no user_s and system_s of the ngspice process")
    return sum(parts)
