# ============================================================================
# raw.py - ngspice binary raw file reader with checks
# ============================================================================
"""Reads one ngspice raw file through spicelib and checks what it holds.

spicelib reads a file holding one line of text without complaint, so the
plot name, the variables and the point count are checked here after reading.
"""
from pathlib import Path

import numpy as np
from spicelib import RawRead


class RawFileError(RuntimeError):
    """A raw file that is missing, garbled or not the plot expected."""


def read_raw(path, plot, variables, min_points=1):
    """Return {name: array} for the variables of one plot in an ngspice raw file.

    plot is the expected plot name prefix ("AC Analysis", "DC transfer
    characteristic", "Transient Analysis", "Operating Point"). AC traces come
    back complex, the others real.
    """
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")

    try:
        raw = RawRead(path, dialect="ngspice", verbose=False)
    except Exception as error:
        raise RawFileError(f"{path}: unreadable ({error})") from error

    plot_name = str(raw.raw_params.get("Plotname", ""))
    if not plot_name.startswith(plot):
        raise RawFileError(f"{path}: plot is '{plot_name}', expected '{plot}'")

    names = {name.lower(): name for name in raw.get_trace_names()}
    points = int(raw.raw_params.get("No. Points", 0))
    if points < min_points:
        raise RawFileError(f"{path}: {points} points, expected at least {min_points}")

    traces = {}
    for variable in variables:
        key = variable.lower()
        if key not in names:
            raise RawFileError(f"{path}: no variable '{variable}' in {sorted(names)}")
        try:
            wave = np.asarray(raw.get_trace(names[key]).get_wave())
        except Exception as error:
            raise RawFileError(f"{path}: '{variable}' unreadable ({error})") from error
        if wave.shape[0] != points or not np.all(np.isfinite(wave)):
            raise RawFileError(f"{path}: '{variable}' has {wave.shape[0]} points or non-finite values")
        if not plot.startswith("AC"):
            wave = np.real(wave)
        traces[variable] = wave
    return traces
