import math
import re
from pathlib import Path

import numpy as np
import pytest

from usvar.design.noise import (BOLTZMANN, CLOCK_HZ, Capacitors, Side, capacitors_from_netlist, device_density, estimate,
                         folded_density, transfers)
from usvar.measure.rawfile import read_raw
from usvar.measure.records import MeasurementError

CIRCUITS = Path(__file__).parents[2] / "circuits"
NETWORKS = ("usvar_network1", "usvar_network2", "usvar_wires")
FULL_BAND = (1.0, CLOCK_HZ / 2)


def netlist(edit=lambda text: text):
    return "".join(edit((CIRCUITS / f"{cell}.spice").read_text()) for cell in NETWORKS)


def loop(**values):
    side = Side(**{"integrating1": 28e-12, "integrating2": 28e-12, "b": 0.0, "d": 0.0, "a": 0.0, "c": 0.0,
                   "stray1": 0.0, "stray2": 0.0, **values})
    return Capacitors(side, side)


def test_one_damped_integrator_gives_the_variance_of_its_recursion():
    # (1 + d) V[n] = V[n-1] + e[n] with no coupling: var V = var e / ((1 + d)^2 - 1)
    capacitors = loop(d=0.6e-12)
    kt = BOLTZMANN * 300.15
    variance_e = 2 * kt * 2 * 0.6e-12 / 28e-12**2
    d = 0.6 / 28
    expected = math.sqrt(variance_e / ((1 + d) ** 2 - 1)) * 1e6
    result = estimate(capacitors, 27.0, band=FULL_BAND, points=200001)
    assert result.total_uvrms == pytest.approx(expected, rel=2e-3)
    assert result.ota_uvrms == 0


def test_the_design_netlists_give_the_budgeted_ktc_noise():
    # about 70 uVrms at 85 C, and the damping array one unit short raises it about 1.46 times
    capacitors = capacitors_from_netlist(netlist())
    nominal = estimate(capacitors, 85.0).ktc_uvrms
    assert 60 < nominal < 75
    assert estimate(capacitors.scaled(d=0.5), 85.0).ktc_uvrms / nominal == pytest.approx(1.46, abs=0.05)


def test_a_unit_typed_a_third_too_small_raises_the_estimate():
    def shrink(text):
        def line(source):
            if "cap_cmim" not in source:
                return source
            return re.sub(r"\b([wl])=([0-9.]+)u", lambda match: f"{match.group(1)}={float(match.group(2)) / math.sqrt(3):.6f}u", source)

        return "\n".join(line(source) for source in text.splitlines())

    area_only = lambda width, length: 1.5e-15 * width * length
    nominal = estimate(capacitors_from_netlist(netlist(), area_only), 85.0).ktc_uvrms
    shrunk = estimate(capacitors_from_netlist(netlist(shrink), area_only), 85.0).ktc_uvrms
    assert shrunk / nominal == pytest.approx(math.sqrt(3), rel=0.02)


def test_doubling_every_capacitor_halves_the_ktc_power():
    capacitors = capacitors_from_netlist(netlist())
    factors = {name: 2.0 for name in ("integrating1", "integrating2", "b", "d", "a", "c", "stray1", "stray2")}
    assert estimate(capacitors.scaled(**factors), 27.0).ktc_uvrms == pytest.approx(
        estimate(capacitors, 27.0).ktc_uvrms / math.sqrt(2), rel=1e-9)


def test_a_missing_branch_fails():
    def drop_damping(text):
        return "\n".join(line for line in text.splitlines() if not line.startswith(("xd_p_u", "xd_p_f")))

    with pytest.raises(MeasurementError, match="branch d"):
        capacitors_from_netlist(netlist(drop_damping))


def test_a_missing_network_fails():
    with pytest.raises(MeasurementError, match="usvar_network2"):
        capacitors_from_netlist((CIRCUITS / "usvar_network1.spice").read_text())


def test_hold_noise_of_ota1_reaches_the_output_directly_and_update_noise_is_integrated():
    # with no coupling, hold noise of OTA1 adds to y as it is, while its update noise
    # is scaled by the summing-node factor and integrated with the damping
    capacitors = loop(d=0.6e-12, b=0.6e-12, a=0.0)
    white = np.full(200001, 1e-15)
    hold = estimate(capacitors, 27.0, {"hold1": white}, band=FULL_BAND, points=white.size)
    update = estimate(capacitors, 27.0, {"update1": white}, band=FULL_BAND, points=white.size)
    variance = 1e-15 * CLOCK_HZ / 2
    assert hold.ota_uvrms == pytest.approx(1e6 * math.sqrt(variance), rel=1e-3)
    d, factor = 0.6 / 28, 0.6 / 28
    assert update.ota_uvrms == pytest.approx(1e6 * math.sqrt(factor**2 * variance / ((1 + d) ** 2 - 1)), rel=2e-3)


def test_each_ota_phase_enters_where_the_charge_equations_put_it():
    capacitors = capacitors_from_netlist(netlist())
    ratios = capacitors.ratios
    band = (36.5e3, 36.7e3)
    white = np.full(561, 1e-14)
    gains = {name: abs(value[0]) ** 2 for name, value in transfers(ratios, np.array([36.6e3])).items()}
    expected = {"update1": ratios["summing1"] ** 2 * gains["e1"], "hold1": gains["h1"],
                "update2": ratios["summing2"] ** 2 * gains["e2"], "hold2": gains["h2"]}
    results = {}
    for name, gain in expected.items():
        results[name] = estimate(capacitors, 27.0, {name: white}, band=band).ota_uvrms
        assert results[name] == pytest.approx(1e6 * math.sqrt(1e-14 * gain * 200), rel=1e-3)

    # a swapped phase of either OTA moves the estimate by more than 10%
    assert abs(math.log(results["hold1"] / results["update1"])) > math.log(1.1)
    assert abs(math.log(results["hold2"] / results["update2"])) > math.log(1.1)


def test_an_unknown_ota_source_fails():
    with pytest.raises(MeasurementError, match="hold3"):
        estimate(loop(d=1e-12), 27.0, {"hold3": np.zeros(561)})


def test_signal_transfer_matches_the_loop_synthesis():
    from usvar.design.synthesis import LoopRatios, loop_response

    ratios = {"d": 0.0233, "a": 0.165, "c": 0.323, "b": 0.0231}
    frequency = np.array([20e3, 36.6e3, 50e3])
    ours = ratios["b"] * transfers(ratios, frequency)["e1"]
    theirs = [loop_response(LoopRatios(0.0233, 0.165, 0.323, 0.0231), f / CLOCK_HZ) for f in frequency]
    # the loop synthesis gives V1 at its update, half a period before y
    assert np.abs(ours) == pytest.approx(np.abs(theirs), rel=1e-12)


def spectrum(corner_hz=20e6, top_hz=1e9, density=10e-9):
    frequency = np.logspace(0, math.log10(top_hz), 181)
    return frequency, density / np.sqrt(1 + (frequency / corner_hz) ** 2)


def test_folding_keeps_the_variance_of_a_band_limited_spectrum():
    frequency, density = spectrum()
    at = np.linspace(0, CLOCK_HZ / 2, 4001)
    folded = folded_density(frequency, density, at)
    assert np.trapezoid(folded, at) == pytest.approx(np.trapezoid(density**2, frequency), rel=0.01)


def test_folding_white_noise_multiplies_it_by_twice_the_band_over_the_clock():
    frequency, density = spectrum(corner_hz=10e6)
    folded = folded_density(frequency, density, np.array([36.6e3]))
    expected = (10e-9) ** 2 * 2 * (math.pi / 2 * 10e6) / CLOCK_HZ
    assert folded[0] == pytest.approx(expected, rel=0.03)


def test_a_sweep_that_stops_inside_the_band_fails():
    frequency, density = spectrum(corner_hz=500e6, top_hz=1e9)
    with pytest.raises(MeasurementError, match="beyond the sweep"):
        folded_density(frequency, density, np.array([36.6e3]))


@pytest.mark.parametrize("change", ["short", "negative", "nan", "falling"])
def test_a_garbled_spectrum_fails(change):
    frequency, density = spectrum()
    if change == "short":
        frequency, density = frequency[:5], density[:5]
    elif change == "negative":
        density = density.copy(); density[3] = -1
    elif change == "nan":
        density = density.copy(); density[3] = math.nan
    else:
        frequency = frequency[::-1]
    with pytest.raises(MeasurementError):
        folded_density(frequency, density, np.array([36.6e3]))


def write_raw(path, names, table, points=None):
    points = table.shape[0] if points is None else points
    header = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())
    return path


def test_device_density_adds_the_transistors_of_one_ota(tmp_path):
    names = ["frequency", "onoise_spectrum", "onoise_n.xota1.xinp.nsg13_lv_pmos",
             "onoise_n.xota1.xinp.nsg13_lv_pmos_idid", "onoise_n.xota1.xsink.nsg13_lv_nmos",
             "onoise_n.xota2.xinp.nsg13_lv_pmos", "onoise_n.xnetwork1.xd.xn.nsg13_lv_nmos"]
    table = np.column_stack([np.array([1.0, 10.0]), [9, 9], [3, 3], [3, 3], [4, 4], [7, 7], [8, 8]])
    vectors = read_raw(write_raw(tmp_path / "noise.raw", names, table))
    assert device_density(vectors, ["xota1"]) == pytest.approx([5.0, 5.0])
    assert device_density(vectors, ["xota1", "xota2"]) == pytest.approx([math.sqrt(74)] * 2)
    with pytest.raises(MeasurementError, match="xota3"):
        device_density(vectors, ["xota3"])


def test_a_truncated_raw_file_fails(tmp_path):
    table = np.ones((4, 2))
    path = write_raw(tmp_path / "noise.raw", ["frequency", "onoise_spectrum"], table, points=5)
    with pytest.raises(MeasurementError, match="bytes"):
        read_raw(path)


@pytest.mark.parametrize("content", [b"", b"Title: test\nNo. Variables: 2\n", b"\xff\xfe garbage Binary:\n"])
def test_a_garbled_raw_file_fails(tmp_path, content):
    path = tmp_path / "noise.raw"
    path.write_bytes(content)
    with pytest.raises(MeasurementError):
        read_raw(path)


def test_a_missing_raw_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_raw(tmp_path / "none.raw")
