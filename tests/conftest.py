import os
from pathlib import Path

import numpy as np
import pytest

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
