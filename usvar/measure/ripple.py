"""Supply ripple at any frequency: where the clock folds it, what the supply carried, and V1's tone there."""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from usvar.measure import drive, live, stimulus, tones
from usvar.measure.records import MeasurementError, finish, read_wrdata, run, sample, signal

CLOCK_HZ = 1.0e6
F0_HZ = 36.6e3

# the psr bench's fit: V1 at the end of phase 1, 61 samples from 29 us
FIT_START = 29e-6
SAMPLE_OFFSET = 0.49e-6
BENCH_SAMPLES = 61
FLOOR_MVPP = 0.01
HARMONICS = 3

# The resonator lifts the harmonics of a low ripple that land near f0 to the size of the
# fundamental that it holds down, so the fit takes every harmonic up to 1.5 f0. At 10 kHz,
# slow_cold sample 2 left 0.21 and 0.19 uV at 30 and 40 kHz beside 0.48 uV at 10 kHz.
HARMONIC_REACH = 1.5
BAND_HZ = (30e3, 44e3)

# Off f0 the window holds this many periods of the tone it fits, a margin over the fit's own two.
LEAST_PERIODS = 2.2

# The supply's tone is fitted on a uniform grid together with the clock's harmonics, which the
# biquad's current pulses leave on the pin through the supply's 0.5 ohm.
GRID_POINTS_PER_PERIOD = 40
GRID_STEP = 10e-9
CLOCK_HARMONICS = 20
RIPPLE_TOLERANCE = 0.02
RIPPLE_MISFIT = 0.1


@dataclass(frozen=True)
class Image:
    """A ripple frequency and the tone that its samples make once a clock period."""

    ripple: float
    read: float
    conjugate: bool

    @property
    def folded(self) -> bool:
        return not math.isclose(self.read, self.ripple, rel_tol=1e-12)

    def sampled_phase(self, phase: float) -> float:
        """Phase at the read frequency of samples of cos(2 pi f t + phase) taken at t = 0, 1/fc, 2/fc and on."""
        return -phase if self.conjugate else phase


def image(frequency: float, clock: float = CLOCK_HZ) -> Image:
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasurementError(f"ripple frequency {frequency} Hz is not positive")
    if not (math.isfinite(clock) and clock > 0):
        raise MeasurementError(f"clock {clock} Hz is not positive")
    rest = frequency - round(frequency / clock) * clock
    read = abs(rest)
    if not (read > 1e-9 * clock and read < clock / 2 * (1 - tones.NYQUIST_MARGIN)):
        raise MeasurementError(f"{frequency:.6g} Hz folds to {read:.6g} Hz, at DC or Nyquist of the {clock:.6g} Hz clock")
    return Image(frequency, read, rest < 0)


@dataclass(frozen=True)
class Window:
    """The fit's samples of V1 and the transient that holds them."""

    start: float
    samples: int
    offset: float = SAMPLE_OFFSET
    clock: float = CLOCK_HZ

    @property
    def stop(self) -> float:
        """End of the fit, a little after its last sample, as the psr bench's 89.6 us."""
        return self.start + self.offset + (self.samples - 1) / self.clock + 0.11 / self.clock

    @property
    def record(self) -> float:
        return self.stop + 0.4 / self.clock


def window(found: Image, start: float = FIT_START, clock: float = CLOCK_HZ) -> Window:
    """The bench's 61 samples, or more where they hold fewer than LEAST_PERIODS of the tone."""
    return Window(start, max(BENCH_SAMPLES, math.ceil(LEAST_PERIODS * clock / found.read)), clock=clock)


@dataclass(frozen=True)
class Supply:
    """The ripple that the supply pin carried over the fit: cos(2 pi f t + phase)."""

    peak: float
    phase: float
    misfit: float


def supply_tone(time: np.ndarray, values: np.ndarray, frequency: float, start: float, stop: float,
                clock: float = CLOCK_HZ) -> Supply:
    """The supply's tone at frequency over start to stop, fitted beside an offset and the clock's harmonics.

    misfit is the rms of what is left over the tone's rms.
    """
    step = min(GRID_STEP, 1 / (GRID_POINTS_PER_PERIOD * frequency))
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(f"the supply record ({time[0]:.4g} to {time[-1]:.4g} s) does not hold {start:.4g} "
                               f"to {stop:.4g} s")
    grid = np.arange(start, stop, step)
    level = np.interp(grid, time, values)
    columns = [np.ones_like(grid), np.cos(2 * math.pi * frequency * grid), np.sin(2 * math.pi * frequency * grid)]
    for order in range(1, CLOCK_HARMONICS + 1):
        if order * clock < 0.5 / step and not math.isclose(order * clock, frequency, rel_tol=1e-6):
            columns += [np.cos(2 * math.pi * order * clock * grid), np.sin(2 * math.pi * order * clock * grid)]
    basis = np.column_stack(columns)
    terms, *_ = np.linalg.lstsq(basis, level, rcond=None)
    peak = math.hypot(terms[1], terms[2])
    if not peak > 0:
        raise MeasurementError(f"the supply carries no tone at {frequency:.6g} Hz")
    left = level - basis @ terms
    return Supply(peak, math.atan2(-terms[2], terms[1]), math.sqrt(np.mean(left**2)) / (peak / math.sqrt(2)))


def check_supply(supply: Supply, ripple_mvpp: float, frequency: float) -> None:
    wanted = ripple_mvpp / 2e3
    if not abs(supply.peak - wanted) <= RIPPLE_TOLERANCE * wanted:
        raise MeasurementError(f"the supply carried {2e3 * supply.peak:.4g} mVpp at {frequency:.6g} Hz where the bench "
                               f"meant {ripple_mvpp:g} mVpp (more than {100 * RIPPLE_TOLERANCE:g}% off)")
    if not supply.misfit <= RIPPLE_MISFIT:
        raise MeasurementError(f"the supply is not a tone at {frequency:.6g} Hz: what is left of it is "
                               f"{100 * supply.misfit:.3g}% of the tone, against {100 * RIPPLE_MISFIT:g}%")


@dataclass(frozen=True)
class Spur:
    """V1's tone at the ripple's read frequency, against the ripple's own samples."""

    image: Image
    fit: tones.Fit
    ripple_mvpp: float
    phase: float

    @property
    def resolved(self) -> bool:
        return self.fit.resolved

    @property
    def mvpp(self) -> float:
        """The fitted tone, or where the fit cannot tell it from the mode, the bound that the fit allows."""
        return 2e3 * (self.fit.fundamental if self.fit.resolved else self.fit.fundamental_bound)

    @property
    def rejection_db(self) -> float:
        return 20 * math.log10(self.ripple_mvpp / self.mvpp)

    @property
    def error_mvpp(self) -> float:
        return 2e3 * self.fit.fundamental_error

    @property
    def phase_deg(self) -> float:
        return math.degrees(self.phase)

    def band_harmonics(self) -> dict[int, float]:
        """Harmonics of the read frequency inside the carrier band, in mVpp."""
        return {order: 2e3 * value for order, value in self.fit.tones.items()
                if order > 1 and BAND_HZ[0] <= order * self.image.read <= BAND_HZ[1]}

    @property
    def phasor(self) -> complex:
        """V1's fitted tone in V peak, at its phase over the ripple's."""
        return self.fit.fundamental * complex(math.cos(self.phase), math.sin(self.phase))


def harmonics(found: Image) -> int:
    return max(HARMONICS, math.ceil(HARMONIC_REACH * F0_HZ / found.read))


def spur(samples, found: Image, ripple_mvpp: float, ripple_phase: float, clock: float = CLOCK_HZ,
         floor_mvpp: float = FLOOR_MVPP) -> Spur:
    """V1's tone in samples taken once a clock period, ripple_phase being the ripple's phase at the first sample."""
    if not (math.isfinite(ripple_mvpp) and ripple_mvpp > 0):
        raise MeasurementError(f"ripple of {ripple_mvpp} mVpp is not positive")
    fit = tones.fit(samples, clock, found.read, harmonics(found), floor=floor_mvpp / 2e3, bound=True)
    if fit.fundamental == 0:
        raise MeasurementError("fitted spur is exactly zero")
    relative = fit.phases[1] - found.sampled_phase(ripple_phase)
    return Spur(found, fit, ripple_mvpp, math.remainder(relative, 2 * math.pi))


def measure(v1: Path, supply: Path, frequency: float, ripple_mvpp: float, start: float = FIT_START,
            clock: float = CLOCK_HZ) -> tuple[Spur, Window, Supply]:
    """The spur of one psr run at a ripple frequency, from its V1 and supply records."""
    found = image(frequency, clock)
    span = window(found, start, clock)
    time, level = signal(read_wrdata(supply), 1)
    first = start + span.offset
    ripple = supply_tone(time, level, frequency, first, span.stop, clock)
    check_supply(ripple, ripple_mvpp, frequency)

    time, values = signal(read_wrdata(v1), 1)
    if time[-1] < span.stop - 0.11 / clock:
        raise MeasurementError(f"{v1} ends at {time[-1]:.4g} s, before the fit's last sample at {span.stop:.4g} s")
    samples = sample(time, values, 1 / clock, start, span.offset, span.stop)
    if len(samples) != span.samples:
        raise MeasurementError(f"{v1} gave {len(samples)} samples where the window holds {span.samples}")
    return spur(samples, found, ripple_mvpp, 2 * math.pi * frequency * first + ripple.phase, clock), span, ripple


def least(rejections: dict[str, float]) -> tuple[str, float]:
    """The name and figure of the least rejection."""
    if not rejections:
        raise MeasurementError("no rejection to compare")
    name = min(rejections, key=rejections.get)
    return name, rejections[name]


def figures(folder: Path, frequency: float, ripple_mvpp: float, kick_mv: float, kick_tolerance: float) -> dict[str, float]:
    """The figures of one run of the psr deck with its ripple at frequency, held to a live filter by the kick's ring."""
    found, span, supply = measure(folder / "v1.txt", folder / "vdd.txt", frequency, ripple_mvpp)
    fit = found.fit
    mode_f0, mode_q = fit.mode_response(CLOCK_HZ)
    result = {"supply_mvpp": 2e3 * supply.peak, "supply_misfit": supply.misfit, "read_khz": found.image.read / 1e3,
              "spur_mvpp": found.mvpp, "rejection_db": found.rejection_db, "spur_fitted_mvpp": 2e3 * fit.fundamental,
              "tone_error_mvpp": found.error_mvpp, "phase_deg": found.phase_deg, "spur_resolved": float(found.resolved),
              "mode_mv": 1e3 * fit.mode_amplitude, "mode_f0_khz": mode_f0 / 1e3, "mode_q": mode_q,
              "fit_residual_uv": 1e6 * fit.residual_rms}
    band = found.band_harmonics()
    result["band_harmonics"] = len(band)
    if band:
        result["band_harmonic_mvpp"] = max(band.values())

    # The kick is half a period of f0 at the input whatever the ripple, and branch b takes it one
    # clock period before V1 shows it.
    expected = 1e3 * live.kick_ring(1e-3 * kick_mv, span.start, F0_HZ, offset=span.offset, lag=1)
    live.check_mode(result, expected, kick_tolerance, live.F0_LIMITS_KHZ, live.Q_LIMITS)
    result["kick_ring_mv"] = expected
    if not found.resolved:
        print(f"note: rejection_db = {found.rejection_db:.4g} is a bound, not a measurement: the tone at "
              f"{found.image.read:.6g} Hz ({1e6 * fit.fundamental:.3g} uV, standard error {1e6 * fit.fundamental_error:.3g} "
              f"uV) is not resolved from the decaying mode")
    return result


def main(argv: list[str] | None = None) -> int:
    """The post of a psr run with its ripple moved: the bench's own stimulus checks, then the spur at the ripple."""
    parser = argparse.ArgumentParser(prog="python3 -m usvar.measure.ripple", description=__doc__)
    parser.add_argument("--freq", type=float, required=True, help="ripple frequency on VDD in Hz")
    parser.add_argument("--ripple-mvpp", type=float, default=20.0)
    parser.add_argument("--kick-mv", type=float, default=40.0, help="peak of the half period of f0 at the input")
    parser.add_argument("--kick-tolerance", type=float, default=0.5, help="largest relative error of its ring")
    args = parser.parse_args(argv)
    folder = Path(os.environ["SIGNOFF_DIR"])

    if stimulus.main([str(folder / "levels.txt")]):
        return 2
    span = window(image(args.freq))
    if drive.main([str(folder / "vin.txt"), "--freq", f"{F0_HZ:g}", "--mvpp", f"{2 * args.kick_mv:g}", "--periods",
                   "0.5", "--start", "0", "--stop", f"{span.stop:.6g}", "--period", f"{1 / CLOCK_HZ:g}",
                   "--offset", f"{SAMPLE_OFFSET:g}"]):
        return 2
    status = run(lambda _: figures(folder, args.freq, args.ripple_mvpp, args.kick_mv, args.kick_tolerance), None)
    return finish(folder, status)


if __name__ == "__main__":
    sys.exit(main())
