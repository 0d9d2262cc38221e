import cmath
import math

import numpy as np
import pytest

from conftest import CASES, figures, run_module, write_wrdata
from usvar.measure.harmonic_sources import split

RATE = 1.0e6
F0 = 36.6e3
OMEGA = 2 * math.pi * F0 / RATE
A, C, D = 0.16485666, 0.32311905, 0.02322593
RATIOS = CASES / "harmonic_sources_ratios.toml"
FIRST, COUNT = 28, 36


def loop(sources: dict[int, tuple[complex, complex]], fundamental: complex = 0.27):
    """Steady V1 and V2 phasors of the charge equations, with each integrator's own source at each harmonic."""
    first, second = {1: fundamental}, {1: C * fundamental / (1 - cmath.exp(-1j * OMEGA))}
    for order, (own1, own2) in sources.items():
        delay = cmath.exp(-1j * order * OMEGA)
        matrix = np.array([[1 + D - delay, A * delay], [-C, 1 - delay]])
        first[order], second[order] = np.linalg.solve(matrix, np.array([own1, own2]))
    return first, second


def held(name, found, start, lag=0):
    """Sample n held around n + start + 0.49 us, as the deck's wrdata file, with a decaying mode."""
    time, values = [], []
    for n in range(FIRST - 1, FIRST + COUNT + 1):
        mode = 1e-3 * 0.995 ** (n - FIRST) * math.cos(0.23 * n)
        value = sum((phasor * cmath.exp(1j * order * OMEGA * (n - lag))).real for order, phasor in found.items())
        time += [(n + start) * 1e-6, (n + start + 0.98) * 1e-6]
        values += [value + mode] * 2
    return write_wrdata(name, np.array(time), np.array(values))


def records(first, second, lag=0):
    return held("generated_sources_v1.txt", first, 0.0), held("generated_sources_v2.txt", second, 0.5, lag)


def run_cli(*extra, ratios=RATIOS):
    return run_module("usvar.measure.harmonic_sources", CASES, "--ratios", ratios, "--freq", F0, "--start", FIRST * 1e-6,
                      "--stop", (FIRST + COUNT) * 1e-6 - 0.01e-6, "--v1-offset", 0.49e-6, "--v2-offset", 0.99e-6,
                      "--min-periods", 1.3, *extra)


def folder_with(name_one, name_two):
    (CASES / "v1.txt").unlink(missing_ok=True)
    (CASES / "v2.txt").unlink(missing_ok=True)
    (CASES / "v1.txt").symlink_to(name_one.name)
    (CASES / "v2.txt").symlink_to(name_two.name)


@pytest.fixture(autouse=True)
def tidy():
    yield
    (CASES / "v1.txt").unlink(missing_ok=True)
    (CASES / "v2.txt").unlink(missing_ok=True)


# Known answers

@pytest.mark.parametrize("own1, own2", [(2e-6, 0.0), (0.0, 6e-6), (1e-6j, 4e-6), (4e-6, 1e-6j)])
def test_split_gives_each_source_back(own1, own2):
    first, second = loop({3: (own1, own2)})
    own, rest, _, _ = split(first, second, OMEGA, A, C, D)[3]
    only_one, _ = loop({3: (own1, 0.0)})
    only_two, _ = loop({3: (0.0, own2)})
    assert own == pytest.approx(only_one[3], abs=1e-12)
    assert rest == pytest.approx(only_two[3], abs=1e-12)
    assert own + rest == pytest.approx(first[3], abs=1e-15)


@pytest.mark.parametrize("order_one, order_two", [(3, 5), (5, 3)])
def test_cli_puts_each_harmonic_on_its_integrator(order_one, order_two):
    first, second = loop({order_one: (3e-6, 0.0), order_two: (0.0, 20e-6)})
    folder_with(*records(first, second))
    done = run_cli()
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["c_fitted"] == pytest.approx(C, rel=5e-3)
    assert abs(found["c_angle_deg"]) < 0.5
    assert found[f"integrator1_h{order_one}_uv"] == pytest.approx(1e6 * abs(first[order_one]), rel=0.02)
    assert found[f"integrator2_h{order_one}_uv"] < 0.02 * found[f"integrator1_h{order_one}_uv"]
    assert found[f"integrator2_h{order_two}_uv"] == pytest.approx(1e6 * abs(first[order_two]), rel=0.02)
    assert found[f"integrator1_h{order_two}_uv"] < 0.02 * found[f"integrator2_h{order_two}_uv"]
    assert found[f"v2_h{order_two}_uv"] == pytest.approx(1e6 * abs(second[order_two]), rel=0.02)
    assert found[f"v1_h{order_one}_error_uv"] < 0.05


# Bad records

def test_v2_one_period_off_fails():
    first, second = loop({3: (3e-6, 10e-6)})
    folder_with(*records(first, second, lag=1))
    done = run_cli()
    assert done.returncode != 0
    assert "not read where the charge equations assume" in done.stderr


def test_v1_and_v2_swapped_fail():
    first, second = loop({3: (3e-6, 10e-6)})
    one, two = records(first, second)
    folder_with(two, one)
    assert run_cli().returncode != 0


def test_ratio_file_without_the_ratios_fails(cases):
    first, second = loop({3: (3e-6, 10e-6)})
    folder_with(*records(first, second))
    done = run_cli(ratios=cases / "garbled.txt")
    assert done.returncode != 0
    assert done.stderr.startswith("error: ")


@pytest.mark.parametrize("name", ["missing.txt", "empty.txt", "garbled.txt", "ragged.txt", "time_reversed.txt"])
def test_bad_records_fail(cases, name):
    first, second = loop({3: (3e-6, 10e-6)})
    one, _ = records(first, second)
    (CASES / "v1.txt").symlink_to(one.name)
    (CASES / "v2.txt").symlink_to(name)
    done = run_cli()
    assert done.returncode != 0
    assert done.stderr.startswith("error: ")
    assert done.stdout == ""
