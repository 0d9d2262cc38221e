"""Each harmonic of a carrier record with its standard error, from the carrier's own tone fit."""

import argparse
import math

import numpy as np

from usvar.measure import tones
from usvar.measure.records import MeasurementError, add_record_options, run, sampled_record


def amplitudes(result: tones.Fit, samples: np.ndarray) -> dict[int, tuple[float, float]]:
    """Peak amplitude and standard error of every fitted tone, the mode's pole included in the errors."""
    index = np.arange(len(samples), dtype=float)
    orders = sorted(result.tones)
    terms = [result.offset]
    for order in orders:
        terms += [result.tones[order] * math.cos(result.phases[order]),
                  -result.tones[order] * math.sin(result.phases[order])]
    terms += [result.mode_amplitude * math.cos(result.mode_phase), -result.mode_amplitude * math.sin(result.mode_phase)]
    terms = np.array(terms)
    misfit = samples - tones._basis(index, result.omega, orders, result.radius, result.angle) @ terms
    covariance = tones._standard_errors(samples, index, result.omega, orders, result.radius, result.angle, terms, misfit)

    found = {}
    for position, order in enumerate(orders):
        pair = slice(1 + 2 * position, 3 + 2 * position)
        amplitude = result.tones[order]
        direction = terms[pair] / amplitude if amplitude > 0 else np.array([1.0, 0.0])
        found[order] = (amplitude, math.sqrt(max(float(direction @ covariance[pair, pair] @ direction), 0.0)))
    return found


def measure(argv: list[str] | None = None) -> dict[str, float]:
    parser = argparse.ArgumentParser(prog="python3 -m usvar.measure.harmonics", description=__doc__)
    add_record_options(parser)
    parser.add_argument("--freq", type=float, required=True, help="frequency of the carrier in Hz")
    parser.add_argument("--harmonics", type=int, default=5, help="highest harmonic fitted")
    parser.add_argument("--min-periods", type=float, default=tones.MINIMUM_PERIODS,
                        help="fewest periods of the carrier that the record must hold")
    args = parser.parse_args(argv)
    if args.harmonics < 2:
        parser.error("--harmonics must be at least 2")

    samples = sampled_record(args)
    result = tones.fit(samples, 1 / args.period, args.freq, args.harmonics, minimum_periods=args.min_periods)
    if result.fundamental**2 / 2 < 0.5 * np.var(samples):
        raise MeasurementError(f"no carrier at {args.freq:.6g} Hz (it carries under half of the record's power)")
    if len(result.tones) < 2:
        raise MeasurementError(f"no harmonic of {args.freq:.6g} Hz lies below Nyquist")

    found = amplitudes(result, samples)
    figures = {"fundamental_mv": 1e3 * found[1][0], "fundamental_error_uv": 1e6 * found[1][1]}
    for order in sorted(found)[1:]:
        amplitude, error = found[order]
        figures[f"h{order}_uv"] = 1e6 * amplitude
        figures[f"h{order}_error_uv"] = 1e6 * error
        figures[f"h{order}_db"] = 20 * math.log10(amplitude / found[1][0]) if amplitude > 0 else -math.inf
    figures.update({"thd_fitted_db": result.thd_db, "thd_bound_db": result.thd_bound_db,
                    "floor_uv": 1e6 * result.floor, "fit_residual_uv": 1e6 * result.residual_rms})
    return figures


def main(argv: list[str] | None = None) -> int:
    return run(measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
