"""Steps that every record script shares: its variant configuration, its signoff runs and its header."""

import re
import subprocess
from pathlib import Path

from usvar.measure.records import MeasurementError, post_figures

CONFIG = Path("signoff/usvar.toml")
RECORDS = Path("doc/runs")

# what the sign-off configuration simulates, for a record's header
VIEW = "the drawn macro's flat extraction for the closed-loop decks, the cells' extractions for the rest"


def commit(paths: tuple[str, ...] = ("benches", "circuits", "layout", "usvar", "records", "signoff")) -> str:
    """The commit that a record runs, refused while any of the paths it reads differs from it."""
    changed = subprocess.run(["git", "status", "--porcelain", "--", *paths], capture_output=True, text=True, check=True).stdout
    if changed.strip():
        raise MeasurementError("uncommitted changes in " + ", ".join(sorted({line[3:] for line in changed.splitlines()})))
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()


def patched(text: str, drawn: str, patch: str) -> str:
    """text with drawn replaced by patch, where drawn must occur exactly once."""
    if text.count(drawn) != 1:
        raise MeasurementError(f"{text.count(drawn)} copies of {drawn.strip()!r}, not one")
    return text.replace(drawn, patch)


def _tables(text: str, header: str) -> list[str]:
    """Each table of a TOML text that starts with the header line, as written, less the comments after it."""
    tables, current = [], None

    def close():
        while current and (not current[-1].strip() or current[-1].startswith("#")):
            current.pop()
        tables.append("\n".join(current))

    for line in text.splitlines():
        if line.startswith("["):
            if current is not None:
                close()
            current = [line] if line == header else None
        elif current is not None:
            current.append(line)
    if current is not None:
        close()
    return tables


def configuration(path: Path, benches: list[dict], cells: dict[str, dict] | None = None, base: Path = CONFIG) -> Path:
    """A configuration with the base's library and drawn cells and the given benches.

    cells replaces or adds a drawn cell's keys by name (its extraction, its schematic files).
    """
    text = base.read_text()
    library = _tables(text, "[library]")
    if len(library) != 1:
        raise MeasurementError(f"{base} holds {len(library)} [library] tables")
    drawn = []
    for table in _tables(text, "[[cell]]"):
        name = re.search(r'^name = "([^"]+)"', table, re.M)
        if name is None:
            raise MeasurementError(f"a [[cell]] table of {base} has no name")
        keys = (cells or {}).get(name[1])
        if keys is not None:
            table = "[[cell]]\n" + "\n".join(f"{key} = {_value(value)}" for key, value in {"name": name[1], **keys}.items())
        drawn.append(table)
    lines = [f'include = "{_included(text, base)}"', library[0], *drawn]
    for bench in benches:
        lines.append("[[bench]]\n" + "\n".join(f"{key} = {_value(value)}" for key, value in bench.items()))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n\n".join(lines) + "\n")
    return path


def _included(text: str, base: Path) -> str:
    found = re.search(r'^include = "([^"]+)"', text, re.M)
    if found is None:
        raise MeasurementError(f"{base} includes no limits")
    return found[1]


def _value(value) -> str:
    if isinstance(value, str):
        return '"' + value + '"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_value(item) for item in value) + "]"
    return str(value)


def simulate(config: Path, bench: str, corner: str, samples: int = 0, seed: int | None = None, jobs: int = 1,
             extra: tuple[str, ...] = (), out: Path | None = None) -> tuple[int, Path]:
    """One signoff sim of a bench at a corner; its exit status and the folder of its runs.

    out gives the run its own folder, so that runs of one bench at several corners can go side by side.
    """
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", str(samples), "-j", str(jobs), *extra]
    if seed is not None:
        command += ["--seed", str(seed)]
    if out is not None:
        command += ["--out", str(out)]
    status = subprocess.run(command, stdout=subprocess.DEVNULL if out is not None else None).returncode
    root = out if out is not None else Path("build/signoff") / f"{config.stem}.sim.{bench}"
    return status, root / "spec" / bench


def _existing(folder: Path, names: list[str]) -> list[Path]:
    missing = [name for name in names if not (folder / name).is_dir()]
    if missing:
        raise MeasurementError(f"{folder} holds no run {', '.join(missing)}")
    return [folder / name for name in names]


def runs(folder: Path, corner: str, samples: int) -> list[Path]:
    """The run folders of one corner, sample by sample, each of which must exist."""
    return _existing(folder, [corner] if samples == 0 else [f"{corner}_sample_{number}" for number in range(1, samples + 1)])


def figures(run: Path) -> dict[str, float]:
    """The figures a post printed for one run, failing on an error it printed or a missing log."""
    return post_figures(run / "post.log")


def holds(run: Path, line: str) -> bool:
    """Whether the deck that a run simulated holds a line, which shows that it ran its patch."""
    deck = run / "run.sp"
    if not deck.is_file():
        raise MeasurementError(f"{run} has no run.sp")
    text = deck.read_text()
    netlist = run / "cells.spice"
    if netlist.is_file():
        text += netlist.read_text()
    return any(candidate.strip() == line.strip() for candidate in text.splitlines())


def _write(path: Path, header: list[str], lines: list[str]) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"# {line}\n" for line in header) + "".join(line + "\n" for line in lines))
    return path


def write(name: str, header: list[str], lines: list[str]) -> Path:
    return _write(RECORDS / f"{name}.txt", header, lines)


def seeded_runs(folder: Path, corner: str, samples: int, seed: int) -> list[Path]:
    """The run folders of one corner for another draw of samples, numbered as signoff numbers them."""
    return _existing(folder, [f"{corner}_sample_{abs(seed) % 100_000 * 10_000 + number}" for number in range(1, samples + 1)])


def stopped(run: Path) -> str | None:
    """The line of the run's ngspice log that stopped its transient, if any did."""
    log = run / "run.log"
    if not log.is_file():
        raise MeasurementError(f"{run} has no run.log")
    for line in log.read_text(errors="replace").splitlines():
        if "timestep too small" in line.lower() or line.lower().startswith("doanalyses: ") or "simulation(s) aborted" in line.lower():
            return line.strip()
    return None


def write_draft(name: str, header: list[str], lines: list[str]) -> Path:
    """A record run with fewer corners or samples than its own, kept out of doc/runs."""
    return _write(Path("build/records") / f"{name}.txt", header, lines)


def publish(name: str, header: list[str], lines: list[str], full: bool) -> Path:
    """A record's table printed, and written to doc/runs when the run was whole, to build/records when not."""
    print("\n".join(lines))
    path = (write if full else write_draft)(name, header, lines)
    print(f"written to {path}")
    return path
