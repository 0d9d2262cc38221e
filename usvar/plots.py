"""Datasheet plots from the ring-down and carrier records of a sign-off run."""

import argparse
from pathlib import Path

import numpy as np

from usvar import ringdown, spectrum
from usvar.records import read_wrdata, sample, signal

PERIOD = 1e-6
OFFSET = 0.49e-6


def held_samples(time: np.ndarray, values: np.ndarray, start: float, stop: float) -> tuple[np.ndarray, np.ndarray]:
    held = sample(time, values, PERIOD, start, OFFSET, stop)
    return start + OFFSET + PERIOD * np.arange(len(held)), held


def ringdown_plot(record: Path, out: Path, start: float, stop: float, title: str) -> None:
    import matplotlib.pyplot as plt

    time, values = signal(read_wrdata(record), 1)
    instants, held = held_samples(time, values, start, stop)
    fit = ringdown.fit(held, 1 / PERIOD)
    envelope = fit.amplitude * fit.radius ** np.arange(len(held))

    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.plot(time * 1e6, values * 1e3, color="0.75", linewidth=0.6, label="V1")
    axes.plot(instants * 1e6, held * 1e3, ".", markersize=2, label="held samples")
    axes.plot(instants * 1e6, (fit.offset + envelope) * 1e3, "k--", linewidth=0.8,
              label=f"fit: f0 = {fit.f0 / 1e3:.3f} kHz, Q = {fit.q:.3f}")
    axes.plot(instants * 1e6, (fit.offset - envelope) * 1e3, "k--", linewidth=0.8)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V1, differential (mV)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(out)


def carrier_plot(record: Path, out: Path, start: float, stop: float, frequency: float, title: str) -> None:
    import matplotlib.pyplot as plt

    _, held = held_samples(*signal(read_wrdata(record), 1), start, stop)
    result = spectrum.carrier(held, 1 / PERIOD, frequency)
    record_spectrum = spectrum.windowed_spectrum(held, 1 / PERIOD)
    bins = np.arange(len(record_spectrum.power)) / record_spectrum.length / PERIOD
    level = 10 * np.log10(np.maximum(record_spectrum.power, 1e-30) / (result.amplitude**2 / 4))

    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.plot(bins / 1e3, level, linewidth=0.8)
    axes.set_xlim(0, 250)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("level (dBc per bin)")
    axes.set_title(f"{title}: {2e3 * result.amplitude:.0f} mVpp, THD {result.thd_db:.1f} dB", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m usvar.plots", description=__doc__)
    parser.add_argument("--run", type=Path, required=True, help="spec folder of a sign-off run")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--out", type=Path, required=True, help="folder for the PNG files")
    args = parser.parse_args(argv)
    label = f"schematic, {args.corner}"
    ringdown_plot(args.run / "ringdown" / args.corner / "v1.txt", args.out / "ringdown.png",
                  115e-6, 261e-6, f"Ring-down, {label}")
    carrier_plot(args.run / "carrier" / args.corner / "v1.txt", args.out / "carrier.png",
                 120e-6, 393.3e-6, 36.6e3, f"Carrier at f0, {label}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
