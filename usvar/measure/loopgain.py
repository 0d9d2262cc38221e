"""Figures of the OTA bench: worst of both OTAs in each held phase."""

from usvar.measure.records import MeasurementError, figures_command, run

OTAS = (1, 2)
PHASES = (1, 2)
SIDES = ("p", "n")
OPERATING_POINT_LIMIT_MV = 5.0

# Settled summing nodes sit 2 to 8 mV from VCMI at the end of a phase. The slow_cold
# sample whose first point was railed still sat 49 mV off after 30 us.
SETTLING_LIMIT_MV = 20.0


def present(figures: dict[str, float], names: list[str]) -> list[str]:
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"the bench wrote no {', '.join(missing)}")
    return names


def worst(figures: dict[str, float], pattern: str, pick=min) -> float:
    names = sorted({pattern.format(ota=ota, phase=phase) for ota in OTAS for phase in PHASES})
    return pick(figures[name] for name in present(figures, names))


def boosters(figures: dict[str, float]) -> dict[str, float]:
    """The booster loop with the least phase margin, and the least gain margin of all.

    booster_ugf_mhz is the crossing of that weakest loop. booster_ugf_low_mhz, the lowest
    booster crossing, is to be compared with ugf_high_mhz, the highest main-loop crossing.
    """
    loops = [f"ota{ota}{side}_phase{phase}" for ota in OTAS for side in SIDES for phase in PHASES]
    margins = {loop: f"booster_pm_{loop}_deg" for loop in loops}
    crossings = {loop: f"booster_ugf_{loop}_mhz" for loop in loops}
    gains = {loop: f"booster_gm_{loop}_db" for loop in loops}
    present(figures, [*margins.values(), *crossings.values(), *gains.values()])
    weakest = min(loops, key=lambda loop: figures[margins[loop]])
    return {
        "booster_pm_deg": figures[margins[weakest]],
        "booster_ugf_mhz": figures[crossings[weakest]],
        "booster_gm_db": min(figures[name] for name in gains.values()),
        "booster_ugf_low_mhz": min(figures[name] for name in crossings.values()),
        "ugf_high_mhz": worst(figures, "ugf_ota{ota}_phase{phase}_mhz", max),
    }


def _held_in_each_phase(figures: dict[str, float], pattern: str, limit_mv: float, failure,
                        phases: tuple[int, ...] = PHASES) -> None:
    """A figure written for each phase must be present and at most the limit."""
    if not phases:
        raise MeasurementError("no held phase to check")
    for phase in phases:
        name = pattern.format(phase=phase)
        if name not in figures:
            raise MeasurementError(f"the bench wrote no {name}")
        if not figures[name] <= limit_mv:
            raise MeasurementError(failure(phase, figures[name], limit_mv))


def check_operating_points(figures: dict[str, float], limit_mv: float = OPERATING_POINT_LIMIT_MV,
                           phases: tuple[int, ...] = PHASES) -> None:
    """Each held phase's operating point must lie within the limit of the clocked transient."""
    _held_in_each_phase(figures, "op_error_phase{phase}_mv", limit_mv, lambda phase, value, limit: (
        f"the held-phase operating point of phase {phase} lies {value:.3g} mV from the "
        f"transient, more than {limit:g} mV"), phases)


def check_settling(figures: dict[str, float], limit_mv: float = SETTLING_LIMIT_MV,
                   phases: tuple[int, ...] = PHASES) -> None:
    """The summing nodes' common modes must have settled to VCMI by the end of the transient."""
    _held_in_each_phase(figures, "summing_cm_phase{phase}_mv", limit_mv, lambda phase, value, limit: (
        f"a summing node's common mode lies {value:.3g} mV from VCMI at the end of phase {phase}, "
        f"more than {limit:g} mV, so the clocked transient had not settled"), phases)


def check_held(figures: dict[str, float], limit_mv: float = OPERATING_POINT_LIMIT_MV,
               phases: tuple[int, ...] = PHASES) -> None:
    """The held-phase deck's transient has settled, and its operating points agree with it.

    A deck that holds only some phases names them, and a figure of each must be there.
    """
    check_settling(figures, phases=phases)
    check_operating_points(figures, limit_mv, phases)


def summarise(figures: dict[str, float], limit_mv: float = OPERATING_POINT_LIMIT_MV) -> dict[str, float]:
    """Worst gain and margins, once the transient has settled and the operating points agree with it."""
    check_held(figures, limit_mv)
    summary = {}
    for phase in PHASES:
        summary[f"gain_phase{phase}_db"] = worst(figures, "gain_ota{ota}_phase" + str(phase) + "_db")
        summary[f"pm_phase{phase}_deg"] = worst(figures, "pm_ota{ota}_phase" + str(phase) + "_deg")
    summary["cm_pm_deg"] = worst(figures, "cm_pm_ota{ota}_phase{phase}_deg")
    summary.update(boosters(figures))
    for ota in OTAS:
        summary[f"psr_ota{ota}_db"] = worst(figures, "psr_ota" + str(ota) + "_phase{phase}_db")
    return summary


measure = figures_command(summarise, "python3 -m usvar.measure.loopgain", __doc__, "ota", OPERATING_POINT_LIMIT_MV,
                          "largest operating-point error against the transient")


def main(argv: list[str] | None = None) -> int:
    return run(measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
