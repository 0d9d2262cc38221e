"""z-domain model from the block simulations at this corner, against a short ring-down of the transistors."""
import math
import os
import re
import sys
from pathlib import Path

from usvar.design import blocks, model, noise

from usvar.measure import drive, loopgain, ringdown, stimulus, summing
from usvar.measure.records import MeasurementError, process_seconds, read_figures, read_wrdata

MINUTES = 15

# the ring-down bench's own fit window
FIT_START = 14e-6
FIT_STOP = 43.6e-6

# OTA and phase of each amplifier of the model: OTA1 updates in phase 2, OTA2 in phase 1
PHASES = {"ota1_update": (1, 2), "ota1_hold": (1, 1), "ota2_update": (2, 1), "ota2_hold": (2, 2)}

# series resistance of each branch, its transmission gate and its summing-node switch
SWITCHES = {name: f"r_{name}_ohm" for name in ("b", "d", "a", "c")}
ECHOED = re.compile(r"^(\w+) = ([-+0-9.eE]+)$", re.MULTILINE)


def write_decks(folder: Path, header: Path, netlist: Path, geometries) -> list[Path]:
    # The ring-down bench's own deck, its levels kept apart from the held deck's. It runs the
    # cells apart, so it takes the top level with the macro's wiring between them (the
    # metered copy, whose meters are 0 V sources), as the held deck does.
    levels = {"> levels.txt": "> ringdown_levels.txt",
              f".include {blocks.ROOT}/circuits/usvar_biquad.spice": f".include {blocks.ROOT}/benches/biquad_metered.spice"}
    blocks.spice_init(folder, "noise_spectra", "differential_only")
    return [
        blocks.capacitor_deck(folder, header, geometries),
        blocks.bench_deck(folder, "held", "Usvar model: both OTAs in each held phase", header, netlist, "ota.sp"),
        blocks.bench_deck(folder, "switch", "Usvar model: switch resistance", header, netlist, "switch.sp"),
        blocks.bench_deck(folder, "ringdown", "Usvar model: ring-down", header, netlist, "ringdown.sp", levels),
    ]


def amplifiers(figures: dict[str, float]) -> dict[str, model.Amplifier]:
    """Open-loop gain and closed-loop time constant (from the loop's crossing) of each OTA in each phase."""
    result = {}
    for name, (ota, phase) in PHASES.items():
        gain_db = figures.get(f"gain_ota{ota}_phase{phase}_db")
        crossing = figures.get(f"ugf_ota{ota}_phase{phase}_mhz")
        if gain_db is None or crossing is None or not crossing > 0:
            raise MeasurementError(f"the held deck gave no gain or crossing of OTA{ota} in phase {phase}")
        result[name] = model.Amplifier(10 ** (gain_db / 20), 1 / (2 * math.pi * crossing * 1e6))
    return result


def switches(log: Path) -> dict[str, float]:
    echoed = {name: float(value) for name, value in ECHOED.findall(log.read_text())}
    missing = sorted(set(SWITCHES.values()) - set(echoed))
    if missing:
        raise MeasurementError(f"the switch deck printed no {', '.join(missing)}")
    return {branch: echoed[figure] for branch, figure in SWITCHES.items()}


def measure() -> dict[str, float]:
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    text = netlist.read_text()
    geometries = blocks.geometries_of(text)
    logs = [blocks.simulate(deck, MINUTES) for deck in write_decks(folder, Path(os.environ["SIGNOFF_HEADER"]),
                                                                    netlist, geometries)]

    # stimulus of the held deck and of the ring-down, and the held operating points
    wanted = stimulus.meant(vdd)
    levels = stimulus.check(read_figures(folder / "levels.txt"), wanted)
    stimulus.check(read_figures(folder / "ringdown_levels.txt"), wanted)
    held = read_figures(folder / "figures.txt")
    loopgain.check_held(held)

    # parameters at this corner, through their file
    sizes = blocks.unit_sizes(folder, geometries)
    branches, strays = noise.netlist_branches(text, blocks.parasitic_factor(folder))
    units = {side: {name: [model.Unit(sizes[(round(width, 4), round(length, 4))], width * length)
                           for width, length in found] for name, found in side_branches.items()}
             for side, side_branches in zip(model.SIDES, branches)}
    parameters = model.Parameters(
        corner=os.environ["SIGNOFF_CORNER"], temperature_c=float(os.environ["SIGNOFF_TEMP"]),
        units=units, strays=dict(zip(model.SIDES, strays)), amplifiers=amplifiers(held),
        switches=switches(logs[2]), noise=blocks.ota_noise(folder))
    model.write_parameters(folder / "parameters.toml", parameters)
    figures = model.figures(model.read_parameters(folder / "parameters.toml"))

    # transistors, V1 once a period at the end of phase 1, from settled summing nodes
    drive.measure([str(folder / "vin.txt"), "--freq", "36600", "--mvpp", "2000", "--periods", "0.5",
                   "--start", "0", "--stop", str(FIT_STOP), "--period", "1e-6", "--offset", "0.49e-6"])
    start = summing.check(read_wrdata(folder / "summing.txt"), FIT_START + 0.49e-6)
    transistors = ringdown.measure([str(folder / "v1.txt"), "--start", str(FIT_START), "--stop", str(FIT_STOP),
                                    "--period", "1e-6", "--offset", "0.49e-6"])
    figures.update({"f0_khz": transistors["f0_khz"], "q": transistors["q"],
                    "q_error_pct": 100 * (figures["model_q"] / transistors["q"] - 1),
                    "f0_error_pct": 100 * (figures["model_f0_khz"] / transistors["f0_khz"] - 1)})
    figures.update(levels)
    figures.update(start)
    figures["ringdown_cpu_s"] = process_seconds(folder / "cpu.txt")
    return figures


if __name__ == "__main__":
    sys.exit(blocks.main(measure))
