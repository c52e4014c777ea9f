# ============================================================================
# conftest.py - shared fixtures for the measurement tests
# ============================================================================
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def bandpass_raw(tmp_path_factory):
    """AC raw file of tests/cases/bandpass_rc.sp, simulated once per session."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("bandpass")
    raw = folder / "bandpass.raw"
    deck = (CASES / "bandpass_rc.sp").read_text().replace("$outfile", str(raw))
    (folder / "bandpass.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "bandpass.sp"], cwd=folder,
                            capture_output=True, text=True)
    if result.returncode != 0 or not raw.is_file():
        pytest.fail(f"ngspice failed on bandpass_rc.sp:\n{result.stdout}\n{result.stderr}")
    return raw
