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


# ---------------------------------------------------------------- [spice] init
def test_spice_init_reads_a_list_and_a_single_line(tmp_path):
    from rubias.ngspice import spice_init

    listed = tmp_path / "listed.toml"
    listed.write_text('[spice]\ninit = ["optran 0 1 200 0 10u 0", "set xtrtol=7"]\n')
    single = tmp_path / "single.toml"
    single.write_text('[spice]\ninit = "set xtrtol=7"\n')
    empty = tmp_path / "empty.toml"
    empty.write_text('[spice]\noptions = "gmin=1e-18"\n')
    assert spice_init(listed) == ["optran 0 1 200 0 10u 0", "set xtrtol=7"]
    assert spice_init(single) == ["set xtrtol=7"]
    assert spice_init(empty) == []
