"""Fundamental, harmonics and spurs of a sampled sine by a windowed FFT."""

import argparse
import math
from dataclasses import dataclass

import numpy as np
from scipy.signal.windows import blackmanharris

from usvar.measure.records import MeasurementError, add_record_options, checked_samples, run, sampled_record

LOBE_BINS = 4
MINIMUM_PERIODS = 9.5
HARMONICS = range(2, 6)


@dataclass(frozen=True)
class Spectrum:
    """Windowed spectrum of one record, normalised so that a tone's lobe power gives its amplitude."""

    power: np.ndarray
    rate: float
    length: int

    def bin_of(self, frequency: float) -> float:
        return frequency * self.length / self.rate

    def lobe_fits(self, frequency: float) -> bool:
        centre = round(self.bin_of(frequency))
        return centre - LOBE_BINS > LOBE_BINS and centre + LOBE_BINS < self.length / 2

    def amplitude(self, frequency: float) -> float:
        """Peak amplitude from the power in the main lobe around the tone."""
        if not self.lobe_fits(frequency):
            raise MeasurementError(f"{frequency:.6g} Hz lies within a window lobe of DC or Nyquist")
        centre = round(self.bin_of(frequency))
        return 2 * math.sqrt(self.power[centre - LOBE_BINS : centre + LOBE_BINS + 1].sum())


def windowed_spectrum(samples, rate: float) -> Spectrum:
    samples = checked_samples(samples, rate, 4 * LOBE_BINS)
    if np.ptp(samples) <= 1e-12 * max(np.max(np.abs(samples)), 1e-30):
        raise MeasurementError("record is flat")

    # the weighted mean leaves no DC in the window, so the lowest lobe stays clean
    window = blackmanharris(len(samples), sym=False)
    centred = samples - np.dot(window, samples) / window.sum()
    transform = np.fft.rfft(centred * window)
    power = np.abs(transform) ** 2 / (len(samples) * np.dot(window, window))
    return Spectrum(power, rate, len(samples))


def _check_tone(spectrum: Spectrum, frequency: float) -> None:
    if not (math.isfinite(frequency) and 0 < frequency < spectrum.rate / 2):
        raise MeasurementError(f"{frequency:.6g} Hz is not between DC and Nyquist at {spectrum.rate:.6g} Hz")
    periods = spectrum.bin_of(frequency)
    if periods < MINIMUM_PERIODS:
        raise MeasurementError(f"record holds {periods:.3g} periods of {frequency:.6g} Hz, at least {MINIMUM_PERIODS} are needed")


@dataclass(frozen=True)
class Carrier:
    amplitude: float
    harmonics: dict[int, float]

    @property
    def peak_to_peak(self) -> float:
        return 2 * self.amplitude

    @property
    def thd_db(self) -> float:
        distortion = sum(value**2 for value in self.harmonics.values())
        return 10 * math.log10(distortion / self.amplitude**2)


def carrier(samples, rate: float, frequency: float) -> Carrier:
    """Fundamental and harmonics 2 to 5 of a sine at a known frequency.

    Harmonics whose lobe reaches Nyquist are skipped rather than folded back.
    """
    record = windowed_spectrum(samples, rate)
    _check_tone(record, frequency)
    amplitude = record.amplitude(frequency)
    alternating_power = np.var(np.asarray(samples, dtype=float))
    if amplitude**2 / 2 < 0.5 * alternating_power:
        raise MeasurementError(f"no fundamental at {frequency:.6g} Hz (it carries under half of the record's power)")
    harmonics = {
        order: record.amplitude(order * frequency) for order in HARMONICS if record.lobe_fits(order * frequency)
    }
    if not harmonics:
        raise MeasurementError(f"no harmonic of {frequency:.6g} Hz lies below Nyquist")
    return Carrier(amplitude, harmonics)


def spur(samples, rate: float, frequency: float) -> float:
    """Peak amplitude of the tone at a given frequency."""
    record = windowed_spectrum(samples, rate)
    _check_tone(record, frequency)
    return record.amplitude(frequency)


def measure(argv: list[str] | None = None) -> dict[str, float]:
    parser = argparse.ArgumentParser(prog="python3 -m usvar.measure.spectrum", description=__doc__)
    add_record_options(parser)
    parser.add_argument("--freq", type=float, required=True, help="frequency of the sine in Hz")
    parser.add_argument("--input-mvpp", type=float, help="input amplitude, for gain_db")
    parser.add_argument("--spur-freq", type=float, help="frequency of a spur to measure (default --freq)")
    parser.add_argument("--ripple-mvpp", type=float,
                        help="supply ripple amplitude; the record is then a quiet-input spur record")
    args = parser.parse_args(argv)
    for name in ("input_mvpp", "ripple_mvpp"):
        value = getattr(args, name)
        if value is not None and not value > 0:
            parser.error(f"--{name.replace('_', '-')} must be positive")
    samples = sampled_record(args)
    rate = 1 / args.period
    spur_frequency = args.spur_freq or args.freq

    if args.ripple_mvpp is not None:
        spur_mvpp = 2e3 * spur(samples, rate, spur_frequency)
        return {"spur_mvpp": spur_mvpp, "rejection_db": 20 * math.log10(args.ripple_mvpp / spur_mvpp)}

    result = carrier(samples, rate, args.freq)
    figures = {"thd_db": result.thd_db, "output_mvpp": 1e3 * result.peak_to_peak}
    if args.input_mvpp is not None:
        figures["gain_db"] = 20 * math.log10(figures["output_mvpp"] / args.input_mvpp)
    if args.spur_freq is not None:
        if abs(args.spur_freq - args.freq) * len(samples) / rate <= 2 * LOBE_BINS:
            raise MeasurementError("spur lies within the window lobe of the fundamental")
        figures["spur_mvpp"] = 2e3 * spur(samples, rate, args.spur_freq)
    return figures


def main(argv: list[str] | None = None) -> int:
    return run(measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
