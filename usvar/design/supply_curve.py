"""Supply spur at V1 below the transistor curve, from each path's phasor at f0 through the loop's charge equations."""

import cmath
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from usvar.design import model
from usvar.measure.records import MeasurementError

F0_HZ = 36.6e3
FREQUENCIES = (100.0, 300.0, 1e3, 3e3, 10e3)
INTEGRATORS = (1, 2)

# The model's Q row holds it within 3% of the transistors', and the transfer's fall from f0 moves with Q.
Q_SHARE = 0.03
ERRORS = 3.0


@dataclass(frozen=True)
class SupplyPath:
    """One path of the supply into the loop: V1's tone at f0 (V peak, phase over the ripple's) and its standard error."""

    name: str
    integrator: int
    phasor: complex
    error: float


@dataclass(frozen=True)
class Split:
    corner: str
    sample: int
    ripple_mvpp: float
    paths: list[SupplyPath]


def read_split(path: Path) -> Split:
    """The paths of one corner and mismatch sample; anything missing or garbled raises."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"cannot read the supply paths from {path}: {error}") from error

    def number(entry: dict, key: str, where: str, least: float = -math.inf) -> float:
        value = entry.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not (math.isfinite(value) and value >= least):
            raise MeasurementError(f"{path}: {where} needs {key} as a number of at least {least:g}, not {value!r}")
        return float(value)

    corner = table.get("corner")
    if not isinstance(corner, str) or not corner:
        raise MeasurementError(f"{path}: no corner name")
    sample = table.get("sample")
    if isinstance(sample, bool) or not isinstance(sample, int) or sample < 0:
        raise MeasurementError(f"{path}: sample must be a mismatch sample's number, or 0 for none, not {sample!r}")
    if number(table, "frequency_hz", "the file") != F0_HZ:
        raise MeasurementError(f"{path}: the paths must be phasors at {F0_HZ:g} Hz")
    ripple = number(table, "ripple_mvpp", "the file", 1e-9)

    entries = table.get("path")
    if not isinstance(entries, list) or not entries:
        raise MeasurementError(f"{path}: no [[path]] entries")
    paths = []
    for position, entry in enumerate(entries, start=1):
        where = f"path {position}"
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise MeasurementError(f"{path}: {where} has no name")
        integrator = entry.get("integrator")
        if integrator not in INTEGRATORS or isinstance(integrator, bool):
            raise MeasurementError(f"{path}: path {name} enters integrator {integrator!r}, not 1 or 2")
        peak = 1e-6 * number(entry, "peak_uv", f"path {name}", 0.0)
        phase = math.radians(number(entry, "phase_deg", f"path {name}"))
        paths.append(SupplyPath(name, integrator, cmath.rect(peak, phase), 1e-6 * number(entry, "error_uv", f"path {name}", 0.0)))
    if len({entry.name for entry in paths}) != len(paths):
        raise MeasurementError(f"{path}: two paths share a name")
    return Split(corner, sample, ripple, paths)


def transfers(parameters: model.Parameters, frequency) -> dict[int, np.ndarray]:
    """V1 as the next stage reads it in phase 1, over charge put onto each integrator's summing node each period.

    The charge follows the ripple at the end of its integrator's update. Integrator 2 updates in
    phase 1, where V1 is read, and integrator 1 in the phase 2 after it, so its ripple is read half
    a period later.
    """
    system = model.loop(parameters)
    matrix = system.matrix
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    z = np.exp(2j * math.pi * frequency / parameters.clock_hz)

    # charge at node 2 moves V2, and V1 through branch a in the same period
    entries = {1: np.array([1.0, 0.0]), 2: np.array([matrix[0, 1] / matrix[1, 1], 1.0])}
    found = {integrator: np.array([system.hold1 * np.linalg.solve(point * np.eye(2) - matrix, entry)[0]
                                   for point in z]) for integrator, entry in entries.items()}
    found[1] = found[1] * np.exp(1j * math.pi * frequency / parameters.clock_hz)
    return found


def path_spurs(parameters: model.Parameters, split: Split, frequency) -> dict[str, np.ndarray]:
    """Each path's tone at V1 (V peak, phase over the ripple's) at the frequencies, its charge gain set at f0."""
    at_f0 = transfers(parameters, F0_HZ)
    there = transfers(parameters, frequency)
    return {entry.name: entry.phasor / at_f0[entry.integrator][0] * there[entry.integrator] for entry in split.paths}


def spur(parameters: model.Parameters, split: Split, frequency) -> np.ndarray:
    return sum(path_spurs(parameters, split, frequency).values())


def tolerance(parameters: model.Parameters, split: Split, frequency: float, whole_f0: complex | None = None) -> float:
    """Largest difference in V peak between the model's spur and the transistors' at frequency that the model allows.

    Each path's phase away from f0 is known to half a clock period, since its charge may follow
    the ripple of either phase, and its size to the model's Q. The paths' own fit errors scale
    with their transfers. What the paths leave of the whole spur at f0 (whole_f0) may enter
    either integrator, so it is counted through the larger transfer.
    """
    at_f0 = transfers(parameters, F0_HZ)
    there = transfers(parameters, frequency)
    scale = {integrator: abs(there[integrator][0] / at_f0[integrator][0]) for integrator in INTEGRATORS}
    phase = math.pi * abs(F0_HZ - frequency) / parameters.clock_hz
    each = [abs(entry.phasor) * scale[entry.integrator] for entry in split.paths]
    bound = sum(each) * (2 * math.sin(phase / 2) + Q_SHARE)
    bound += ERRORS * math.sqrt(sum((entry.error * scale[entry.integrator]) ** 2 for entry in split.paths))
    if whole_f0 is not None:
        bound += abs(whole_f0 - sum(entry.phasor for entry in split.paths)) * max(scale.values())
    return bound


@dataclass(frozen=True)
class Agreement:
    model: float
    transistors: float
    bound: float

    @property
    def holds(self) -> bool:
        return abs(self.model - self.transistors) <= self.bound


def agreement(parameters: model.Parameters, split: Split, frequency: float, transistors: complex, error: float,
              whole_f0: complex | None = None) -> Agreement:
    """The model's spur against the transistors' at frequency, both in V peak, with the bound that they must meet.

    error is the transistors' standard error, of which ERRORS are added to the model's own bound.
    """
    modelled = abs(spur(parameters, split, frequency)[0])
    return Agreement(modelled, abs(transistors), tolerance(parameters, split, frequency, whole_f0) + ERRORS * error)
