"""Points of the frequency response from carrier runs off f0, one line a run."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from usvar.measure import tones
from usvar.measure.records import MeasurementError, post_figures, read_wrdata, sample, signal

COLUMNS = ("frequency_hz", "gain_db", "phase_deg", "output_mvpp", "thd_db", "cpu_s")
FROM_POST = ("gain_db", "output_mvpp", "thd_db", "cpu_s")
PERIOD = 1e-6
HARMONICS = 5


def phase_deg(output: np.ndarray, stimulus: np.ndarray, rate: float, frequency: float) -> float:
    """Phase of the output's fundamental against the stimulus, both held at the same instants."""
    wanted = tones.fit(output, rate, frequency, HARMONICS).phases[1]
    given = tones.fit(stimulus, rate, frequency, 1).phases[1]
    degrees = math.degrees(wanted - given) % 360.0
    return degrees - 360.0 if degrees > 180.0 else degrees


def held(path: Path, start: float, stop: float, offset: float) -> np.ndarray:
    time, values = signal(read_wrdata(path), 1)
    return sample(time, values, PERIOD, start, offset, stop)


def point(folder: Path, frequency: float, start: float, stop: float, offset: float) -> dict[str, float]:
    figures = post_figures(folder / "post.log")
    missing = [name for name in FROM_POST if name not in figures]
    if missing:
        raise MeasurementError(f"{folder / 'post.log'} holds no {', '.join(missing)}")
    output = held(folder / "v1.txt", start, stop, offset)
    stimulus = held(folder / "vin.txt", start, stop, offset)
    if len(output) != len(stimulus):
        raise MeasurementError(f"{folder}: V1 and the input hold {len(output)} and {len(stimulus)} samples")
    found = {name: figures[name] for name in FROM_POST}
    found["phase_deg"] = phase_deg(output, stimulus, 1 / PERIOD, frequency)
    found["frequency_hz"] = frequency
    return found


def line(figures: dict[str, float]) -> str:
    return " ".join(f"{figures[name]:.7g}" for name in COLUMNS)


def read_points(path: str | Path) -> dict[str, np.ndarray]:
    """Columns of a response record, named by its '# frequency_hz ...' line, in rising frequency."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error

    names, rows = None, []
    for number, raw in enumerate(text.splitlines(), start=1):
        fields = raw.split()
        if not fields:
            continue
        if fields[0] == "#":
            if len(fields) > 1 and fields[1] == "frequency_hz" and not rows:
                names = fields[1:]
            continue
        if fields[0].startswith("#"):
            continue
        if names is None:
            raise MeasurementError(f"{path}, line {number}: a row before the '# frequency_hz ...' line")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}, line {number}: not a row of numbers") from None
        if len(values) != len(names):
            raise MeasurementError(f"{path}, line {number}: {len(values)} values where {len(names)} were expected")
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}, line {number}: non-finite value")
        rows.append(values)

    if names is None:
        raise MeasurementError(f"{path}: no '# frequency_hz ...' line")
    if "gain_db" not in names or len(set(names)) != len(names):
        raise MeasurementError(f"{path}: the column names {' '.join(names)} need gain_db, each once")
    if not rows:
        raise MeasurementError(f"{path}: no runs")
    table = np.array(rows)
    if np.any(table[:, 0] <= 0) or np.any(np.diff(table[:, 0]) <= 0):
        raise MeasurementError(f"{path}: frequencies are not positive and rising")
    return {name: table[:, column] for column, name in enumerate(names)}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m usvar.measure.response", description=__doc__)
    parser.add_argument("folder", type=Path, nargs="?", help="run folder of a carrier run")
    parser.add_argument("--header", action="store_true", help="print the column line of the record and stop")
    parser.add_argument("--freq", type=float, help="input frequency in Hz")
    parser.add_argument("--start", type=float, help="start of the fitted window in s")
    parser.add_argument("--stop", type=float, help="end of the fitted window in s")
    parser.add_argument("--offset", type=float, default=0.49e-6, help="held instant after each clock edge in s")
    args = parser.parse_args(argv)
    if args.header:
        print("# " + " ".join(COLUMNS))
        return 0
    if args.folder is None or None in (args.freq, args.start, args.stop):
        parser.error("a run folder, --freq, --start and --stop are needed")

    try:
        print(line(point(args.folder, args.freq, args.start, args.stop, args.offset)))
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
