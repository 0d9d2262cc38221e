import math

import numpy as np
import pytest

from conftest import CASES, run_module
from usvar.layout.mirror import KINDS, RATIO_A, main, weighed
from usvar.measure.records import MeasurementError

TEXT = (CASES / "mirror_macro.spice").read_text()

# typed from the ratio file and the ota bench, so that a change of the module's constants shows
DIFFERENCE = 2 * math.sin(math.pi * 0.0366)
BRANCH_B = 0.79029e-12
INTEGRATING = 34.1957e-12
A_OVER_B = 5.63739 / 0.79029
OMEGA = 2 * math.pi * 36.6e3


def victims(text=TEXT):
    return {victim.label: victim for victim in weighed(text)[1]}


def test_a_summing_node_takes_the_charge_onto_its_integrating_capacitor():
    x1 = victims()["X1"]
    # 0.1 fF more to VDD on X1P, at 20 mVpp: 5.8 uVpp a fF
    assert x1.ripple == pytest.approx(0.1e-15 * 0.02 * DIFFERENCE / BRANCH_B, rel=1e-6)
    assert 1e6 * x1.ripple == pytest.approx(0.5807, abs=1e-4)
    # P2E rises and P1E falls into phase 2, 0.2 and 0.1 fF on X1P alone, at 1.2 V
    assert x1.signed_step == pytest.approx((0.2e-15 - 0.1e-15) * 1.2 / INTEGRATING, rel=1e-6)
    assert 1e6 * x1.step == pytest.approx(3.509, abs=1e-3)


def test_a_driven_net_divides_the_coupling_against_its_impedance():
    found = victims()
    # the bench's 1 kohm at the input, gain 1 to V1
    assert found["IN"].ripple == pytest.approx(1e-15 * 0.02 * OMEGA * 1e3, rel=1e-6)
    # V2 through the closed loop's 1/(2 pi f_c C) on its own 100 fF, a/b to V1
    impedance = 1 / (2 * math.pi * 6.3e6 * 100e-15)
    assert found["LP"].ripple == pytest.approx(0.1e-15 * 0.02 * OMEGA * impedance * A_OVER_B, rel=1e-6)
    assert found["OUT"].ripple == 0.0


@pytest.mark.parametrize("positive, negative", [("0.3f", "0.2f"), ("0.2f", "0.3f")])
def test_an_imbalance_weighs_the_same_in_both_orders(positive, negative):
    text = TEXT.replace("X1P VDD 0.3f", f"X1P VDD {positive}").replace("X1N VDD 0.2f", f"X1N VDD {negative}")
    assert 1e6 * victims(text)["X1"].ripple == pytest.approx(0.5807, abs=1e-4)


def test_a_clock_line_on_the_other_net_gives_the_other_sign():
    text = TEXT.replace("X1P P2E 0.2f", "X1N P2E 0.2f")
    # -0.2 fF rising on the P side less 0.1 fF falling: -7.02 - 3.51 uV
    assert 1e6 * victims(text)["X1"].signed_step == pytest.approx(-10.528, abs=1e-3)


def test_a_rising_and_a_falling_line_alike_cancel():
    text = TEXT.replace("X1P P2E 0.2f", "X1P P2E 0.1f")
    assert victims(text)["X1"].signed_step == pytest.approx(0.0, abs=1e-12)


def test_the_record_holds_each_victim_and_each_total(tmp_path):
    path = tmp_path / "usvar_biquad.spice"
    path.write_text(TEXT)
    done = run_module("usvar.layout.mirror", path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "worst ripple at V1 0.8288 uVpp (LP" in done.stdout

    # 0.3 fF more on one summing node is 1.7 uVpp, 0.4 fF is 2.3 uVpp, past the bound
    path.write_text(TEXT.replace("X1P VDD 0.3f", "X1P VDD 0.5f").replace("X1P VSS 99.5f", "X1P VSS 99.3f"))
    assert run_module("usvar.layout.mirror", path).returncode == 0
    path.write_text(TEXT.replace("X1P VDD 0.3f", "X1P VDD 0.6f").replace("X1P VSS 99.5f", "X1P VSS 99.2f"))
    done = run_module("usvar.layout.mirror", path)
    assert done.returncode == 1
    assert [line.split()[0] for line in done.stdout.splitlines() if line.endswith("missed")] == ["X1"]

    # 0.3 fF more on P2E alone is 10.5 uV, past the step's bound
    path.write_text(TEXT.replace("X1P P2E 0.2f", "X1P P2E 0.4f").replace("X1P VSS 99.5f", "X1P VSS 99.3f"))
    done = run_module("usvar.layout.mirror", path)
    assert done.returncode == 1 and "worst clock step at V1 10.5276 uV (X1" in done.stdout

    # INN 2 fF heavier than INP
    path.write_text(TEXT.replace("INN VSS 100f", "INN VSS 102f"))
    done = run_module("usvar.layout.mirror", path)
    assert done.returncode == 1
    assert any(line.startswith("IN ") and "missed" in line for line in done.stdout.splitlines())


@pytest.mark.parametrize("old, new", [
    ("C0 X1P VSS 99.5f", "C0 X1P VSS lots"),
    ("C0 X1P VSS 99.5f", "C0 X1P VSS"),
    ("C68 INP VDD 1f", "C68 INP MYSTERY 1f"),
    (".subckt usvar_biquad", ".subckt usvar_network1"),
    ("C2 X2P VSS 100f\nC3 X2N VSS 100f\n", ""),
])
def test_a_garbled_or_missing_input_fails(tmp_path, old, new):
    assert old in TEXT
    with pytest.raises(MeasurementError):
        weighed(TEXT.replace(old, new))
    path = tmp_path / "usvar_biquad.spice"
    path.write_text(TEXT.replace(old, new))
    assert main([str(path)]) == 2
    assert main([str(tmp_path / "missing.spice")]) == 2


def steady_v1(injected_on):
    """V1 in Vpp from the charge equations with 1 fF of a 20 mVpp aggressor at f0 on a summing node."""
    d, c = 0.02322598, 0.32311895
    samples = 20000
    aggressor = 0.01 * np.sin(2 * np.pi * 0.0366 * np.arange(samples))
    v1, w = np.zeros(samples), 0.0
    for n in range(1, samples):
        charge = 1e-15 / INTEGRATING * (aggressor[n] - aggressor[n - 1])
        v1[n] = (v1[n - 1] - RATIO_A * w + (charge if injected_on == 1 else 0.0)) / (1 + d)
        w += c * v1[n] + (charge if injected_on == 2 else 0.0)
    tail = v1[-2000:]
    return tail.max() - tail.min()


@pytest.mark.parametrize("summing, kind", [(1, "summing1"), (2, "summing2")])
def test_the_summing_transfers_agree_with_the_charge_equations(summing, kind):
    # the steady tone of a charge equation step by step, against the record's transfer;
    # 5.8 uVpp a fF on integrator 1 and 4.2 on integrator 2
    assert KINDS[kind].ripple(1e-15, 1e-12) == pytest.approx(steady_v1(summing), rel=0.01)


@pytest.mark.parametrize("vdd, vcmo, worst", [("0.3f", "0.25f", "VDD"), ("0.25f", "0.3f", "VCMO")])
def test_the_worst_aggressor_is_picked_in_either_order(vdd, vcmo, worst):
    # 0.1 and 0.05 fF on X1P against X1N's 0.2 fF to each
    text = TEXT.replace("X1P VDD 0.3f", f"X1P VDD {vdd}").replace("X1P VSS 99.5f", "X1P VSS 99.25f") \
        .replace("C63 X1N VDD 0.2f", f"C63 X1N VDD 0.2f\nC90 X1P VCMO {vcmo}\nC91 X1N VCMO 0.2f") \
        .replace("X1N VSS 99.8f", "X1N VSS 99.6f")
    x1 = victims(text)["X1"]
    assert x1.worst_ripple[0] == worst
    assert 1e6 * x1.worst_ripple[1] == pytest.approx(0.5807, abs=1e-4)
    assert 1e6 * x1.ripple == pytest.approx(1.5 * 0.5807, abs=1e-4)
