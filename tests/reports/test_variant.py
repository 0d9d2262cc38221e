import pytest

from usvar.measure.records import MeasurementError
from usvar.reports import variant

BASE = """include = "signoff/limits.toml"

[library]
cells = ["usvar_ota"]
schematic = "circuits/{cell}.spice"

[[bench]]
name = "psr"
deck = "benches/psr.sp"

[[cell]]
name = "usvar_ota"
layout = "build/layout/usvar_ota.gds"
extracted = "build/extracted/merged/usvar_ota.spice"

# the macro
[[cell]]
name = "usvar_biquad"
extracted = "build/extracted/merged/usvar_biquad.spice"

[[fault]]
name = "damping_short"
"""


def test_configuration_keeps_library_and_cells_and_replaces_one(tmp_path):
    base = tmp_path / "base.toml"
    base.write_text(BASE)
    bench = {"name": "psr_split", "deck": "build/psr_split.sp", "post": "python3 benches/psr.py", "minutes": 30}
    text = variant.configuration(tmp_path / "out.toml", [bench], {"usvar_biquad": {"extracted": "split.spice", "schematic": ["a.spice", "b.spice"]}},
                                 base=base).read_text()
    assert text.startswith('include = "signoff/limits.toml"')
    assert 'extracted = "build/extracted/merged/usvar_ota.spice"' in text
    assert 'extracted = "split.spice"\nschematic = ["a.spice", "b.spice"]' in text
    assert "usvar_biquad.spice" not in text
    assert 'name = "psr_split"' in text and "minutes = 30" in text
    assert "damping_short" not in text and 'name = "psr"\n' not in text and "# the macro" not in text


def test_configuration_refuses_a_base_without_limits(tmp_path):
    base = tmp_path / "base.toml"
    base.write_text(BASE.replace('include = "signoff/limits.toml"\n', ""))
    with pytest.raises(MeasurementError):
        variant.configuration(tmp_path / "out.toml", [], base=base)


def test_patched_needs_exactly_one_copy():
    assert variant.patched("a b a", "b", "c") == "a c a"
    for text in ("a a", "b b"):
        with pytest.raises(MeasurementError):
            variant.patched(text, "b", "c")


def test_runs_and_holds(tmp_path):
    for name in ("typical_sample_1", "typical_sample_2"):
        (tmp_path / name).mkdir()
    (tmp_path / "typical_sample_1" / "run.sp").write_text("xdut a b usvar_biquad\nvclean vdd_clean 0 {vdd}\n")
    assert variant.runs(tmp_path, "typical", 2) == [tmp_path / "typical_sample_1", tmp_path / "typical_sample_2"]
    with pytest.raises(MeasurementError):
        variant.runs(tmp_path, "typical", 3)
    assert variant.holds(tmp_path / "typical_sample_1", "vclean vdd_clean 0 {vdd}")
    assert not variant.holds(tmp_path / "typical_sample_1", "vclean vdd_clean")
    with pytest.raises(MeasurementError):
        variant.holds(tmp_path / "typical_sample_2", "xdut")
