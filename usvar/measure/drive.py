"""Differential input at the biquad's pins, sampled when the input branch samples it, against the waveform the deck meant."""

import argparse
import math

import numpy as np

from usvar.measure.records import MeasurementError, add_record_options, read_wrdata, run, sample, signal

TOLERANCE = 0.01
MINIMUM_SAMPLES = 8


def meant(instants, frequency: float, kick: float = 1.0, periods: float | None = None) -> np.ndarray:
    """Unit sine from time zero, kick times larger in its first period and zero after the burst."""
    instants = np.asarray(instants, dtype=float)
    shape = np.sin(2 * math.pi * frequency * instants)
    shape = np.where(instants < 1 / frequency, kick * shape, shape)
    if periods is not None:
        shape = np.where(instants < periods / frequency, shape, 0.0)
    return shape


def level(instants, samples, frequency: float, kick: float = 1.0, periods: float | None = None) -> tuple[float, float]:
    """Amplitude of the meant waveform in the samples by least squares, and the largest misfit."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < MINIMUM_SAMPLES:
        raise MeasurementError(f"input record of {samples.size} samples is too short")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("input record contains non-finite samples")
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasurementError(f"input frequency {frequency} is not positive")
    shape = meant(instants, frequency, kick, periods)
    weight = float(shape @ shape)
    if weight == 0:
        raise MeasurementError("the record holds none of the meant input")
    amplitude = float(shape @ samples) / weight
    return amplitude, float(np.max(np.abs(samples - amplitude * shape)))


def measure(argv: list[str] | None = None) -> dict[str, float]:
    parser = argparse.ArgumentParser(prog="python3 -m usvar.measure.drive", description=__doc__)
    add_record_options(parser)
    parser.add_argument("--freq", type=float, required=True, help="frequency of the input sine in Hz")
    parser.add_argument("--mvpp", type=float, required=True, help="differential level the deck meant, mVpp")
    parser.add_argument("--kick", type=float, default=1.0, help="factor of the first period")
    parser.add_argument("--periods", type=float, help="length of a burst in periods, with a quiet input after it")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE, help="largest error relative to the level")
    args = parser.parse_args(argv)
    if not args.mvpp > 0:
        parser.error("--mvpp must be positive")

    time, values = signal(read_wrdata(args.file), args.column, args.minus)
    samples = sample(time, values, args.period, args.start, args.offset, args.stop)
    start = time[0] if args.start is None else args.start
    instants = start + args.offset + args.period * np.arange(samples.size)
    amplitude, misfit = level(instants, samples, args.freq, args.kick, args.periods)

    wanted = args.mvpp / 2e3
    if not abs(amplitude - wanted) <= args.tolerance * wanted:
        raise MeasurementError(
            f"the input pins carried {2e3 * amplitude:.5g} mVpp where the deck meant {args.mvpp:.5g} mVpp "
            f"(more than {100 * args.tolerance:g}% off)"
        )
    if not misfit <= args.tolerance * wanted:
        raise MeasurementError(
            f"the input pins left the meant waveform by {1e3 * misfit:.3g} mV, "
            f"more than {100 * args.tolerance:g}% of its amplitude"
        )
    return {"input_mvpp": 2e3 * amplitude, "input_misfit_mv": 1e3 * misfit}


def main(argv: list[str] | None = None) -> int:
    return run(measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
