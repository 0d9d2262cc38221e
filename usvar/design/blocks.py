"""Block simulations that the command benches run through the sign-off's header and netlist."""

import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from usvar.design import noise
from usvar.design.netlist import mim_units, subcircuits
from usvar.layout.extraction import CORNER_SCALE
from usvar.measure.rawfile import read_raw
from usvar.measure.records import MeasurementError, print_figures, read_figures

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"

# transistors of each OTA source, whose spectra the held-phase deck writes as noise_SOURCE.raw
SOURCES = {
    "hold1": ["xota1", "xcmfb1"],
    "update2": ["xota2", "xcmfb2"],
    "update1": ["xota1", "xcmfb1"],
    "hold2": ["xota2", "xcmfb2"],
}


def geometries_of(text: str) -> list[tuple[float, float]]:
    """Every cap_cmim size of both networks, in um."""
    cells = subcircuits(text)
    return sorted({(round(width, 4), round(length, 4))
                   for cell in ("usvar_network1", "usvar_network2")
                   for units in mim_units(cells, cell).values() for width, length in units})


def capacitor_probes(geometries) -> tuple[str, str]:
    """A cap_cmim of each size on its own AC source, and the control lines that print its value.

    A 1 pF plain capacitor scaled as the merged extractions scale theirs gives the corner's
    cap_cpara.
    """
    circuit = ["vprobe_cpara probe_cpara 0 dc 0 ac 1", f"cprobe_cpara probe_cpara 0 1p {CORNER_SCALE}"]
    control = ["let probe = mag(i(vprobe_cpara)) / (2 * pi * 1meg) / 1p",
               "echo \"cpara $&probe\" >> capacitors.txt"]
    for index, (width, length) in enumerate(geometries):
        circuit += [f"vprobe{index} probe{index} 0 dc 0 ac 1",
                    f"xprobe{index} probe{index} 0 cap_cmim w={width:.4f}u l={length:.4f}u"]
        control += [f"let probe = mag(i(vprobe{index})) / (2 * pi * 1meg)",
                    f"echo \"cap{index} $&probe\" >> capacitors.txt"]
    return "\n".join(circuit), "\n".join(["ac lin 1 1meg 1meg"] + control)


def spice_init(folder: Path, *settings: str) -> None:
    """The kit's .spiceinit with one thread, and the given ngspice variables set."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    lines = [kit.read_text(), "set num_threads=1"] + [f"set {name}" for name in settings]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def bench_deck(folder: Path, name: str, title: str, header: Path, netlist: Path, source: str,
               replacements: dict[str, str] | None = None) -> Path:
    """A deck of benches/ behind the given header and netlist, with its title replaced and lines edited."""
    body = (BENCHES / source).read_text().split("\n", 1)[1].replace("$ROOT", str(ROOT))
    for old, new in (replacements or {}).items():
        if old not in body:
            raise MeasurementError(f"{source} has no line '{old.strip()}' to replace")
        body = body.replace(old, new)
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {title}\n.include {header}\n.include {netlist}\n{body}")
    return deck


def capacitor_deck(folder: Path, header: Path, geometries) -> Path:
    probes, measure = capacitor_probes(geometries)
    deck = folder / "capacitors.sp"
    deck.write_text(f"* Usvar cap_cmim sizes at this corner\n.include {header}\n{probes}\n"
                    f".control\nshell rm -f capacitors.txt\n{measure}\n.endc\n.end\n")
    return deck


def children_cpu_seconds() -> float:
    """User and system time of every finished child process, ngspice runs among them."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(deck: Path, minutes: float) -> Path:
    """Run one deck in its folder and return its log; a failing run raises."""
    log = deck.with_suffix(".log")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, stdout=output,
                                stderr=subprocess.STDOUT, timeout=60 * minutes)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited with {result.returncode} on {deck.name}; see {log}")
    return log


def unit_sizes(folder: Path, geometries) -> dict[tuple[float, float], float]:
    """The capacitance in F that the capacitor deck measured at this corner for each (w, l) in um."""
    measured = read_figures(folder / "capacitors.txt")
    sizes = {geometry: measured.get(f"cap{index}") for index, geometry in enumerate(geometries)}
    if any(size is None or not size > 0 for size in sizes.values()):
        raise MeasurementError("the deck did not measure every cap_cmim size")
    return sizes


def parasitic_factor(folder: Path) -> float:
    """The corner's cap_cpara, as the capacitor deck measured it."""
    measured = read_figures(folder / "capacitors.txt").get("cpara")
    if measured is None or not 0.5 < measured < 1.5:
        raise MeasurementError(f"the capacitor deck gave no plausible cap_cpara ({measured})")
    return measured


def capacitors(folder: Path, text: str, geometries) -> noise.Capacitors:
    """Every branch of both networks with the sizes that the capacitor deck measured at this corner."""
    sizes = unit_sizes(folder, geometries)
    return noise.capacitors_from_netlist(text, lambda width, length: sizes[(round(width, 4), round(length, 4))],
                                         parasitic_factor(folder))


def ota_noise(folder: Path) -> dict[str, np.ndarray]:
    """Folded PSD over the noise band of each OTA source, from the held-phase deck's spectra."""
    band = noise.band_frequencies()
    folded = {}
    for name, instances in SOURCES.items():
        vectors = read_raw(folder / f"noise_{name}.raw")
        folded[name] = noise.folded_density(vectors["frequency"], noise.device_density(vectors, instances), band)
    return folded


def main(measure) -> int:
    """Print a command bench's figures with the CPU time of its simulations, or its error with exit code 2."""
    try:
        figures = measure()
        figures["cpu_s"] = children_cpu_seconds()
        print_figures(figures)
    except (MeasurementError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0
