import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def write_wrdata(name: str, time: np.ndarray, *columns: np.ndarray) -> Path:
    """Write time/value pairs as ngspice wrdata does, one pair per vector."""
    path = CASES / name
    table = np.column_stack([part for column in columns for part in (time, column)])
    partial = path.with_suffix(f".{os.getpid()}.part")
    np.savetxt(partial, table, fmt="%.12e")
    partial.replace(path)
    return path


@pytest.fixture
def cases() -> Path:
    return CASES


def run_module(module: str, *arguments) -> subprocess.CompletedProcess:
    """A measurement command line, run as the benches run it."""
    return subprocess.run(
        [sys.executable, "-m", module, *map(str, arguments)],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )


def figures(stdout: str) -> dict[str, float]:
    pairs = (line.split(" = ") for line in stdout.splitlines())
    return {name: float(value) for name, value in pairs}
