"""Output noise, 30 to 44 kHz: kT/C of every branch plus both OTAs' .noise in each held phase."""
import os
import subprocess
import sys
from pathlib import Path

from usvar import loopgain, noise, stimulus
from usvar.netlist import mim_units, subcircuits
from usvar.rawfile import read_raw
from usvar.records import MeasurementError, print_figures, read_figures

ROOT = Path(__file__).resolve().parents[1]
HELD_DECK = ROOT / "benches" / "ota.sp"
MINUTES = 15

# transistors of each OTA source, whose spectra the held-phase deck writes as noise_SOURCE.raw
SOURCES = {
    "hold1": ["xota1", "xcmfb1"],
    "update2": ["xota2", "xcmfb2"],
    "update1": ["xota1", "xcmfb1"],
    "hold2": ["xota2", "xcmfb2"],
}


def capacitor_probes(geometries) -> tuple[str, str]:
    """A cap_cmim of each size on its own AC source, and the control lines that print its value."""
    circuit, control = [], []
    for index, (width, length) in enumerate(geometries):
        circuit += [f"vprobe{index} probe{index} 0 dc 0 ac 1",
                    f"xprobe{index} probe{index} 0 cap_cmim w={width:.4f}u l={length:.4f}u"]
        control += [f"let probe = mag(i(vprobe{index})) / (2 * pi * 1meg)",
                    f"echo \"cap{index} $&probe\" >> capacitors.txt"]
    return "\n".join(circuit), "\n".join(["ac lin 1 1meg 1meg"] + control)


def write_decks(folder: Path, header: Path, netlist: Path, geometries) -> list[Path]:
    """The capacitor probes, and the held-phase deck of the ota bench with its noise spectra switched on."""
    probes, measure = capacitor_probes(geometries)
    capacitors = folder / "capacitors.sp"
    capacitors.write_text(f"* Usvar cap_cmim sizes at this corner\n.include {header}\n{probes}\n"
                          f".control\nshell rm -f capacitors.txt\n{measure}\n.endc\n.end\n")
    body = HELD_DECK.read_text().replace("$ROOT", str(ROOT)).split("\n", 1)[1]
    held = folder / "noise.sp"
    held.write_text(f"* Usvar noise: .noise of both OTAs in each held phase\n.include {header}\n"
                    f".include {netlist}\n{body}")
    kit_init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    (folder / ".spiceinit").write_text(kit_init.read_text() + "\nset num_threads=1\nset noise_spectra\n")
    return [capacitors, held]


def geometries_of(text: str) -> list[tuple[float, float]]:
    """Every cap_cmim size of both networks, in um."""
    cells = subcircuits(text)
    return sorted({(round(width, 4), round(length, 4))
                   for cell in ("usvar_network1", "usvar_network2")
                   for units in mim_units(cells, cell).values() for width, length in units})


def measure() -> dict[str, float]:
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    text = netlist.read_text()
    geometries = geometries_of(text)
    for deck in write_decks(folder, Path(os.environ["SIGNOFF_HEADER"]), netlist, geometries):
        log = deck.with_suffix(".log")
        with open(log, "w") as output:
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=output,
                                    stderr=subprocess.STDOUT, timeout=60 * MINUTES)
        if result.returncode != 0:
            raise MeasurementError(f"ngspice exited with {result.returncode} on {deck.name}; see {log}")

    # capacitors of both networks at this corner
    measured = read_figures(folder / "capacitors.txt")
    sizes = {geometry: measured.get(f"cap{index}") for index, geometry in enumerate(geometries)}
    if any(size is None or not size > 0 for size in sizes.values()):
        raise MeasurementError("the deck did not measure every cap_cmim size")
    capacitors = noise.capacitors_from_netlist(text, lambda width, length: sizes[(round(width, 4), round(length, 4))])

    # OTA noise, folded by the sampling at the end of each phase
    band = noise.band_frequencies()
    ota = {}
    for name, instances in SOURCES.items():
        vectors = read_raw(folder / f"noise_{name}.raw")
        density = noise.device_density(vectors, instances)
        ota[name] = noise.folded_density(vectors["frequency"], density, band)

    levels = stimulus.check(read_figures(folder / "levels.txt"), stimulus.meant(float(os.environ["SIGNOFF_VDD"])))
    loopgain.check_operating_points(read_figures(folder / "figures.txt"))

    result = noise.estimate(capacitors, temperature, ota)
    figures = {"noise_uvrms": result.total_uvrms, "ktc_uvrms": result.ktc_uvrms, "ota_uvrms": result.ota_uvrms}
    figures.update(levels)
    figures.update({f"{name}_uvrms": part for name, part in result.parts_uvrms.items()})
    figures.update({f"{name}_pf": 1e12 * capacitors.mean(name) for name in ("integrating1", "d", "a", "c")})
    return figures


def main() -> int:
    try:
        print_figures(measure())
    except (MeasurementError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
