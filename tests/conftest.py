import contextlib
import io
import os
import runpy
import subprocess
import sys
import traceback
import warnings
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
    """A measurement command line, run as `python3 -m MODULE ARGUMENTS` runs it, in this process.

    The module runs as __main__ from the project's root with its own argv, and its standard
    output, standard error and exit status come back as a finished subprocess gives them:
    SystemExit's code, 1 and the traceback on standard error for any other exception. A
    fresh Python for each command line spent about two seconds importing NumPy and SciPy.
    """
    argv = [module, *map(str, arguments)]
    output, errors = io.StringIO(), io.StringIO()
    saved_argv, saved_cwd = sys.argv, os.getcwd()
    status = 0
    try:
        sys.argv = argv
        os.chdir(ROOT)
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors), warnings.catch_warnings():
            # runpy warns when a test has imported the module before, which changes nothing here
            warnings.filterwarnings("ignore", category=RuntimeWarning, module="runpy")
            try:
                runpy.run_module(module, run_name="__main__", alter_sys=True)
            except SystemExit as done:
                if done.code is None:
                    status = 0
                elif isinstance(done.code, int):
                    status = done.code
                else:
                    print(done.code, file=sys.stderr)
                    status = 1
            except Exception:
                traceback.print_exc()
                status = 1
    finally:
        sys.argv = saved_argv
        os.chdir(saved_cwd)
    return subprocess.CompletedProcess(argv, status, output.getvalue(), errors.getvalue())


def figures(stdout: str) -> dict[str, float]:
    pairs = (line.split(" = ") for line in stdout.splitlines())
    return {name: float(value) for name, value in pairs}
