"""Each OTA's incremental gain at DC with its held output at its own swing peaks."""

from usvar.measure import loopgain
from usvar.measure.oppoint import COMMON_MODE_MV, SWING_TOLERANCE
from usvar.measure.records import MeasurementError, figures_command, run

POINTS = {"positive": 1, "negative": -1}

# The gain is read at 10 Hz, which stands for DC only well below the OTA's first pole.
# Within 10 degrees of zero phase the magnitude is within 0.15 dB of the DC gain, and a
# gain of the wrong sign reads near 180 degrees.
PHASE_LIMIT_DEG = 10.0


def figure(figures: dict[str, float], name: str) -> float:
    if name not in figures:
        raise MeasurementError(f"the bench wrote no {name}")
    return figures[name]


def peaks(figures: dict[str, float]) -> dict[int, float]:
    """Peak a side of each OTA in volts, as the deck set it."""
    result = {}
    for ota in loopgain.OTAS:
        value = figure(figures, f"peak_ota{ota}_v")
        if not value > 0:
            raise MeasurementError(f"the deck set the peak of OTA{ota} to {value:g} V, which is no peak")
        result[ota] = value
    return result


def check_point(figures: dict[str, float], phase: int, ota: int, point: str, peak: dict[int, float],
                limit_mv: float, settling_mv: float) -> tuple[float, float, float]:
    """One OTA in one held phase at one peak, from the operating point of its own ac point.

    The point must have converged, lie on every node where its DC paths should hold it,
    keep the summing nodes at VCMI and swing the OTA by twice its peak. Returns the gain,
    the node error and the summing-node common mode.
    """
    where = f"OTA{ota} in phase {phase} at the {point} peak"
    tag = f"phase{phase}_ota{ota}_{point}"
    if figure(figures, f"converged_{tag}") != 1:
        raise MeasurementError(f"the operating point of {where} did not converge")
    error = figure(figures, f"op_error_{tag}_mv")
    if not error <= limit_mv:
        raise MeasurementError(f"the operating point of {where} lies {error:.3g} mV from where its DC paths "
                               f"should hold it, more than {limit_mv:g} mV")
    common = figure(figures, f"summing_cm_{tag}_mv")
    if not common <= settling_mv:
        raise MeasurementError(f"a summing node's common mode lies {common:.3g} mV from VCMI with {where}, "
                               f"more than {settling_mv:g} mV")
    swing = figure(figures, f"swing_{tag}_mv")
    wanted = 2e3 * POINTS[point] * peak[ota]
    if not abs(swing - wanted) <= SWING_TOLERANCE * abs(wanted):
        raise MeasurementError(f"{where} swings {swing:.4g} mV where the deck meant {wanted:.4g} mV")
    move = figure(figures, f"common_mode_{tag}_mv")
    if not abs(move) <= COMMON_MODE_MV:
        raise MeasurementError(f"{where} moves its output common mode by {move:.4g} mV")
    gain = figure(figures, f"gain_peak_{tag}_db")
    angle = figure(figures, f"gain_peak_{tag}_deg")
    if not abs(angle) <= PHASE_LIMIT_DEG:
        raise MeasurementError(f"the gain of {where} has a phase of {angle:.4g} deg, more than "
                               f"{PHASE_LIMIT_DEG:g} deg from zero")
    return gain, error, common


def summarise(figures: dict[str, float], limit_mv: float = loopgain.OPERATING_POINT_LIMIT_MV,
              settling_mv: float = loopgain.SETTLING_LIMIT_MV) -> dict[str, float]:
    """The eight gains and the least of them, once the transient and every peak's point hold."""
    loopgain.check_held(figures, limit_mv)
    peak = peaks(figures)
    summary, errors, commons = {}, [], []
    for phase in loopgain.PHASES:
        for ota in loopgain.OTAS:
            for point in POINTS:
                gain, error, common = check_point(figures, phase, ota, point, peak, limit_mv, settling_mv)
                summary[f"gain_peak_phase{phase}_ota{ota}_{point}_db"] = gain
                errors.append(error)
                commons.append(common)
    summary["gain_peak_db"] = min(summary.values())
    summary.update({f"peak_ota{ota}_mv": 1e3 * value for ota, value in peak.items()})
    summary["peak_op_error_mv"] = max(errors)
    summary["peak_summing_cm_mv"] = max(commons)
    return summary


measure = figures_command(summarise, "python3 -m usvar.measure.peakgain", __doc__, "ota",
                          loopgain.OPERATING_POINT_LIMIT_MV,
                          "largest error of a held point against where its DC paths should hold it")


def main(argv: list[str] | None = None) -> int:
    return run(measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
