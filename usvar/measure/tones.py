"""Steady tones at a known frequency and its harmonics, fitted together with one decaying natural mode."""

import argparse
import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from usvar.measure.live import check_mode, kick_ring
from usvar.design.poles import response_from_pole
from usvar.measure.records import MeasurementError, add_record_options, run, sampled_record

MINIMUM_SAMPLES = 24
MINIMUM_PERIODS = 2.0
MAXIMUM_RESIDUAL = 0.05
MAXIMUM_TONE_ERROR = 0.25
RESOLUTION = 1e-4
NYQUIST_MARGIN = 0.02

# A harmonic counts as resolved once it is twice the floor that the misfit sets, and a THD
# lies at the floor once the floor raises it by more than 1 dB.
RESOLVED = 2.0
AT_FLOOR_DB = 1.0

# The mode must fall by at least this much over the record, or it could not be told
# from a steady tone at the same frequency.
LEAST_DECAY = 0.7

# A settling term must fall to this part of its first value over the record, or it could
# not be told from the offset.
SETTLING_DECAY = 0.05

# A tone that the fit cannot tell from the mode is counted at its fitted amplitude plus
# this many standard errors, and so is a level that a row holds from below.
BOUND_ERRORS = 3.0

# A record that holds an unresolved tone is refused when a drift or a second mode takes
# more than half of the misfit's power and what it takes is larger, in rms, than this part
# of the floor. White misfit gave at most 15% and 32%. The solver's own wander is a drift of
# 0.02 to 0.06 uV rms that takes up to 90%, and a spur under the psr's floor of 5 uV peak
# only has to be shown that small, so only a drift or mode near a twentieth of it counts.
LARGEST_SHARE = 0.5
LARGEST_STRUCTURE = 0.05

# A level fitted at another instant of the period may differ by that phase's settling, which
# was 0.02% between the ends of the two phases in a long carrier record at ss, 1.08 V, 85 C.
LEVEL_AGREEMENT = 0.01


@dataclass(frozen=True)
class Fit:
    tones: dict[int, float]
    phases: dict[int, float]
    offset: float
    radius: float
    angle: float
    mode_amplitude: float
    mode_phase: float
    omega: float
    residual_rms: float
    residual: float
    fundamental_error: float
    resolved: bool = True
    alternative_bound: float = 0.0
    settling_amplitude: float = 0.0
    settling_radius: float = 0.0

    @property
    def fundamental(self) -> float:
        return self.tones[1]

    @property
    def fundamental_bound(self) -> float:
        """Largest fundamental that the fit allows, with a drift or a second mode as well where unresolved."""
        return max(self.fundamental + BOUND_ERRORS * self.fundamental_error, self.alternative_bound)

    @property
    def fundamental_least(self) -> float:
        """Smallest fundamental that the fit allows."""
        return self.fundamental - BOUND_ERRORS * self.fundamental_error

    @property
    def thd_db(self) -> float:
        distortion = sum(value**2 for order, value in self.tones.items() if order > 1)
        if distortion == 0:
            return -math.inf
        return 10 * math.log10(distortion / self.fundamental**2)

    @property
    def floor(self) -> float:
        """Peak of a sine whose rms is the fit's misfit, the least harmonic that the fit resolves."""
        return math.sqrt(2) * self.residual_rms

    def unresolved(self) -> list[int]:
        """Harmonics less than twice the floor, whose fitted amplitude may be mostly misfit."""
        return [order for order, value in self.tones.items() if order > 1 and value < RESOLVED * self.floor]

    @property
    def thd_bound_db(self) -> float:
        """THD with every harmonic counted at its fitted amplitude plus the floor.

        A harmonic far above the floor keeps its own value, and one lost in the misfit is
        counted at the floor, so the figure bounds the distortion in either case.
        """
        distortion = sum((value + self.floor) ** 2 for order, value in self.tones.items() if order > 1)
        if distortion == 0:
            return -math.inf
        return 10 * math.log10(distortion / self.fundamental**2)

    @property
    def thd_at_floor(self) -> bool:
        return not self.thd_bound_db - self.thd_db <= AT_FLOOR_DB

    def mode_response(self, rate: float) -> tuple[float, float]:
        return response_from_pole(self.radius, self.angle, rate)

    def steady(self, index: np.ndarray) -> np.ndarray:
        """Offset and tones at the sample indices of the record."""
        return self.offset + sum(amplitude * np.cos(order * self.omega * index + self.phases[order])
                                 for order, amplitude in self.tones.items())

    def mode(self, index: np.ndarray) -> np.ndarray:
        return self.mode_amplitude * self.radius**index * np.cos(self.angle * index + self.mode_phase)

    def settling(self, index: np.ndarray) -> np.ndarray:
        return self.settling_amplitude * self.settling_radius**index


def _basis(index: np.ndarray, omega: float, orders: list[int], radius: float, angle: float) -> np.ndarray:
    columns = [np.ones_like(index)]
    for order in orders:
        columns += [np.cos(order * omega * index), np.sin(order * omega * index)]
    envelope = radius**index
    columns += [envelope * np.cos(angle * index), envelope * np.sin(angle * index)]
    return np.column_stack(columns)


def _solve(samples, index, omega, orders, radius, angle):
    basis = _basis(index, omega, orders, radius, angle)
    terms, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return terms, samples - basis @ terms


def _standard_errors(samples, index, omega, orders, radius, angle, terms, misfit) -> np.ndarray:
    """Covariance of the linear terms from the Jacobian of every parameter, pole included."""
    basis = _basis(index, omega, orders, radius, angle)
    cosine, sine = terms[-2:]
    envelope = radius**index
    by_radius = index * radius ** (index - 1) * (cosine * np.cos(angle * index) + sine * np.sin(angle * index))
    by_angle = index * envelope * (-cosine * np.sin(angle * index) + sine * np.cos(angle * index))
    jacobian = np.column_stack([basis, by_radius, by_angle])
    freedom = max(len(samples) - jacobian.shape[1], 1)
    variance = float(misfit @ misfit) / freedom
    return variance * np.linalg.pinv(jacobian.T @ jacobian)


def _refine(residuals, start, lower, upper, scale):
    return least_squares(residuals, start, bounds=(lower, upper), x_scale=scale,
                         xtol=1e-15, ftol=1e-15, gtol=1e-15, max_nfev=400).x


def _misfit_power(samples, basis) -> float:
    misfit = samples - basis @ np.linalg.lstsq(basis, samples, rcond=None)[0]
    return float(misfit @ misfit)


def _tone_of(samples, build, poles) -> tuple[float, float]:
    """Fundamental and its standard error for a basis built from poles, each pole by a numerical derivative."""
    basis = build(poles)
    terms, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    misfit = samples - basis @ terms
    columns = [basis]
    for position, value in enumerate(poles):
        step = 1e-7 * max(abs(value), 1e-3)
        moved = list(poles)
        moved[position] += step
        columns.append(((build(moved) - basis) @ terms / step)[:, None])
    jacobian = np.hstack(columns)
    variance = float(misfit @ misfit) / max(len(samples) - jacobian.shape[1], 1)
    covariance = variance * np.linalg.pinv(jacobian.T @ jacobian)[1:3, 1:3]
    amplitude = float(math.hypot(*terms[1:3]))
    direction = terms[1:3] / amplitude if amplitude > 0 else np.array([1.0, 0.0])
    return amplitude, math.sqrt(max(float(direction @ covariance @ direction), 0.0))


def _structure(samples, index, omega, orders, radius, angle, largest_radius,
               extra: np.ndarray | None = None) -> dict[str, tuple[float, float, float]]:
    """Share of the misfit's power, fundamental and its error once a drift, or a second mode, joins the fit.

    extra holds columns that every basis keeps, such as a settling term at its fitted radius.
    """
    kept = np.empty((len(index), 0)) if extra is None else extra.reshape(len(index), -1)
    alone = _misfit_power(samples, np.column_stack([_basis(index, omega, orders, radius, angle), kept]))
    scaled = index / len(index)

    def with_drift(pole):
        return np.column_stack([_basis(index, omega, orders, *pole), kept, scaled, scaled**2])

    def with_second(poles):
        envelope = poles[2] ** index
        return np.column_stack([_basis(index, omega, orders, *poles[:2]), kept,
                                envelope * np.cos(poles[3] * index), envelope * np.sin(poles[3] * index)])

    def misfit(build):
        return lambda poles: samples - build(poles) @ np.linalg.lstsq(build(poles), samples, rcond=None)[0]

    found = {}
    pole = _refine(misfit(with_drift), [radius, angle], [0.5, 0.0], [largest_radius, math.pi], [1e-3, 1e-2])
    found["a drift"] = (with_drift, list(pole))

    # second pole searched with the first held, then both refined
    starts = [(radius, angle, second_radius, second_angle)
              for second_radius in 1 - np.geomspace(0.5, 1 - largest_radius, 12)
              for second_angle in np.linspace(0.0, math.pi, 120)]
    start = min(starts, key=lambda poles: _misfit_power(samples, with_second(poles)))
    poles = _refine(misfit(with_second), start, [0.5, 0.0, 0.5, 0.0], [largest_radius, math.pi, largest_radius, math.pi],
                    [1e-3, 1e-2, 1e-3, 1e-2])
    found["a second decaying mode"] = (with_second, list(poles))

    return {name: (1 - _misfit_power(samples, build(poles)) / alone if alone > 0 else 0.0, *_tone_of(samples, build, poles))
            for name, (build, poles) in found.items()}


def _check_record(samples: np.ndarray, rate: float, frequency: float, minimum_periods: float = MINIMUM_PERIODS) -> None:
    if samples.ndim != 1 or len(samples) < MINIMUM_SAMPLES:
        raise MeasurementError(f"tone fit needs at least {MINIMUM_SAMPLES} samples, got {samples.size}")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("record contains non-finite samples")
    if not (math.isfinite(rate) and rate > 0):
        raise MeasurementError(f"sampling rate {rate} is not positive")
    if not (math.isfinite(frequency) and 0 < frequency < rate / 2 * (1 - NYQUIST_MARGIN)):
        raise MeasurementError(f"{frequency:.6g} Hz is not between DC and Nyquist at {rate:.6g} Hz")
    periods = len(samples) * frequency / rate
    if periods < minimum_periods:
        raise MeasurementError(
            f"record holds {periods:.3g} periods of {frequency:.6g} Hz, at least {minimum_periods:g} are needed"
        )
    if np.ptp(samples) <= 1e-12 * max(np.max(np.abs(samples)), 1e-30):
        raise MeasurementError("record is flat")


def fit(samples, rate: float, frequency: float, harmonics: int = 1,
        maximum_residual: float = MAXIMUM_RESIDUAL, floor: float = 0.0,
        minimum_periods: float = MINIMUM_PERIODS, bound: bool = False, settling: bool = False) -> Fit:
    """Fit tones at frequency times 1 to harmonics, an offset and R^n cos(theta n + phi).

    With settling, a term A r^n joins them, for a record that starts while a common mode
    settles and shows through mismatch. It must fall to a twentieth over the record.

    The tone amplitudes are peak values. Harmonics at or above Nyquist are left out.
    The residual is the rms misfit over the rms of the fitted signal without its offset.
    A fundamental below floor (peak) has its standard error held against floor, since
    it only has to be shown that small. A fundamental that the fit cannot tell from the
    mode fails the fit, unless bound is set: the fit is then returned as unresolved, with a
    bound that also covers a fit with a drift and one with a second mode.
    """
    samples = np.asarray(samples, dtype=float)
    _check_record(samples, rate, frequency, minimum_periods)
    if harmonics < 1:
        raise MeasurementError("at least the fundamental must be fitted")
    omega = 2 * math.pi * frequency / rate
    orders = [order for order in range(1, harmonics + 1) if order * omega < math.pi * (1 - NYQUIST_MARGIN)]
    index = np.arange(len(samples), dtype=float)
    if len(samples) < 2 * len(orders) + 8 + 2 * settling:
        raise MeasurementError(f"{len(samples)} samples are too few for {len(orders)} tones and the mode"
                               + " and a settling term" * settling)

    # coarse search over the mode's pole, each point solved for its linear terms
    largest_radius = LEAST_DECAY ** (1 / len(samples))
    radii = 1 - np.geomspace(0.5, 1 - largest_radius, 16)
    angles = np.linspace(0.02, math.pi * 0.98, 160)
    best = (math.inf, None)
    for radius in radii:
        for angle in angles:
            _, misfit = _solve(samples, index, omega, orders, radius, angle)
            error = float(misfit @ misfit)
            if error < best[0]:
                best = (error, (radius, angle))

    # refine the pole by variable projection
    solution = least_squares(
        lambda pole: _solve(samples, index, omega, orders, *pole)[1],
        best[1],
        bounds=([0.5, 0.0], [largest_radius, math.pi]),
        x_scale=[1e-3, 1e-2],
        xtol=1e-15, ftol=1e-15, gtol=1e-15, max_nfev=400,
    )
    radius, angle = (float(value) for value in solution.x)
    terms, misfit = _solve(samples, index, omega, orders, radius, angle)
    settling_radius = 0.0
    if settling:
        radius, angle, settling_radius = _settle(samples, index, omega, orders, radius, angle, largest_radius)
        terms, misfit = _solve_settling(samples, index, omega, orders, (radius, angle, settling_radius))

    offset = float(terms[0])
    tones, phases = {}, {}
    for position, order in enumerate(orders):
        cosine, sine = terms[1 + 2 * position : 3 + 2 * position]
        tones[order] = float(math.hypot(cosine, sine))
        phases[order] = float(math.atan2(-sine, cosine))
    mode_at = 1 + 2 * len(orders)
    mode_amplitude = float(math.hypot(*terms[mode_at : mode_at + 2]))
    mode_phase = float(math.atan2(-terms[mode_at + 1], terms[mode_at]))
    settling_amplitude = float(terms[-1]) if settling else 0.0

    signal = samples - offset - misfit
    spread = math.sqrt(np.mean(signal**2))
    if spread == 0:
        raise MeasurementError("fitted tones and mode have no amplitude")
    residual_rms = math.sqrt(np.mean(misfit**2))
    residual = residual_rms / spread
    if residual > maximum_residual:
        raise MeasurementError(
            f"record is not steady tones with one decaying mode (fit residual {residual:.3g} above {maximum_residual:g})"
        )

    # A misfit that a second mode or a drift leaves can trade the tone against a mode of
    # nearly the same frequency. Its standard error then far exceeds what the record allows.
    if settling:
        _, fundamental_error = _tone_of(samples, _settling_basis(index, omega, orders),
                                        [radius, angle, settling_radius])
    else:
        covariance = _standard_errors(samples, index, omega, orders, radius, angle, terms, misfit)[1:3, 1:3]
        direction = terms[1:3] / tones[1] if tones[1] > 0 else np.array([1.0, 0.0])
        fundamental_error = math.sqrt(max(float(direction @ covariance @ direction), 0.0))
    allowed = MAXIMUM_TONE_ERROR * max(tones[1], floor, RESOLUTION * spread)
    resolved = fundamental_error <= allowed
    if not resolved and not bound:
        raise MeasurementError(
            f"the tone at {frequency:.6g} Hz cannot be told from the decaying mode "
            f"(standard error {fundamental_error:.3g} against {tones[1]:.3g})"
        )

    # The standard error holds only for a misfit without structure, and the solver's misfit
    # wanders. An unresolved tone is therefore bounded over the fit with a drift and the fit
    # with a second mode as well, and a record that holds a sizeable one of either is refused.
    alternative_bound = 0.0
    scale = max(floor, RESOLUTION * spread)
    if not resolved:
        extra = settling_radius**index if settling else None
        for name, (share, moved, error) in _structure(samples, index, omega, orders, radius, angle,
                                                      largest_radius, extra).items():
            structure = math.sqrt(share) * residual_rms
            if share > LARGEST_SHARE and structure > LARGEST_STRUCTURE * scale:
                raise MeasurementError(
                    f"record is not steady tones with one decaying mode: {name} takes {100 * share:.3g}% of "
                    f"the misfit ({structure:.3g} rms against {LARGEST_STRUCTURE * scale:.3g}), and the tone at "
                    f"{frequency:.6g} Hz cannot be told from the mode "
                    f"(standard error {fundamental_error:.3g} against {tones[1]:.3g})"
                )
            alternative_bound = max(alternative_bound, moved + BOUND_ERRORS * error)
    return Fit(tones, phases, offset, radius, angle, mode_amplitude, mode_phase, omega, residual_rms, residual,
               fundamental_error, resolved, alternative_bound, settling_amplitude, settling_radius)


def _settling_basis(index, omega, orders):
    return lambda poles: np.column_stack([_basis(index, omega, orders, poles[0], poles[1]), poles[2] ** index])


def _solve_settling(samples, index, omega, orders, poles):
    basis = _settling_basis(index, omega, orders)(poles)
    terms, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return terms, samples - basis @ terms


def _settle(samples, index, omega, orders, radius, angle, largest_radius) -> tuple[float, float, float]:
    """The mode's pole and the settling term's radius, refined together from several settling radii."""
    largest_settling = SETTLING_DECAY ** (1 / len(samples))
    best = (math.inf, None)
    for start in np.linspace(0.3, largest_settling, 8):
        poles = _refine(lambda poles: _solve_settling(samples, index, omega, orders, poles)[1],
                        [radius, angle, min(start, largest_settling * (1 - 1e-9))],
                        [0.5, 0.0, 0.0], [largest_radius, math.pi, largest_settling], [1e-3, 1e-2, 1e-2])
        misfit = _solve_settling(samples, index, omega, orders, poles)[1]
        if float(misfit @ misfit) < best[0]:
            best = (float(misfit @ misfit), poles)
    return tuple(float(value) for value in best[1])


def labelled(name: str, label: str | None) -> str:
    """Figure name with the signal's label after its first word: thd_db for v2 is thd_v2_db."""
    if not label:
        return name
    head, _, tail = name.partition("_")
    return f"{head}_{label}_{tail}"


def measure(argv: list[str] | None = None) -> dict[str, float]:
    parser = argparse.ArgumentParser(prog="python3 -m usvar.measure.tones", description=__doc__)
    add_record_options(parser)
    parser.add_argument("--freq", type=float, required=True, help="frequency of the stimulus in Hz")
    parser.add_argument("--harmonics", type=int, default=5, help="highest harmonic fitted")
    parser.add_argument("--input-mvpp", type=float, help="input level, for gain_db")
    parser.add_argument("--ripple-mvpp", type=float,
                        help="supply ripple; the record is then a quiet-input spur record")
    parser.add_argument("--max-residual", type=float, default=MAXIMUM_RESIDUAL,
                        help="largest rms misfit over rms signal")
    parser.add_argument("--floor-mvpp", type=float, default=0.0,
                        help="smallest fundamental that matters, against which a smaller one's error is held")
    parser.add_argument("--kick-mv", type=float,
                        help="peak of the half period of f0 at the input that starts the record; "
                             "the fitted mode must then be its ring")
    parser.add_argument("--kick-tolerance", type=float, default=0.25, help="largest relative error of the ring")
    parser.add_argument("--kick-f0-khz", type=float, nargs=2, default=(36.3438, 36.8562), metavar=("LOW", "HIGH"))
    parser.add_argument("--kick-q", type=float, nargs=2, default=(9.2, 10.8), metavar=("LOW", "HIGH"))
    parser.add_argument("--min-periods", type=float, default=MINIMUM_PERIODS,
                        help="fewest periods of the stimulus that the record must hold")
    parser.add_argument("--level-offset", type=float,
                        help="instant in each period at which the signal is valid, where its level is fitted; "
                             "by default the level comes from the same samples as the THD")
    parser.add_argument("--label", help="name of the signal, put after the first word of every figure")
    parser.add_argument("--settling", action="store_true",
                        help="fit a settling term A r^n as well, for a record that starts while a common mode settles")
    args = parser.parse_args(argv)
    if args.kick_mv is not None and not (args.kick_mv > 0 and 0 < args.kick_tolerance < 1):
        parser.error("--kick-mv must be positive and --kick-tolerance between 0 and 1")
    if not args.floor_mvpp >= 0:
        parser.error("--floor-mvpp must not be negative")
    if not args.min_periods > 0:
        parser.error("--min-periods must be positive")
    if args.label is not None and not args.label.isidentifier():
        parser.error("--label must be a plain word")
    if args.level_offset is not None and not 0 <= args.level_offset < args.period:
        parser.error("--level-offset must lie within one period")
    if args.level_offset is not None and args.ripple_mvpp is not None:
        parser.error("--level-offset is for a carrier record, not a spur record")
    floor = args.floor_mvpp / 2e3
    for name in ("input_mvpp", "ripple_mvpp"):
        value = getattr(args, name)
        if value is not None and not value > 0:
            parser.error(f"--{name.replace('_', '-')} must be positive")
    samples = sampled_record(args)
    rate = 1 / args.period
    spur_record = args.ripple_mvpp is not None
    result = fit(samples, rate, args.freq, args.harmonics, args.max_residual, floor, args.min_periods,
                 bound=spur_record, settling=args.settling)

    if spur_record:
        if result.fundamental == 0:
            raise MeasurementError("fitted spur is exactly zero")

        # An unresolved spur is counted at its bound, so the rejection is the least that the fit allows.
        spur_mvpp = 2e3 * (result.fundamental if result.resolved else result.fundamental_bound)
        rejection_db = 20 * math.log10(args.ripple_mvpp / spur_mvpp)
        figures = {"spur_mvpp": spur_mvpp, "rejection_db": rejection_db,
                   "spur_fitted_mvpp": 2e3 * result.fundamental}
        if not result.resolved:
            mode_f0, _ = result.mode_response(rate)
            print(f"note: {labelled('rejection_db', args.label)} = {rejection_db:.4g} is a bound, not a measurement: "
                  f"the tone at {args.freq:.6g} Hz ({1e6 * result.fundamental:.3g} uV, standard error "
                  f"{1e6 * result.fundamental_error:.3g} uV) is not resolved from the decaying mode at "
                  f"{mode_f0 / 1e3:.5g} kHz, so the spur is counted at the largest fitted tone plus {BOUND_ERRORS:g} "
                  f"standard errors of the fit alone, with a drift or with a second decaying mode")
    else:
        if result.fundamental**2 / 2 < 0.5 * np.var(samples):
            raise MeasurementError(f"no fundamental at {args.freq:.6g} Hz (it carries under half of the record's power)")
        if len(result.tones) < 2:
            raise MeasurementError(f"no harmonic of {args.freq:.6g} Hz lies below Nyquist")

        # Harmonics near the misfit cannot be told from it, so the row reads the bound.
        figures = {"thd_db": result.thd_bound_db, "thd_fitted_db": result.thd_db}
        level = result if args.level_offset is None else level_fit(args, rate, result)
        if not level.fundamental_least > 0:
            raise MeasurementError(
                f"the level at {args.freq:.6g} Hz ({2e3 * level.fundamental:.4g} mVpp) is lost in its standard "
                f"error ({2e3 * level.fundamental_error:.3g} mVpp)")

        # The row reads the least level that the fit allows.
        figures.update({"output_mvpp": 2e3 * level.fundamental_least, "output_fitted_mvpp": 2e3 * level.fundamental,
                        "output_error_mvpp": 2e3 * level.fundamental_error})
        if result.thd_at_floor:
            unresolved = result.unresolved()
            amplitudes = ", ".join(f"{1e6 * result.tones[order]:.2g}" for order in unresolved)
            print(f"note: {labelled('thd_db', args.label)} = {result.thd_bound_db:.4g} is a bound, not a "
                  f"measurement: harmonics {', '.join(map(str, unresolved))} ({amplitudes} uV) are not resolved "
                  f"above twice the fit's floor of {1e6 * result.floor:.2g} uV, so each is counted at its "
                  f"fitted amplitude plus the floor")
        if args.input_mvpp is not None:
            figures["gain_db"] = 20 * math.log10(figures["output_fitted_mvpp"] / args.input_mvpp)

    mode_f0, mode_q = result.mode_response(rate)
    figures.update({
        "mode_mv": 1e3 * result.mode_amplitude,
        "mode_f0_khz": mode_f0 / 1e3,
        "mode_q": mode_q,
        "fit_residual_uv": 1e6 * result.residual_rms,
        "tone_error_uv": 1e6 * result.fundamental_error,
    })
    if args.settling:
        figures.update({"settling_uv": 1e6 * result.settling_amplitude,
                        "settling_us": -1e6 / (rate * math.log(result.settling_radius)) if result.settling_radius > 0 else 0.0})
    if args.kick_mv is not None:
        if args.start is None:
            raise MeasurementError("a kicked record needs the start of its fit")
        # Branch b samples the input in phase 1 and integrator 1 takes it in phase 2, so V1 read
        # at the end of phase 1 answers the input of one clock period before.
        expected_mv = 1e3 * kick_ring(1e-3 * args.kick_mv, args.start, args.freq, offset=args.offset, lag=1)
        check_mode(figures, expected_mv, args.kick_tolerance, tuple(args.kick_f0_khz), tuple(args.kick_q))
        figures["kick_ring_mv"] = expected_mv
    return {labelled(name, args.label): value for name, value in figures.items()}


def level_fit(args: argparse.Namespace, rate: float, distortion: Fit) -> Fit:
    """The tone fitted again where the signal is valid, which must agree with the THD's own fit."""
    instants = argparse.Namespace(**{**vars(args), "offset": args.level_offset})
    level = fit(sampled_record(instants), rate, args.freq, args.harmonics, args.max_residual,
                minimum_periods=args.min_periods, settling=args.settling)
    apart = abs(level.fundamental - distortion.fundamental)
    errors = math.hypot(level.fundamental_error, distortion.fundamental_error)
    if apart > BOUND_ERRORS * errors + LEVEL_AGREEMENT * level.fundamental:
        raise MeasurementError(
            f"the level at {1e6 * args.level_offset:.3g} us of each period ({2e3 * level.fundamental:.5g} mVpp) "
            f"and at {1e6 * args.offset:.3g} us ({2e3 * distortion.fundamental:.5g} mVpp) differ by more than "
            f"{100 * LEVEL_AGREEMENT:g}% and {BOUND_ERRORS:g} standard errors of the two ({2e3 * errors:.3g} mVpp)")
    return level


def main(argv: list[str] | None = None) -> int:
    return run(measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
