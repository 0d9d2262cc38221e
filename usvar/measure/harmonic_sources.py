"""V1's harmonics split into the parts that each integrator's own distortion puts there.

V1 and V2 are fitted as the carrier post fits them, and their phasors at each harmonic are
put into the loop's two charge equations. Whatever either equation leaves over is that
integrator's own source, and the closed loop carries both sources to V1, where the two parts
add as phasors to the harmonic that V1 shows.
"""

import argparse
import cmath
import math
import tomllib
from pathlib import Path

import numpy as np

from usvar.measure import tones
from usvar.measure.harmonics import amplitudes
from usvar.measure.records import MeasurementError, read_wrdata, run, sample, signal

# The fundamentals must satisfy integrator 2's equation with the ratio file's c, which
# checks that V1 and V2 are sampled at the instants the equations assume. A record read
# one clock period off turns the fitted c by 13 degrees at f0.
C_TOLERANCE = 0.02
C_ANGLE_DEG = 2.0


def phasors(path: Path, offset: float, args) -> tuple[dict[int, complex], dict[int, float], float]:
    time, values = signal(read_wrdata(path), 1)
    samples = sample(time, values, args.period, args.start, offset, args.stop)
    result = tones.fit(samples, 1 / args.period, args.freq, args.harmonics, minimum_periods=args.min_periods)
    if result.fundamental**2 / 2 < 0.5 * np.var(samples):
        raise MeasurementError(f"{path}: no carrier at {args.freq:.6g} Hz")
    errors = {order: error for order, (_, error) in amplitudes(result, samples).items()}
    found = {order: result.tones[order] * cmath.exp(1j * result.phases[order]) for order in result.tones}
    return found, errors, result.omega


def ratios(path: Path) -> dict[str, float]:
    try:
        table = tomllib.loads(path.read_text())["predistorted"]
        return {name: float(table[name]) for name in ("a", "c", "d")}
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise MeasurementError(f"{path}: no predistorted a, c and d ({error})") from error


def split(first: dict[int, complex], second: dict[int, complex], omega: float,
          a: float, c: float, d: float) -> dict[int, tuple[complex, complex, complex, complex]]:
    """For every harmonic, V1's part from each integrator and the coefficients of each part on V1 and V2.

    V1 is read at the end of phase 1 and V2 at the end of phase 2, so sample n of V1 follows
    from sample n-1 of V2 and sample n of V2 from sample n of V1:
        (1 + d) V1[n] - V1[n-1] + a V2[n-1] = own source of integrator 1
        V2[n] - V2[n-1] - c V1[n] = own source of integrator 2
    """
    parts = {}
    for order in sorted(first):
        if order == 1:
            continue
        delay = cmath.exp(-1j * order * omega)
        determinant = (1 + d - delay) * (1 - delay) + a * c * delay
        # part from integrator 1 as alpha V1 + beta V2, the rest of V1 from integrator 2
        alpha = (1 + d - delay) * (1 - delay) / determinant
        beta = a * delay * (1 - delay) / determinant
        own = alpha * first[order] + beta * second[order]
        parts[order] = (own, first[order] - own, alpha, beta)
    return parts


def measure(argv: list[str] | None = None) -> dict[str, float]:
    parser = argparse.ArgumentParser(prog="python3 -m usvar.measure.harmonic_sources", description=__doc__)
    parser.add_argument("folder", type=Path, help="carrier run folder with v1.txt and v2.txt")
    parser.add_argument("--ratios", type=Path, required=True, help="ratio file whose predistorted a, c and d are built")
    parser.add_argument("--freq", type=float, required=True, help="frequency of the carrier in Hz")
    parser.add_argument("--start", type=float, required=True, help="start of the fitted record in s")
    parser.add_argument("--stop", type=float, required=True, help="end of the fitted record in s")
    parser.add_argument("--period", type=float, default=1e-6, help="clock period in s")
    parser.add_argument("--v1-offset", type=float, required=True, help="instant in each period where V1 is read")
    parser.add_argument("--v2-offset", type=float, required=True, help="instant in each period where V2 is read")
    parser.add_argument("--harmonics", type=int, default=5, help="highest harmonic fitted")
    parser.add_argument("--min-periods", type=float, default=tones.MINIMUM_PERIODS)
    args = parser.parse_args(argv)
    if args.harmonics < 2:
        parser.error("--harmonics must be at least 2")
    if not 0 <= args.v1_offset < args.v2_offset < args.period:
        parser.error("V1 must be read before V2 within one period")

    coefficients = ratios(args.ratios)
    first, first_errors, omega = phasors(args.folder / "v1.txt", args.v1_offset, args)
    second, second_errors, _ = phasors(args.folder / "v2.txt", args.v2_offset, args)

    fitted_c = second[1] * (1 - cmath.exp(-1j * omega)) / first[1]
    angle = math.degrees(cmath.phase(fitted_c))
    if abs(abs(fitted_c) / coefficients["c"] - 1) > C_TOLERANCE or abs(angle) > C_ANGLE_DEG:
        raise MeasurementError(
            f"the fundamentals give c = {abs(fitted_c):.4g} at {angle:.3g} deg against {coefficients['c']:.4g} of the "
            f"ratio file, so V1 and V2 are not read where the charge equations assume")

    figures = {"c_fitted": abs(fitted_c), "c_angle_deg": angle}
    for order, (own, rest, alpha, beta) in split(first, second, omega, **coefficients).items():
        error = math.hypot(abs(alpha) * first_errors[order], abs(beta) * second_errors[order])
        rest_error = math.hypot(abs(1 - alpha) * first_errors[order], abs(beta) * second_errors[order])
        figures.update({
            f"v1_h{order}_uv": 1e6 * abs(first[order]),
            f"v1_h{order}_error_uv": 1e6 * first_errors[order],
            f"v2_h{order}_uv": 1e6 * abs(second[order]),
            f"v2_h{order}_error_uv": 1e6 * second_errors[order],
            f"integrator1_h{order}_uv": 1e6 * abs(own),
            f"integrator1_h{order}_error_uv": 1e6 * error,
            f"integrator2_h{order}_uv": 1e6 * abs(rest),
            f"integrator2_h{order}_error_uv": 1e6 * rest_error,
        })
    return figures


def main(argv: list[str] | None = None) -> int:
    return run(measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
