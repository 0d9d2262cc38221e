"""Capacitor arrays of cap_cmim units for the loop ratios."""

import math
from dataclasses import dataclass

from usvar.design.synthesis import LoopRatios

AREA_PF_PER_UM2 = 1.5e-3
PERIMETER_PF_PER_UM = 40e-6
UNIT_SIDE_UM = 14.8
MINIMUM_SIDE_UM = 1.14
GRID_UM = 0.005
DAMPING_UNITS = 2.4


def square_capacitance(side_um: float) -> float:
    return AREA_PF_PER_UM2 * side_um**2 + PERIMETER_PF_PER_UM * 4 * side_um


UNIT_PF = square_capacitance(UNIT_SIDE_UM)


def side_for(capacitance_pf: float) -> float:
    """Side of the square cap_cmim with this area plus perimeter capacitance."""
    linear = 4 * PERIMETER_PF_PER_UM
    return (-linear + math.sqrt(linear**2 + 4 * AREA_PF_PER_UM2 * capacitance_pf)) / (2 * AREA_PF_PER_UM2)


@dataclass(frozen=True)
class Branch:
    name: str
    units: int
    fraction_side_um: float | None
    capacitance_pf: float


def branch(name: str, size_in_units: float) -> Branch:
    """Whole units plus at most one square fractional unit on the 5 nm grid.

    A fraction below the kit's smallest cap_cmim is dropped when it is less
    than half of that device and otherwise drawn at the smallest size.
    """
    units = math.floor(size_in_units)
    fraction_pf = (size_in_units - units) * UNIT_PF
    side = round(side_for(fraction_pf) / GRID_UM) * GRID_UM if fraction_pf > 0 else 0.0
    if side < MINIMUM_SIDE_UM:
        side = MINIMUM_SIDE_UM if fraction_pf >= square_capacitance(MINIMUM_SIDE_UM) / 2 else 0.0
    if side >= UNIT_SIDE_UM:
        units, side = units + 1, 0.0
    side_um = round(side, 3) if side > 0 else None
    capacitance = units * UNIT_PF + (square_capacitance(side_um) if side_um else 0.0)
    return Branch(name, units, side_um, capacitance)


def size_loop(ratios: LoopRatios) -> dict[str, Branch]:
    """Branch arrays with d at DAMPING_UNITS units, so Cint is DAMPING_UNITS / d units."""
    integrating = DAMPING_UNITS / ratios.d
    return {
        "integrating": branch("integrating", integrating),
        "d": branch("d", DAMPING_UNITS),
        "a": branch("a", ratios.a * integrating),
        "c": branch("c", ratios.c * integrating),
        "b": branch("b", ratios.b * integrating),
    }


def sized_ratios(branches: dict[str, Branch]) -> LoopRatios:
    integrating = branches["integrating"].capacitance_pf
    return LoopRatios(
        *(branches[name].capacitance_pf / integrating for name in ("d", "a", "c", "b"))
    )
