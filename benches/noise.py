"""Output noise, 30 to 44 kHz: kT/C of every branch plus both OTAs' .noise in each held phase."""
import os
import sys
from pathlib import Path

from usvar.design import blocks, noise

from usvar.measure import loopgain, stimulus
from usvar.measure.records import read_figures

MINUTES = 15


def measure() -> dict[str, float]:
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    text = netlist.read_text()
    geometries = blocks.geometries_of(text)

    # capacitor sizes at this corner, and the held phases of the ota bench with their noise spectra
    blocks.spice_init(folder, "noise_spectra", "differential_only")
    for deck in (blocks.capacitor_deck(folder, header, geometries),
                 blocks.bench_deck(folder, "noise", "Usvar noise: .noise of both OTAs in each held phase",
                                   header, netlist, "ota.sp")):
        blocks.simulate(deck, MINUTES)

    levels = stimulus.check(read_figures(folder / "levels.txt"), stimulus.meant(float(os.environ["SIGNOFF_VDD"])))
    held = read_figures(folder / "figures.txt")
    loopgain.check_held(held)

    capacitors = blocks.capacitors(folder, text, geometries)
    result = noise.estimate(capacitors, temperature, blocks.ota_noise(folder))
    figures = {"noise_uvrms": result.total_uvrms, "ktc_uvrms": result.ktc_uvrms, "ota_uvrms": result.ota_uvrms}
    figures.update(levels)
    figures.update({f"{name}_uvrms": part for name, part in result.parts_uvrms.items()})
    figures.update({f"{name}_pf": 1e12 * capacitors.mean(name) for name in ("integrating1", "d", "a", "c")})
    print(f"note: {noise.UPPER_BOUND_NOTE}")
    return figures


if __name__ == "__main__":
    sys.exit(blocks.main(measure))
