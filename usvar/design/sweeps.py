"""Frequency response, ratio Monte Carlo and noise spectrum of the z-domain model, recorded and plotted."""

import argparse
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

from usvar.design import model
from usvar.measure.response import read_points
from usvar.measure.records import MeasurementError

SWEEP_HZ = (20e3, 60e3)
SWEEP_POINTS = 401
LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "usvar.limits.toml"


def row_limits(path: Path = LIMITS) -> dict[str, tuple[float, float]]:
    """min and max of the f0 and q rows of the locked limits."""
    rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
    try:
        return {name: (float(rows[name]["min"]), float(rows[name]["max"])) for name in ("f0", "q")}
    except KeyError as error:
        raise MeasurementError(f"{path} has no min and max for row {error}") from error


def response_table(corners: dict[str, model.Parameters], frequency: np.ndarray) -> str:
    names = list(corners)
    lines = ["# frequency_hz " + " ".join(f"{name}_db {name}_deg" for name in names)]
    responses = {name: model.response(parameters, frequency) for name, parameters in corners.items()}
    for index, point in enumerate(frequency):
        values = []
        for name in names:
            value = responses[name][index]
            values += [f"{20 * math.log10(abs(value)):.4f}", f"{math.degrees(np.angle(value)):.3f}"]
        lines.append(f"{point:.1f} " + " ".join(values))
    return "\n".join(lines) + "\n"


def monte_carlo_summary(name: str, parameters: model.Parameters, samples: int, seed: int,
                        limits: dict[str, tuple[float, float]]) -> tuple[str, np.ndarray, np.ndarray]:
    f0, q = model.monte_carlo(parameters, samples, seed)
    f0_khz = f0 / 1e3
    inside = ((f0_khz >= limits["f0"][0]) & (f0_khz <= limits["f0"][1])
              & (q >= limits["q"][0]) & (q <= limits["q"][1]))
    nominal_f0, nominal_q = model.poles(parameters)
    text = (f"{name}: {samples} samples, seed {seed}; nominal f0 {nominal_f0 / 1e3:.4f} kHz, Q {nominal_q:.4f}; "
            f"f0 mean {f0_khz.mean():.4f} kHz, sigma {1e3 * f0_khz.std(ddof=1):.3f} Hz, "
            f"range {f0_khz.min():.4f} to {f0_khz.max():.4f} kHz; "
            f"Q mean {q.mean():.4f}, sigma {q.std(ddof=1):.5f}, range {q.min():.4f} to {q.max():.4f}; "
            f"inside the f0 and q rows {int(inside.sum())} of {samples}")
    return text, f0_khz, q


def plot_response(corners: dict[str, model.Parameters], points: dict[str, np.ndarray] | None, out: Path,
                  label: str) -> None:
    import matplotlib.pyplot as plt

    frequency = np.linspace(*SWEEP_HZ, SWEEP_POINTS)
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6.4, 4.6), dpi=100, sharex=True)
    for name, parameters in corners.items():
        value = model.response(parameters, frequency)
        gain.plot(frequency / 1e3, 20 * np.log10(np.abs(value)), linewidth=0.9, label=f"model, {name}")
        phase.plot(frequency / 1e3, np.degrees(np.angle(value)), linewidth=0.9)
    if points is not None:
        gain.plot(points["frequency_hz"] / 1e3, points["gain_db"], "ko", markersize=3.5,
                  label="transistors, carrier bench, typical")
        if "phase_deg" in points:
            phase.plot(points["frequency_hz"] / 1e3, points["phase_deg"], "ko", markersize=3.5)
    gain.set_ylabel("V1 over input (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (kHz)")
    gain.set_title(label, fontsize=9)
    for axes in (gain, phase):
        axes.grid(linewidth=0.3)
    gain.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)


def plot_monte_carlo(f0_khz: np.ndarray, q: np.ndarray, limits, out: Path, label: str) -> None:
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(6.4, 2.8), dpi=100)
    left.hist(f0_khz, bins=40, color="0.4")
    left.set_xlabel("f0 (kHz)")
    right.hist(q, bins=40, color="0.4")
    right.set_xlabel("Q")
    for axes in (left, right):
        axes.ticklabel_format(axis="x", useOffset=False)
    left.set_ylabel("samples")
    figure.suptitle(label, fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def plot_noise(corners: dict[str, model.Parameters], out: Path, label: str) -> None:
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for name, parameters in corners.items():
        frequency, parts = model.noise_spectrum(parameters)
        ktc = sum(value for key, value in parts.items() if key.startswith("ktc"))
        ota = sum(value for key, value in parts.items() if key.startswith("ota"))
        line, = axes.plot(frequency / 1e3, 1e9 * np.sqrt(ktc + ota), linewidth=1.0,
                          label=f"total, {name}, {parameters.temperature_c:g} C")
        axes.plot(frequency / 1e3, 1e9 * np.sqrt(ktc), "--", color=line.get_color(), linewidth=0.7,
                  label=f"kT/C, {name}")
        axes.plot(frequency / 1e3, 1e9 * np.sqrt(ota), ":", color=line.get_color(), linewidth=0.7,
                  label=f"OTAs, {name}")
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("V1 noise (nV/sqrt(Hz))")
    axes.set_title(label, fontsize=9)
    axes.grid(linewidth=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(out)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m usvar.design.sweeps", description=__doc__)
    parser.add_argument("parameters", type=Path, nargs="+", help="parameter files of model bench runs, one a corner")
    parser.add_argument("--response", type=Path, help="table of the frequency response at every corner")
    parser.add_argument("--response-plot", type=Path)
    parser.add_argument("--points", type=Path, help="recorded transistor points to draw over the response")
    parser.add_argument("--monte-carlo", type=Path, help="summary of the ratio Monte Carlo at every corner")
    parser.add_argument("--monte-carlo-plot", type=Path, help="histograms of the first corner")
    parser.add_argument("--noise-plot", type=Path)
    parser.add_argument("--samples", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--label", default="z-domain model")
    args = parser.parse_args(argv)
    try:
        corners = {}
        for path in args.parameters:
            parameters = model.read_parameters(path)
            corners[parameters.corner] = parameters
        if args.response:
            args.response.write_text(response_table(corners, np.linspace(*SWEEP_HZ, SWEEP_POINTS)))
        if args.response_plot:
            points = read_points(args.points) if args.points else None
            plot_response(corners, points, args.response_plot, args.label)
        if args.monte_carlo or args.monte_carlo_plot:
            limits = row_limits()
            summaries, first = [], None
            for name, parameters in corners.items():
                text, f0_khz, q = monte_carlo_summary(name, parameters, args.samples, args.seed, limits)
                summaries.append(text)
                print(text)
                first = first or (name, f0_khz, q)
            if args.monte_carlo:
                args.monte_carlo.write_text("\n".join(summaries) + "\n")
            if args.monte_carlo_plot:
                plot_monte_carlo(first[1], first[2], limits, args.monte_carlo_plot,
                                 f"{args.label}, {first[0]}, {args.samples} samples")
        if args.noise_plot:
            plot_noise({name: parameters for name, parameters in corners.items() if parameters.noise},
                       args.noise_plot, args.label)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
