import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]


@pytest.fixture
def record(monkeypatch):
    monkeypatch.chdir(ROOT)
    spec = importlib.util.spec_from_file_location("psr_curve", ROOT / "records" / "psr_curve.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_the_deck_at_f0_is_the_sign_off_deck(record):
    text, lines = record.deck(36.6e3)
    drawn = (ROOT / "benches" / "psr.sp").read_text()
    assert text == drawn.replace("wrdata v1.txt v1\n", "wrdata v1.txt v1\nwrdata vdd.txt v(vdd_ip)\n")
    assert all(line in text.splitlines() for line in lines)


@pytest.mark.parametrize("frequency, tone, stop", [(10e3, "10k", "249u"), (963.4e3, "963.4k", "90u")])
def test_the_deck_off_f0_moves_the_ripple_and_its_kick(record, frequency, tone, stop):
    text, lines = record.deck(frequency)
    assert ".param kick=1" in lines
    assert f"vsupply supply_trim 0 sin({{vdd}} {{kick*ripple/2}} {tone} 0)" in lines
    assert f".tran 0.1u {stop} 0 25n" in lines
    assert "36.6k 0)\nvtrim" not in text and text.count(" 36.6k ") == 4
    assert all(line in text.splitlines() for line in lines)
