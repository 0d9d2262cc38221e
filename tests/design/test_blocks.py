import os
import subprocess
from pathlib import Path

import pytest

from usvar.design.blocks import capacitor_probes, parasitic_factor, unit_sizes
from usvar.measure.records import MeasurementError

LIBRARY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerCAP.lib"


def probed(tmp_path, section):
    circuit, control = capacitor_probes([(14.8, 14.8)])
    deck = tmp_path / "capacitors.sp"
    deck.write_text(f"* probes at {section}\n.lib {LIBRARY} {section}\n{circuit}\n.control\n{control}\n.endc\n.end\n")
    (tmp_path / "capacitors.txt").unlink(missing_ok=True)
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, check=True, timeout=120)
    return parasitic_factor(tmp_path), unit_sizes(tmp_path, [(14.8, 14.8)])[(14.8, 14.8)]


@pytest.mark.skipif(not LIBRARY.exists(), reason="needs the kit's corner library under PDK_ROOT")
@pytest.mark.parametrize("section, factor", [("cap_typ", 1.0), ("cap_wcs", 1.1), ("cap_bcs", 0.9)])
def test_the_capacitor_deck_gives_the_corners_parasitic_factor(tmp_path, section, factor):
    cpara, unit = probed(tmp_path, section)
    assert cpara == pytest.approx(factor, rel=1e-4)
    # a 14.8 um unit: 1.5 fF/um2 and 40 aF/um of perimeter, moved with the same corner
    assert 1e15 * unit == pytest.approx(factor * (1.5 * 14.8**2 + 0.04 * 4 * 14.8), rel=1e-3)


@pytest.mark.parametrize("text", ["cap0 1e-13\n", "cap0 1e-13\ncpara 0\n", "cap0 1e-13\ncpara 11\n"])
def test_a_missing_or_implausible_factor_fails(tmp_path, text):
    (tmp_path / "capacitors.txt").write_text(text)
    with pytest.raises(MeasurementError):
        parasitic_factor(tmp_path)
