# ============================================================================
# test_raw.py - raw file reader on good, garbled and missing files
# ============================================================================
import numpy as np
import pytest

from rubias.raw import RawFileError, read_raw


def test_reads_ac_plot(bandpass_raw):
    traces = read_raw(bandpass_raw, "AC Analysis", ["frequency", "v(out)"], min_points=100)
    assert np.iscomplexobj(traces["v(out)"])
    assert traces["frequency"].real[0] == pytest.approx(0.01)
    assert abs(traces["v(out)"][np.searchsorted(traces["frequency"].real, 100)]) == pytest.approx(100, rel=0.01)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawFileError, match="no such raw file"):
        read_raw(tmp_path / "absent.raw", "AC Analysis", ["frequency"])


def test_one_line_of_text_fails(tmp_path):
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("this is not a raw file\n")
    with pytest.raises(RawFileError):
        read_raw(garbled, "AC Analysis", ["frequency", "v(out)"])


def test_truncated_binary_fails(bandpass_raw, tmp_path):
    data = bandpass_raw.read_bytes()
    truncated = tmp_path / "truncated.raw"
    truncated.write_bytes(data[: len(data) - 500])
    with pytest.raises(RawFileError):
        read_raw(truncated, "AC Analysis", ["frequency", "v(out)"])


def test_wrong_plot_fails(bandpass_raw):
    with pytest.raises(RawFileError, match="expected 'Transient Analysis'"):
        read_raw(bandpass_raw, "Transient Analysis", ["time"])


def test_missing_variable_fails(bandpass_raw):
    with pytest.raises(RawFileError, match="no variable 'v\\(x\\)'"):
        read_raw(bandpass_raw, "AC Analysis", ["frequency", "v(x)"])


def test_too_few_points_fails(bandpass_raw):
    with pytest.raises(RawFileError, match="points"):
        read_raw(bandpass_raw, "AC Analysis", ["frequency"], min_points=10_000)
