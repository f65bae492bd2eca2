# ------------------------------------------------------------------------------
# test_cosim.py  The trim logic's d_cosim library: code after reset, and a search
# ------------------------------------------------------------------------------
# tests/cases/cosim_reset.spice runs the logic alone in ngspice twice, with a
# reset between: the comparator held high (search ends at code 31), then low
# (code 0). Each run must come up at code 16 after reset. The library must be
# built first (make cosim); a missing one fails.
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from brisk.spicedata import MeasurementError, log_values, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "cosim" / "trim_fsm_cosim.so"
CASE = ROOT / "tests" / "cases" / "cosim_reset.spice"
HELPER = ROOT / "tests" / "cosim" / "stale_realloc.c"
EXPECTED = {"start_code_1": 16, "end_code_1": 31, "done_1": 1, "start_code_2": 16, "end_code_2": 0, "done_2": 1}


def run_case(folder, library=LIBRARY, env=None):
    text = CASE.read_text().replace("COSIM_LIBRARY", str(library))
    log = run_ngspice(folder / "cosim_reset.sp", text, env=env)
    return log_values(log, list(EXPECTED))


def test_codes_after_reset_and_search(tmp_path):
    assert LIBRARY.is_file(), f"{LIBRARY} is missing: run make cosim"
    assert run_case(tmp_path) == EXPECTED


@pytest.mark.parametrize("phase", [0, 4])
def test_codes_with_stale_event_storage(tmp_path, phase):
    assert LIBRARY.is_file(), f"{LIBRARY} is missing: run make cosim"
    compiler = shutil.which("gcc") or shutil.which("cc")
    assert compiler, "no C compiler for the test helper"
    helper = tmp_path / "stale_realloc.so"
    subprocess.run([compiler, "-O1", "-fPIC", "-shared", "-o", str(helper), str(HELPER), "-ldl"], check=True)
    env = dict(os.environ, LD_PRELOAD=str(helper), STALE_PHASE=str(phase))
    assert run_case(tmp_path, env=env) == EXPECTED


def test_a_missing_library_fails(tmp_path):
    with pytest.raises(MeasurementError):
        run_case(tmp_path, library=tmp_path / "none.so")
