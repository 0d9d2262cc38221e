"""Figures of the core bench: the drawn OTA with its CMFB as a held integrator."""

from usvar.measure.loopgain import OPERATING_POINT_LIMIT_MV
from usvar.measure.records import MeasurementError, figures_command, run

FIGURES = ("pm_deg", "gain_db", "ugf_mhz")


def summarise(figures: dict[str, float], limit_mv: float = OPERATING_POINT_LIMIT_MV) -> dict[str, float]:
    """Margin, gain and crossing, once the held operating point agrees with the transient."""
    if "op_error_mv" not in figures:
        raise MeasurementError("the bench wrote no op_error_mv")
    error = figures["op_error_mv"]
    if not 0 <= error <= limit_mv:
        raise MeasurementError(
            f"the held operating point lies {error:.3g} mV from the transient, more than {limit_mv:g} mV")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise MeasurementError(f"the bench wrote no {', '.join(missing)}")
    if not -180 < figures["pm_deg"] <= 180:
        raise MeasurementError(f"a phase margin of {figures['pm_deg']:.4g} deg is outside -180 to 180")
    if not figures["ugf_mhz"] > 0:
        raise MeasurementError(f"the loop crossing {figures['ugf_mhz']:.4g} MHz is not positive")
    summary = {name: figures[name] for name in FIGURES}
    summary["op_error_mv"] = error
    return summary


measure = figures_command(summarise, "python3 -m usvar.measure.core", __doc__, "core", OPERATING_POINT_LIMIT_MV,
                          "largest operating-point error against the transient")


def main(argv: list[str] | None = None) -> int:
    return run(measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
