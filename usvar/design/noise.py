"""Output noise of the biquad from kT/C of its branches and the OTAs' .noise, through the loop's charge equations.

Both integrators are taken with infinite gain. Integrator 2 updates in phase 1
from V1 as OTA1 holds it, and integrator 1 in phase 2 from V2 as OTA2 holds it:

    W[n+1] = W[n] + c (V1[n] + h1[n+1]) + e2[n+1]
    (1 + d) V1[n+1] = V1[n] - a (W[n+1] + h2[n+1]) + e1[n+1]
    y[n+1] = V1[n] + h1[n+1]

y is V1 as the next stage reads it in phase 1. h1 and h2 are the output noise
of each OTA in its hold phase. e1 and e2 carry kT/C of every switched branch
(kT C per side in each of its two phases) and each OTA's summing-node noise
at the end of its update phase, times the capacitance that leaves the node
with it.

The estimate is an upper bound by about 1.6%. The update-phase factor counts the
summing node's own stray, whose charge cancels to first order between hold and
update, and kT/C of the branch top-plate strays is left out. Together they leave
the estimate that much high.
"""

UPPER_BOUND_NOTE = ("the estimate is an upper bound by about 1.6%: the update-phase factor counts the "
                    "summing node's own stray, which cancels to first order, and kT/C leaves out the "
                    "branch top-plate strays")

import math
from dataclasses import dataclass, fields

import numpy as np

from usvar.design.netlist import grounded_capacitors, mim_units, subcircuits
from usvar.measure.records import MeasurementError
from usvar.design.sizing import AREA_PF_PER_UM2, PERIMETER_PF_PER_UM

BOLTZMANN = 1.380649e-23
CLOCK_HZ = 1.0e6
BAND_HZ = (30e3, 44e3)
BAND_POINTS = 561
BEYOND_SWEEP_LIMIT = 0.02

# (cell, top and bottom plates of the P side, of the N side)
BRANCHES = {
    "integrating1": ("usvar_network1", ("x1p", "outp"), ("x1n", "outn")),
    "integrating2": ("usvar_network2", ("x2p", "lpp"), ("x2n", "lpn")),
    "b": ("usvar_network1", ("b_top_p", "b_bottom_p"), ("b_top_n", "b_bottom_n")),
    "d": ("usvar_network1", ("d_top_p", "d_bottom_p"), ("d_top_n", "d_bottom_n")),
    "a": ("usvar_network1", ("a_top_p", "a_bottom_p"), ("a_top_n", "a_bottom_n")),
    "c": ("usvar_network2", ("c_top_p", "c_bottom_p"), ("c_top_n", "c_bottom_n")),
}

# stray capacitance that is charged to the summing-node voltage in the update phase
STRAYS = {
    "stray1": [("usvar_network1", ("x1p", "b_top_p", "d_top_p", "a_top_p"), ("x1n", "b_top_n", "d_top_n", "a_top_n")),
               ("usvar_wires", ("x1p",), ("x1n",))],
    "stray2": [("usvar_network2", ("x2p", "c_top_p"), ("x2n", "c_top_n")),
               ("usvar_wires", ("x2p",), ("x2n",))],
}


def mim_capacitance(width_um: float, length_um: float) -> float:
    return 1e-12 * (AREA_PF_PER_UM2 * width_um * length_um + PERIMETER_PF_PER_UM * 2 * (width_um + length_um))


@dataclass(frozen=True)
class Side:
    """Capacitances of one side of the biquad in F."""

    integrating1: float
    integrating2: float
    b: float
    d: float
    a: float
    c: float
    stray1: float
    stray2: float


@dataclass(frozen=True)
class Capacitors:
    positive: Side
    negative: Side

    def mean(self, name: str) -> float:
        return (getattr(self.positive, name) + getattr(self.negative, name)) / 2

    def both(self, name: str) -> float:
        return getattr(self.positive, name) + getattr(self.negative, name)

    @property
    def ratios(self) -> dict[str, float]:
        """d, a and b over C1, c over C2, and the summing-node factors of each OTA's update noise."""
        first, second = self.mean("integrating1"), self.mean("integrating2")
        return {
            "d": self.mean("d") / first,
            "a": self.mean("a") / first,
            "b": self.mean("b") / first,
            "c": self.mean("c") / second,
            "summing1": (self.mean("a") + self.mean("b") + self.mean("stray1")) / first,
            "summing2": (self.mean("c") + self.mean("stray2")) / second,
        }

    def scaled(self, **factors: float) -> "Capacitors":
        def side(values: Side) -> Side:
            return Side(**{item.name: getattr(values, item.name) * factors.get(item.name, 1.0) for item in fields(Side)})

        return Capacitors(side(self.positive), side(self.negative))


def netlist_branches(text: str, cpara: float = 1.0) -> tuple[list[dict[str, list[tuple[float, float]]]], list[dict[str, float]]]:
    """The cap_cmim units (w, l in um) of every branch and the summing-node strays (F), for each side.

    Both are lists of two entries, the P side first. cpara is the corner's factor on the
    extraction's plain capacitors that carry it.
    """
    cells = subcircuits(text)
    units = {cell: mim_units(cells, cell) for cell in ("usvar_network1", "usvar_network2")}
    strays = {cell: grounded_capacitors(cells, cell, cpara=cpara) for cell in ("usvar_network1", "usvar_network2", "usvar_wires")}

    branches, summing = [], []
    for index in (1, 2):
        found = {}
        for name, (cell, *plates) in BRANCHES.items():
            found[name] = units[cell].get(plates[index - 1])
            if not found[name]:
                raise MeasurementError(f"{cell} has no cap_cmim on {' and '.join(plates[index - 1])} (branch {name})")
        branches.append(found)
        summing.append({name: sum(strays[cell].get(net, 0.0) for cell, *nets in places for net in nets[index - 1])
                        for name, places in STRAYS.items()})
    return branches, summing


def capacitors_from_netlist(text: str, capacitance=mim_capacitance, cpara: float = 1.0) -> Capacitors:
    """Every branch of both networks, and the summing-node strays, from the netlist's subcircuits.

    capacitance maps a cap_cmim's (w, l) in um to F, so that a bench can use
    the kit's value at its corner.
    """
    branches, summing = netlist_branches(text, cpara)
    sides = []
    for units, strays in zip(branches, summing):
        values = {name: sum(capacitance(width, length) for width, length in found) for name, found in units.items()}
        sides.append(Side(**values, **strays))
    return Capacitors(*sides)


def folded_density(frequency: np.ndarray, density: np.ndarray, at: np.ndarray, clock: float = CLOCK_HZ) -> np.ndarray:
    """One-sided PSD of the noise sampled once a clock period, at the frequencies in at.

    density is the one-sided noise density in V/sqrt(Hz) of a .noise sweep.
    Every image |f - k fc| within the sweep folds onto f.
    """
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.size < 10 or frequency.shape != density.shape:
        raise MeasurementError("a noise spectrum needs at least ten points of frequency and density")
    if not (np.all(np.diff(frequency) > 0) and frequency[0] > 0):
        raise MeasurementError("noise frequencies must rise from above 0 Hz")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise MeasurementError("noise density must be finite and not negative")
    power = density**2
    total = np.trapezoid(power, frequency)
    if not total > 0:
        raise MeasurementError("the noise spectrum is empty")
    # beyond the sweep the closed loop falls at least as 1/f^2
    beyond = power[-1] * frequency[-1]
    if beyond > BEYOND_SWEEP_LIMIT * total:
        raise MeasurementError(
            f"the noise beyond the sweep (to {frequency[-1]:.3g} Hz) would be more than "
            f"{100 * BEYOND_SWEEP_LIMIT:g}% of the total, so the sweep misses part of the closed-loop band"
        )

    images = np.arange(-math.ceil(frequency[-1] / clock), math.ceil(frequency[-1] / clock) + 1)
    offsets = np.abs(np.asarray(at, dtype=float)[:, None] - images[None, :] * clock)
    logs = np.interp(np.log(np.maximum(offsets, frequency[0])), np.log(frequency), np.log(np.maximum(power, 1e-300)))
    inside = (offsets >= frequency[0]) & (offsets <= frequency[-1])
    return np.where(inside, np.exp(logs), 0.0).sum(axis=1)


def transfers(ratios: dict[str, float], frequency: np.ndarray, clock: float = CLOCK_HZ) -> dict[str, np.ndarray]:
    """Transfer from each entry of the loop equations to y."""
    z = np.exp(2j * math.pi * np.asarray(frequency) / clock)
    a, c, d = ratios["a"], ratios["c"], ratios["d"]
    divisor = ((1 + d) * z - 1) * (z - 1) + a * c * z
    return {
        "e1": (z - 1) / divisor,
        "e2": -a * z / divisor,
        "h1": ((1 + d) * z - 1) * (z - 1) / divisor,
        "h2": -a * (z - 1) / divisor,
    }


def ktc_densities(capacitors: Capacitors, temperature_c: float, clock: float = CLOCK_HZ) -> dict[str, float]:
    """White PSD of the differential kT/C entries e1 and e2, referred to each integrator's output."""
    kt = BOLTZMANN * (temperature_c + 273.15)
    first, second = capacitors.mean("integrating1"), capacitors.mean("integrating2")
    charge1 = sum(capacitors.both(name) for name in ("b", "d", "a"))
    variance1 = 2 * kt * charge1 / first**2
    variance2 = 2 * kt * capacitors.both("c") / second**2
    return {"e1": 2 * variance1 / clock, "e2": 2 * variance2 / clock}


@dataclass(frozen=True)
class Estimate:
    total_uvrms: float
    ktc_uvrms: float
    ota_uvrms: float
    parts_uvrms: dict[str, float]


def band_frequencies(band: tuple[float, float] = BAND_HZ, points: int = BAND_POINTS) -> np.ndarray:
    return np.linspace(band[0], band[1], points)


def spectra(
    capacitors: Capacitors,
    temperature_c: float,
    ota: dict[str, np.ndarray] | None = None,
    band: tuple[float, float] = BAND_HZ,
    clock: float = CLOCK_HZ,
    points: int = BAND_POINTS,
) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """Frequencies of the band and the PSD (V^2/Hz) of each part of the differential output noise.

    ota holds the folded PSD (V^2/Hz at the band's points) of each OTA source:
    update1 and update2 (differential summing-node noise at the end of the
    update phase) and hold1 and hold2 (differential output noise at the end of
    the hold phase).
    """
    if not (0 <= band[0] < band[1] <= clock / 2):
        raise MeasurementError(f"band {band} does not lie between DC and half the clock rate")
    frequency = band_frequencies(band, points)
    ratios = capacitors.ratios
    gains = {name: np.abs(value) ** 2 for name, value in transfers(ratios, frequency, clock).items()}

    white = ktc_densities(capacitors, temperature_c, clock)
    parts = {f"ktc_{name}": white[name] * gains[name] for name in ("e1", "e2")}
    ota = ota or {}
    unknown = sorted(set(ota) - {"update1", "update2", "hold1", "hold2"})
    if unknown:
        raise MeasurementError(f"no OTA noise source is called {', '.join(unknown)}")
    entries = {
        "update1": ("e1", ratios["summing1"] ** 2),
        "update2": ("e2", ratios["summing2"] ** 2),
        "hold1": ("h1", 1.0),
        "hold2": ("h2", 1.0),
    }
    for name, density in ota.items():
        density = np.asarray(density, dtype=float)
        if density.shape != frequency.shape:
            raise MeasurementError(f"OTA source {name} has {density.size} points where the band has {points}")
        entry, factor = entries[name]
        parts[f"ota_{name}"] = factor * density * gains[entry]
    return frequency, parts


def estimate(
    capacitors: Capacitors,
    temperature_c: float,
    ota: dict[str, np.ndarray] | None = None,
    band: tuple[float, float] = BAND_HZ,
    clock: float = CLOCK_HZ,
    points: int = BAND_POINTS,
) -> Estimate:
    """Differential output noise over the band, in all and by part."""
    frequency, parts = spectra(capacitors, temperature_c, ota, band, clock, points)

    def rms(names) -> float:
        power = sum(parts[name] for name in names)
        return 1e6 * math.sqrt(np.trapezoid(power, frequency)) if names else 0.0

    return Estimate(
        total_uvrms=rms(list(parts)),
        ktc_uvrms=rms([name for name in parts if name.startswith("ktc")]),
        ota_uvrms=rms([name for name in parts if name.startswith("ota")]),
        parts_uvrms={name: rms([name]) for name in parts},
    )


def device_density(vectors: dict[str, np.ndarray], instances: list[str]) -> np.ndarray:
    """Root sum of squares of the noise density of every transistor under the given instances.

    ngspice names a kit transistor's total onoise_n.PATH.nsg13_lv_nmos (or
    _pmos), with its parts under the same name and a suffix.
    """
    total, count = None, 0
    for name, values in vectors.items():
        if not name.startswith("onoise_n.") or not name.endswith((".nsg13_lv_nmos", ".nsg13_lv_pmos")):
            continue
        path = name[len("onoise_n."):]
        if any(path.startswith(instance + ".") for instance in instances):
            total = values**2 if total is None else total + values**2
            count += 1
    if count == 0:
        raise MeasurementError(f"the noise plot has no transistor under {', '.join(instances)}")
    return np.sqrt(total)
