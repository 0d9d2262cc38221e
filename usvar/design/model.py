"""z-domain model of the biquad, with its parameters from block simulations at one corner."""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.linalg import expm

from usvar.design import noise
from usvar.design.poles import response_from_pole
from usvar.measure.records import MeasurementError, run

CLOCK_HZ = 1.0e6
SETTLE_S = 450e-9
BRANCHES = ("integrating1", "integrating2", "b", "d", "a", "c")
STRAYS = ("stray1", "stray2")
SIDES = ("positive", "negative")
AMPLIFIERS = ("ota1_update", "ota1_hold", "ota2_update", "ota2_hold")
SWITCHED = ("b", "d", "a", "c")

# kit's cap_cmim mismatch, a relative sigma of 1% over the square root of the area in um2
MISMATCH = 0.01


@dataclass(frozen=True)
class Amplifier:
    """An OTA in one phase: open-loop gain and closed-loop time constant in s."""

    gain: float
    tau: float


@dataclass(frozen=True)
class Unit:
    capacitance: float
    area_um2: float


@dataclass(frozen=True)
class Parameters:
    """Everything the model takes from one corner.

    units holds each branch's cap_cmim units on each side, strays the
    summing-node strays in F, switches the series resistance of each switched
    branch, and noise the folded OTA noise PSD of each source over the noise
    band (empty when the corner has none).
    """

    corner: str
    temperature_c: float
    units: dict[str, dict[str, list[Unit]]]
    strays: dict[str, dict[str, float]]
    amplifiers: dict[str, Amplifier]
    switches: dict[str, float]
    noise: dict[str, np.ndarray]
    clock_hz: float = CLOCK_HZ
    settle_s: float = SETTLE_S

    def capacitors(self) -> noise.Capacitors:
        sides = [noise.Side(**{name: sum(unit.capacitance for unit in self.units[side][name]) for name in BRANCHES},
                            **self.strays[side]) for side in SIDES]
        return noise.Capacitors(*sides)


# Settling

def settling_error(time: float, *taus: float) -> float:
    """Error left at time of a unit step through a cascade of first-order lags.

    Each lag follows the one before it, e_k' = (e_(k-1) - e_k) / tau_k, from
    e_k = 1 with e_0 = 0. A matrix exponential holds equal time constants too.
    """
    if not taus or not all(tau > 0 and math.isfinite(tau) for tau in taus):
        raise MeasurementError(f"time constants {taus} must be positive")
    rates = np.array([1 / tau for tau in taus])
    system = np.diag(-rates) + np.diag(rates[1:], -1)
    return float((expm(system * time) @ np.ones(len(taus)))[-1])


# Charge equations

@dataclass(frozen=True)
class Loop:
    """One clock period of the loop, x[n+1] = M x[n] + B vin[n+1], x = (V1, V2) after each update."""

    matrix: np.ndarray
    input: np.ndarray
    hold1: float
    errors: tuple[float, float]


def loop(parameters: Parameters) -> Loop:
    """Charge at each summing node, kept with the node at -Vout/A of its OTA in that phase.

    Integrator 2 updates in phase 1 from V1 as OTA1 holds it, and integrator 1
    in phase 2 from V2 as OTA2 holds it, from d, a and b. Per side:

        D2 V2' = H2 V2 + c k1 V1           D2 = C2 (1 + g2) + (c + p2) g2
        D1 V1' = H1 V1 - a k2 V2' + b vin  D1 = (C1 + d)(1 + g1) + (a + b + p1) g1

    where g is 1/A in the update phase, H C (1 + g) + p g the charge that the
    integrating cap and the stray keep, and k the ratio of the held output to
    the updated one, H over the same sum at the hold phase's gain. Each update
    settles from the held output, so the output ends at
    (1 - e) V' + e V_held, e from settling_error over the update's OTA, its
    slowest branch and the OTA that holds the branch's source.
    """
    capacitors = parameters.capacitors()
    first, second = capacitors.mean("integrating1"), capacitors.mean("integrating2")
    b, d, a, c = (capacitors.mean(name) for name in ("b", "d", "a", "c"))
    stray1, stray2 = capacitors.mean("stray1"), capacitors.mean("stray2")
    amplifiers = parameters.amplifiers
    inverse = {name: 1 / amplifier.gain for name, amplifier in amplifiers.items()}

    def kept(capacitance: float, stray: float, name: str) -> float:
        return capacitance * (1 + inverse[name]) + stray * inverse[name]

    kept1, kept2 = kept(first, stray1, "ota1_update"), kept(second, stray2, "ota2_update")
    hold1 = kept1 / kept(first, stray1, "ota1_hold")
    hold2 = kept2 / kept(second, stray2, "ota2_hold")
    divisor2 = kept2 + c * inverse["ota2_update"]
    divisor1 = kept1 + d * (1 + inverse["ota1_update"]) + (a + b) * inverse["ota1_update"]

    # settling of each update
    rc = {name: parameters.switches[name] * capacitors.mean(name) for name in SWITCHED}
    error2 = settling_error(parameters.settle_s, amplifiers["ota2_update"].tau, rc["c"], amplifiers["ota1_hold"].tau)
    error1 = settling_error(parameters.settle_s, amplifiers["ota1_update"].tau, max(rc["b"], rc["d"], rc["a"]),
                            amplifiers["ota2_hold"].tau)

    # V2' = w2 V2 + v2 V1, then V1' = w1 V1 - u1 V2' + b1 vin
    w2 = (1 - error2) * kept2 / divisor2 + error2 * hold2
    v2 = (1 - error2) * c * hold1 / divisor2
    w1 = (1 - error1) * kept1 / divisor1 + error1 * hold1
    u1 = (1 - error1) * a * hold2 / divisor1
    b1 = (1 - error1) * b / divisor1
    matrix = np.array([[w1 - u1 * v2, -u1 * w2], [v2, w2]])
    return Loop(matrix, np.array([b1, 0.0]), hold1, (error1, error2))


def poles(parameters: Parameters) -> tuple[float, float]:
    """f0 in Hz and Q of the loop's pole pair."""
    roots = np.linalg.eigvals(loop(parameters).matrix)
    upper = roots[np.argmax(roots.imag)]
    if not upper.imag > 0:
        raise MeasurementError(f"the loop has no complex pole pair ({roots})")
    return response_from_pole(abs(upper), math.atan2(upper.imag, upper.real), parameters.clock_hz)


def response(parameters: Parameters, frequency) -> np.ndarray:
    """V1 as the next stage reads it in phase 1, over the input as branch b samples it at the end of the same phase 1.

    That V1 was updated in the phase 2 before, from the input of the clock
    before, so the response carries one clock period of delay.
    """
    system = loop(parameters)
    z = np.exp(2j * math.pi * np.atleast_1d(np.asarray(frequency, dtype=float)) / parameters.clock_hz)
    identity = np.eye(2)
    return np.array([system.hold1 * np.linalg.solve(point * identity - system.matrix, system.input)[0]
                     for point in z])


def summing_node_gains(parameters: Parameters, frequency: float) -> tuple[float, float]:
    """V1 over a slow error held at the summing node of integrator 1, and of integrator 2.

    An error held through both phases leaves the charge of every branch that
    meets the node in one phase only: d, a and b at integrator 1, c at 2.
    """
    capacitors = parameters.capacitors()
    ratios = capacitors.ratios
    transfer = noise.transfers(ratios, np.array([frequency]), parameters.clock_hz)
    node1 = (ratios["d"] + ratios["a"] + ratios["b"]) * abs(transfer["e1"][0])
    node2 = ratios["c"] * abs(transfer["e2"][0])
    return float(node1), float(node2)


def noise_spectrum(parameters: Parameters) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """Output noise PSD by part, from kT/C of every branch and the folded OTA noise, as the noise bench takes it."""
    return noise.spectra(parameters.capacitors(), parameters.temperature_c, parameters.noise or None)


# Ratio mismatch

def monte_carlo(parameters: Parameters, samples: int, seed: int) -> tuple[np.ndarray, np.ndarray]:
    """f0 and Q of samples, each unit of every branch drawn with the kit's mismatch."""
    generator = np.random.default_rng(seed)
    f0, q = np.empty(samples), np.empty(samples)
    for index in range(samples):
        units = {side: {name: [replace(unit, capacitance=unit.capacitance
                                       * (1 + MISMATCH / math.sqrt(unit.area_um2) * generator.standard_normal()))
                               for unit in found]
                        for name, found in branches.items()}
                 for side, branches in parameters.units.items()}
        f0[index], q[index] = poles(replace(parameters, units=units))
    return f0, q


# Parameter file

def write_parameters(path: Path, parameters: Parameters) -> None:
    """The parameters as TOML, which read_parameters takes back."""

    def number_list(values) -> str:
        return "[" + ", ".join(repr(float(value)) for value in values) + "]"

    lines = ["# z-domain model parameters, written by the model bench", "",
             f'corner = "{parameters.corner}"', f"temperature_c = {parameters.temperature_c!r}",
             f"clock_hz = {parameters.clock_hz!r}", f"settle_s = {parameters.settle_s!r}"]
    for side in SIDES:
        lines += ["", f"[units.{side}]"]
        lines += [f"{name} = [" + ", ".join(f"[{unit.capacitance!r}, {unit.area_um2!r}]"
                                             for unit in parameters.units[side][name]) + "]" for name in BRANCHES]
        lines += ["", f"[strays.{side}]"] + [f"{name} = {parameters.strays[side][name]!r}" for name in STRAYS]
    for name in AMPLIFIERS:
        amplifier = parameters.amplifiers[name]
        lines += ["", f"[amplifiers.{name}]", f"gain = {amplifier.gain!r}", f"tau_s = {amplifier.tau!r}"]
    lines += ["", "[switches]"] + [f"{name}_ohm = {parameters.switches[name]!r}" for name in SWITCHED]
    lines += ["", "[noise]"] + [f"{name} = {number_list(values)}" for name, values in parameters.noise.items()]
    path.write_text("\n".join(lines) + "\n")


def _positive(table: dict, key: str, where: str) -> float:
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not (math.isfinite(value) and value > 0):
        raise MeasurementError(f"{where}: {key} must be a positive number, not {value!r}")
    return float(value)


def read_parameters(path: Path) -> Parameters:
    """Model parameters from the model bench's file; anything missing or garbled raises."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"cannot read model parameters from {path}: {error}") from error

    def section(parent: dict, key: str, where: str) -> dict:
        value = parent.get(key)
        if not isinstance(value, dict):
            raise MeasurementError(f"{path}: no [{where}] table")
        return value

    corner = table.get("corner")
    if not isinstance(corner, str) or not corner:
        raise MeasurementError(f"{path}: no corner name")
    temperature = table.get("temperature_c")
    if isinstance(temperature, bool) or not isinstance(temperature, (int, float)) or not -273.15 < temperature < 400:
        raise MeasurementError(f"{path}: temperature_c must be a temperature in C, not {temperature!r}")

    units, strays = {}, {}
    for side in SIDES:
        found = section(section(table, "units", "units"), side, f"units.{side}")
        units[side] = {}
        for name in BRANCHES:
            entries = found.get(name)
            if not isinstance(entries, list) or not entries:
                raise MeasurementError(f"{path}: units.{side}.{name} must list the branch's units")
            units[side][name] = []
            for entry in entries:
                if not isinstance(entry, list) or len(entry) != 2:
                    raise MeasurementError(f"{path}: units.{side}.{name} holds {entry!r}, not [F, um2]")
                pair = {"capacitance": entry[0], "area": entry[1]}
                units[side][name].append(Unit(_positive(pair, "capacitance", f"{path} units.{side}.{name}"),
                                              _positive(pair, "area", f"{path} units.{side}.{name}")))
        stray_table = section(section(table, "strays", "strays"), side, f"strays.{side}")
        strays[side] = {}
        for name in STRAYS:
            value = stray_table.get(name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not (math.isfinite(value) and value >= 0):
                raise MeasurementError(f"{path}: strays.{side}.{name} must be a capacitance in F, not {value!r}")
            strays[side][name] = float(value)

    amplifier_table = section(table, "amplifiers", "amplifiers")
    amplifiers = {}
    for name in AMPLIFIERS:
        found = section(amplifier_table, name, f"amplifiers.{name}")
        amplifiers[name] = Amplifier(_positive(found, "gain", f"{path} amplifiers.{name}"),
                                     _positive(found, "tau_s", f"{path} amplifiers.{name}"))
    switch_table = section(table, "switches", "switches")
    switches = {name: _positive(switch_table, f"{name}_ohm", f"{path} switches") for name in SWITCHED}

    noise_table = table.get("noise", {})
    if not isinstance(noise_table, dict):
        raise MeasurementError(f"{path}: noise must be a table")
    spectra = {}
    for name, values in noise_table.items():
        array = np.asarray(values, dtype=float) if isinstance(values, list) else None
        if array is None or array.shape != (noise.BAND_POINTS,) or not np.all(np.isfinite(array) & (array >= 0)):
            raise MeasurementError(f"{path}: noise.{name} must hold {noise.BAND_POINTS} PSD values")
        spectra[name] = array
    return Parameters(corner, float(temperature), units, strays, amplifiers, switches, spectra,
                      _positive(table, "clock_hz", str(path)), _positive(table, "settle_s", str(path)))


# Figures

def figures(parameters: Parameters) -> dict[str, float]:
    f0, q = poles(parameters)
    node1, node2 = summing_node_gains(parameters, f0)
    system = loop(parameters)
    result = {"model_f0_khz": f0 / 1e3, "model_q": q,
              "model_gain_db": 20 * math.log10(abs(response(parameters, f0)[0])),
              "model_node1_gain": node1, "model_node2_gain": node2,
              "model_settling1": system.errors[0], "model_settling2": system.errors[1]}
    if parameters.noise:
        estimate = noise.estimate(parameters.capacitors(), parameters.temperature_c, parameters.noise)
        result["model_noise_uvrms"] = estimate.total_uvrms
    return result


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m usvar.design.model", description=__doc__)
    parser.add_argument("parameters", type=Path, help="parameter file of a model bench run")
    args = parser.parse_args(argv)
    return run(lambda _: figures(read_parameters(args.parameters)), argv)


if __name__ == "__main__":
    sys.exit(main())
