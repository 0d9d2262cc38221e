"""Supply spur split into its paths on the macro: each block's VDD strap, VCMO or the ring on a clean supply in turn."""

import argparse
import cmath
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from usvar.layout import supply_split
from usvar.measure import records, tones
from usvar.measure.records import MeasurementError
from usvar.reports import variant

FOLDER = Path("build/psr_paths")
BIQUAD_FILES = ["circuits/usvar_ota.spice", "circuits/usvar_cmfb.spice", "circuits/usvar_bias.spice",
                "circuits/usvar_network1.spice", "circuits/usvar_network2.spice", "circuits/usvar_driver.spice"]
INSTANCE = "xdut inp inn outp outn lpp lpn ph1 ph2 ibias vcmi vcmo vdd_ip 0 usvar_biquad\n"
FIXTURE = ".include $ROOT/benches/fixture.spice"
CLEAN_VCMO = ("rcmo_top vdd vcmo 20k\n", "vclean_cmo cmo_supply 0 {vdd}\nrcmo_top cmo_supply vcmo 20k\n")
RIPPLED_VCMI = ("vcmi cmi_source 0 0.3\n", "rcmi_top vdd cmi_source 30k\nrcmi_bottom cmi_source 0 10k\n")

# Each path, the blocks whose straps it puts on the clean supply and whether VCMO divides a clean
# copy of the supply. The bias makes every OTA's gate lines from its own strap, so an OTA or the
# bias alone on a clean supply sees the whole ripple between its sources and gates; they are
# one path, and one OTA alone is run once to show it.
PATHS = {
    "drivers": (("DRIVER1", "DRIVER2"), False),
    "otas_and_bias": (("BIAS", "OTA1", "OTA2"), False),
    "cmfbs": (("CMFB1", "CMFB2"), False),
    "networks": (("NETWORK1", "NETWORK2"), False),
    "vcmo": ((), True),
}
VARIANTS = {"drawn": ((), False), **PATHS, "ring": (supply_split.BLOCKS, True)}
WHAT_IFS = {"ota1_alone": (("OTA1",), False), "vcmi_rippled": ((), False)}

# the psr post's window and floor
WINDOW = (29e-6, 89.6e-6)
FLOOR = 5e-6


def build() -> Path:
    """The macro drawn and extracted with every block's VDD on a pin of its own, merged as the sign-off's."""
    source = FOLDER / "src"
    if supply_split.main(["layout/usvar_biquad.py", "circuits/usvar_biquad.spice", "--out", str(source)]):
        raise MeasurementError("the drawing script or the top level could not be split")
    shutil.copy("layout/drawing.py", source)
    root = FOLDER / "root"
    for folder in ("circuits", "signoff", "build/layout"):
        (root / folder).mkdir(parents=True, exist_ok=True)
    for path in [*BIQUAD_FILES, "signoff/usvar_macro.limits.toml"]:
        shutil.copy(path, root / path)
    shutil.copy(source / "usvar_biquad.spice", root / "circuits/usvar_biquad.spice")
    for path in Path("build/layout").glob("usvar_*.gds"):
        if path.name != "usvar_biquad.gds":
            shutil.copy(path, root / "build/layout")
    environment = {**os.environ, "LAYOUT_OUT": str(root / "build/layout"),
                   "KLAYOUT_PATH": os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")}
    subprocess.run(["klayout", "-zz", "-t", "-r", str(source / "usvar_biquad.py")], check=True, env=environment, stdout=subprocess.DEVNULL)
    config = root / "magic_split.toml"
    schematic = ", ".join(f'"{path}"' for path in ["circuits/usvar_biquad.spice", *BIQUAD_FILES])
    config.write_text('include = "signoff/usvar_macro.limits.toml"\n\n[library]\ncells = ["usvar_biquad"]\n\n'
                      f'[[cell]]\nname = "usvar_biquad"\nlayout = "build/layout/usvar_biquad.gds"\nschematic = [{schematic}]\n\n'
                      '[[bench]]\nname = "ringdown"\ndeck = "benches/ringdown.sp"\npost = "python3 benches/ringdown.py"\nminutes = 30\n')
    subprocess.run(["signoff", "extract", config.name, "usvar_biquad"], cwd=root, check=True)
    merged = FOLDER / "merged"
    subprocess.run([sys.executable, "-m", "usvar.layout.extraction", str(root / "build/extracted/usvar_biquad.spice"),
                    "--out", str(merged)], check=True)
    same_devices(Path("build/extracted/merged/usvar_biquad.spice"), merged / "usvar_biquad.spice")
    return merged / "usvar_biquad.spice"


def devices(path: Path) -> list[str]:
    lines = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            lines.append(" ".join("VDD" if field.startswith("VDD_") else field for field in fields))
    return lines


def same_devices(drawn: Path, split: Path) -> None:
    """The split macro must hold the drawn one's devices in the same order, so that it draws the same mismatch."""
    first, second = devices(drawn), devices(split)
    if first != second:
        raise MeasurementError(f"{split} holds other devices than {drawn} ({len(second)} against {len(first)})")


def instance(clean: tuple[str, ...]) -> str:
    straps = " ".join("vdd_clean" if block in clean else "vdd_ip" for block in supply_split.BLOCKS)
    return INSTANCE.replace(" usvar_biquad", f" {straps} usvar_biquad")


def deck(name: str, clean: tuple[str, ...], clean_vcmo: bool) -> Path:
    text = Path("benches/psr.sp").read_text()
    text = variant.patched(text, ".include $ROOT/circuits/usvar_biquad.spice", f".include $ROOT/{FOLDER}/src/usvar_biquad.spice")
    text = variant.patched(text, INSTANCE, instance(clean) + "vclean vdd_clean 0 {vdd}\n")
    if clean_vcmo or name == "vcmi_rippled":
        fixture = Path("benches/fixture.spice").read_text()
        fixture = variant.patched(fixture, *(CLEAN_VCMO if clean_vcmo else RIPPLED_VCMI))
        (FOLDER / f"fixture_{name}.spice").write_text(fixture)
        text = variant.patched(text, FIXTURE, f".include $ROOT/{FOLDER}/fixture_{name}.spice")
    path = FOLDER / f"psr_paths_{name}.sp"
    path.write_text(text)
    return path


def phasor(run: Path) -> complex:
    """V1's tone at f0 as the psr post fits it, as a complex peak amplitude."""
    variant.figures(run)
    arguments = argparse.Namespace(file=run / "v1.txt", column=1, minus=None, start=WINDOW[0], stop=WINDOW[1], period=1e-6, offset=0.49e-6)
    result = tones.fit(records.sampled_record(arguments), 1e6, 36600, 3, floor=FLOOR, bound=True)
    return result.tones[1] * cmath.exp(1j * result.phases[1])


def text(value: complex | None) -> str:
    if value is None:
        return "stopped"
    return f"{1e6 * abs(value):.2f} uV at {math.degrees(cmath.phase(value)):.0f} deg"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=["typical", "slow_cold", "fast_hot", "slow_hot"])
    parser.add_argument("--worst", nargs="+", default=["slow_cold=2", "fast_hot=2", "slow_hot=2"],
                        help="the worst sample of each corner but typical, as CORNER=N (typical runs its first two)")
    parser.add_argument("-j", "--jobs", type=int, default=6, help="ngspice runs at a time")
    parser.add_argument("--draft", action="store_true", help="write build/psr_paths/psr_paths.txt from a working tree")
    args = parser.parse_args(argv)
    try:
        commit = "draft" if args.draft else variant.commit()
        FOLDER.mkdir(parents=True, exist_ok=True)
        extracted = build()
        worst = {corner: int(number) for corner, number in (item.split("=") for item in args.worst)}
        samples = {corner: (2 if corner == "typical" else worst[corner]) for corner in args.corners}
        schematic = [f"{FOLDER}/src/usvar_biquad.spice", *BIQUAD_FILES]
        cells = {"usvar_biquad": {"layout": f"{FOLDER}/root/build/layout/usvar_biquad.gds", "extracted": str(extracted), "schematic": schematic}}
        benches = [{"name": f"psr_paths_{name}", "deck": str(deck(name, *how)), "post": "python3 benches/psr.py", "minutes": 30}
                   for name, how in {**VARIANTS, **WHAT_IFS}.items()]
        config = variant.configuration(FOLDER / "psr_paths.toml", benches, cells)
    except (MeasurementError, subprocess.CalledProcessError, OSError) as error:
        print(f"psr_paths: {error}", file=sys.stderr)
        return 2

    jobs = {(name, corner): count for name in VARIANTS for corner, count in samples.items()}
    jobs.update({(name, "typical"): 2 for name in WHAT_IFS})

    def run(key):
        name, corner = key
        count = jobs[key]
        _, folder = variant.simulate(config, f"psr_paths_{name}", corner, count, jobs=count, out=FOLDER / "runs" / f"{name}_{corner}")
        numbers = (1, 2) if corner == "typical" else (count,)
        results = {}
        for number in numbers:
            run_folder = folder / f"{corner}_sample_{number}"
            try:
                if not variant.holds(run_folder, instance({**VARIANTS, **WHAT_IFS}[name][0])):
                    raise MeasurementError(f"{run_folder} does not hold its own supply straps")
                results[name, corner, number] = phasor(run_folder)
            except MeasurementError as error:
                results[name, corner, number] = error
        return results

    found, failed = {}, []
    with ThreadPoolExecutor(max_workers=max(1, args.jobs // 2)) as pool:
        for results in pool.map(run, list(jobs)):
            for key, value in results.items():
                if isinstance(value, MeasurementError):
                    failed.append(f"{key[0]} {key[1]} sample {key[2]}: {value}")
                    value = None
                found[key] = value

    lines = ["Each path is the drawn spur less the spur with that path on a clean supply, as phasors of V1 at f0 (peak).",
             "The sum of the paths is held to the drawn spur within the post's floor of 5 uV peak.", ""]
    header = f"{'corner, sample':18s} {'drawn':>20s} " + " ".join(f"{name:>20s}" for name in PATHS) + f" {'sum of paths':>20s} {'ring':>20s}"
    lines.append(header)
    misses = []
    for corner, count in samples.items():
        for number in ((1, 2) if corner == "typical" else (count,)):
            drawn = found["drawn", corner, number]
            paths = {name: None if drawn is None or found[name, corner, number] is None else drawn - found[name, corner, number] for name in PATHS}
            total = None if None in paths.values() else sum(paths.values())
            ring = found["ring", corner, number]
            lines.append(f"{corner + ' ' + str(number):18s} {text(drawn):>20s} " + " ".join(f"{text(value):>20s}" for value in paths.values())
                         + f" {text(total):>20s} {text(ring):>20s}")
            if total is not None and ring is not None and abs(drawn - total - ring) > FLOOR:
                misses.append(f"{corner} sample {number}: the paths and the ring leave {text(drawn - total - ring)} of the drawn spur")
    lines += ["", "What-ifs beside the sum, typical:"]
    for name in WHAT_IFS:
        lines.append(f"{name:18s} " + " ".join(f"sample {number}: {text(found[name, 'typical', number])}" for number in (1, 2)))
    lines += [""] + [f"stopped: {line}" for line in failed] + [f"miss: {line}" for line in misses]
    title = [f"Recorded by records/psr_paths.py at commit {commit} (the psr deck on the drawn macro's flat extraction, each block's",
             "VDD strap cut from the ring and brought out to a pin of its own, the devices and their mismatch draws as signed off)"]
    if args.draft:
        (FOLDER / "psr_paths.txt").write_text("".join(f"# {line}\n" for line in title) + "\n".join(lines) + "\n")
    else:
        variant.write("psr_paths", title, lines)
    print("\n".join(lines))
    return 1 if failed or misses else 0


if __name__ == "__main__":
    sys.exit(main())
