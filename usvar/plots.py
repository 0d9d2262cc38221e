"""Datasheet plots from the ring-down, carrier and psr records of a sign-off run."""

import argparse
import tomllib
from pathlib import Path

import numpy as np

from usvar import ringdown, tones
from usvar.records import MeasurementError, post_figures, read_wrdata, sample, signal

PERIOD = 1e-6
OFFSET = 0.49e-6
SPUR_ROWS = ("supply_spur", "supply_spur_stretch")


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


def tones_plot(record: Path, out: Path, start: float, stop: float, frequency: float, harmonics: int,
               title: str) -> None:
    """V1 with its fit of steady tones and the decaying mode, and the misfit below."""
    import matplotlib.pyplot as plt

    time, values = signal(read_wrdata(record), 1)
    instants, held = held_samples(time, values, start, stop)
    fit = tones.fit(held, 1 / PERIOD, frequency, harmonics)
    index = np.arange(len(held))
    steady, mode = fit.steady(index), fit.mode(index)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    upper.plot(time * 1e6, values * 1e3, color="0.75", linewidth=0.6, label="V1")
    upper.plot(instants * 1e6, held * 1e3, ".", markersize=2, label="held samples")
    upper.plot(instants * 1e6, steady * 1e3, "k--", linewidth=0.8,
               label=f"steady tone, {2e3 * fit.fundamental:.4g} mVpp")
    upper.plot(instants * 1e6, (fit.offset + mode) * 1e3, ":", linewidth=0.8,
               label=f"natural mode, {1e3 * fit.mode_amplitude:.3g} mV at {start * 1e6:.0f} us")
    upper.set_xlim(0, time[-1] * 1e6)
    upper.set_ylabel("V1, differential (mV)")
    upper.set_title(title, fontsize=9)
    upper.legend(fontsize=7, loc="upper right")
    lower.plot(instants * 1e6, (held - steady - mode) * 1e6, ".-", markersize=2, linewidth=0.5)
    lower.set_xlabel("time (us)")
    lower.set_ylabel("misfit (uV)")
    figure.tight_layout()
    figure.savefig(out)


def spur_rows(limits: Path) -> dict[str, dict]:
    """The supply_spur rows of the limits file, which name the corners, samples and bars."""
    try:
        rows = {row["name"]: row for row in tomllib.loads(limits.read_text()).get("spec", [])}
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"cannot read {limits}: {error}") from error
    missing = [name for name in SPUR_ROWS if name not in rows]
    if missing:
        raise MeasurementError(f"{limits} holds no row {', '.join(missing)}")
    for name in SPUR_ROWS:
        if not {"min", "corners", "samples"} <= set(rows[name]):
            raise MeasurementError(f"row {name} of {limits} needs min, corners and samples")
    return {name: rows[name] for name in SPUR_ROWS}


def spur_rejection(run: Path, corners: list[str], samples: int) -> dict[str, list[float]]:
    """rejection_db of every mismatch sample of the psr bench, by corner and in sample order."""
    if not corners or samples < 1:
        raise MeasurementError("no corner or sample to read")
    rejection = {}
    for corner in corners:
        rejection[corner] = []
        for number in range(1, samples + 1):
            log = run / "psr" / f"{corner}_sample_{number}" / "post.log"
            figures = post_figures(log)
            if "rejection_db" not in figures:
                raise MeasurementError(f"{log} holds no rejection_db")
            rejection[corner].append(figures["rejection_db"])
    return rejection


def worst_sample(rejection: dict[str, list[float]]) -> tuple[str, int, float]:
    """Corner, sample number and figure of the least rejection."""
    return min(((corner, number, value) for corner, values in rejection.items()
                for number, value in enumerate(values, start=1)), key=lambda found: found[2])


def spur_plot(run: Path, limits: Path, out: Path, title: str) -> None:
    import matplotlib.pyplot as plt

    rows = spur_rows(limits)
    row, stretch = rows["supply_spur"], rows["supply_spur_stretch"]
    rejection = spur_rejection(run, row["corners"], row["samples"])
    corner, number, value = worst_sample(rejection)

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    spread = np.linspace(-0.16, 0.16, row["samples"])
    for position, values in enumerate(rejection.values()):
        axes.plot(position + spread, values, "o", color="C0", markersize=5,
                  label=f"mismatch samples 1 to {row['samples']}, left to right" if position == 0 else None)
    axes.axhline(row["min"], color="C3", linewidth=1.0, label=f"supply_spur, at least {row['min']:g} dB")
    axes.axhline(stretch["min"], color="C1", linewidth=1.0, linestyle="--",
                 label=f"stretch, at least {stretch['min']:g} dB")
    axes.annotate(f"worst {value:.1f} dB", (list(rejection).index(corner) + spread[number - 1], value),
                  xytext=(8, -4), textcoords="offset points", fontsize=7)
    axes.set_xticks(range(len(rejection)), list(rejection))
    axes.set_xlim(-0.5, len(rejection) - 0.5)
    axes.set_ylim(row["min"] - 12, max(max(values) for values in rejection.values()) + 4)
    axes.set_ylabel("rejection of 20 mVpp at f0 (dB)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7, loc="lower center", ncol=3)
    figure.tight_layout()
    figure.savefig(out)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m usvar.plots", description=__doc__)
    parser.add_argument("--run", type=Path, required=True, help="spec folder of a sign-off run")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--out", type=Path, required=True, help="folder for the PNG files")
    parser.add_argument("--netlist", default="extracted OTA and CMFB",
                        help="what the run simulated, for the titles")
    parser.add_argument("--limits", type=Path, default=Path("signoff/usvar.limits.toml"),
                        help="limits file with the supply_spur rows")
    args = parser.parse_args(argv)
    label = f"{args.netlist}, {args.corner}"

    # the same windows and harmonics as the benches' own fits
    ringdown_plot(args.run / "ringdown" / args.corner / "v1.txt", args.out / "ringdown.png",
                  14e-6, 69.6e-6, f"Ring-down, {label}")
    tones_plot(args.run / "carrier" / args.corner / "v1.txt", args.out / "carrier.png",
               28e-6, 115.6e-6, 36.6e3, 5, f"Carrier at f0, {label}")
    tones_plot(args.run / "psr" / f"{args.corner}_sample_1" / "v1.txt", args.out / "psr.png",
               29e-6, 99.6e-6, 36.6e3, 3, f"Supply ripple at f0, quiet input, {label}, mismatch sample 1")
    spur_plot(args.run, args.limits, args.out / "supply_spur.png",
              f"Supply spur at each corner, {args.netlist}, 20 mVpp ripple at f0")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
