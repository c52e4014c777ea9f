# ============================================================================
# test_ngspice.py - log lines that void a batch run
# ============================================================================
import pytest

from rubias.ngspice import FAILURE


@pytest.mark.parametrize("line", [
    "Warning: Dynamic gmin stepping failed",
    "Warning: singular matrix:  check nodes xramp.xbias.xtail.ts and xramp.vbnc",
    "Note: Starting true gmin stepping",
    "fh_khz = 4.74093",
])
def test_recovered_warnings_pass(line):
    assert FAILURE.search(line) is None


@pytest.mark.parametrize("line", [
    "Error: singular matrix",
    "singular matrix: check node x",
    "Warning: source stepping failed!",
    "doAnalyses: iteration limit reached",
    "run simulation(s) aborted",
    "Error: no such vector v(out)",
])
def test_failures_are_caught(line):
    assert FAILURE.search(line) is not None
