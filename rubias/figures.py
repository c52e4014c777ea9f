# ============================================================================
# figures.py - printed bench figures and their sample statistics
# ============================================================================
import re

import numpy as np

FIGURE_LINE = re.compile(r"^[ \t]*(\w+)[ \t]*=[ \t]*(\S+)[ \t]*$", re.M)


class FigureError(ValueError):
    """A bench log or a set of samples that cannot give the figure asked for."""


def printed_figures(text, names):
    """Values of the "name = value" lines of a bench log, for each of names."""
    figures = {}
    for name, value in FIGURE_LINE.findall(text):
        if name in names:
            try:
                figures[name] = float(value)
            except ValueError:
                figures[name] = float("nan")
    for name in names:
        if name not in figures:
            raise FigureError(f"{name} was not printed")
        if not np.isfinite(figures[name]):
            raise FigureError(f"{name} is not a number")
    return figures


def sample_statistics(values):
    """Mean, sample sigma (n - 1), least and greatest of two or more finite values."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise FigureError(f"statistics need two samples or more, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise FigureError("a sample is not a finite number")
    return float(values.mean()), float(values.std(ddof=1)), float(values.min()), float(values.max())


def sigma_band(values, sigmas=3):
    """Mean less sigmas sample sigmas, the mean, and the mean plus sigmas sample sigmas."""
    if not np.isfinite(sigmas) or sigmas <= 0:
        raise FigureError(f"a band needs a positive number of sigmas, got {sigmas}")
    mean, sigma, _, _ = sample_statistics(values)
    return mean - sigmas * sigma, mean, mean + sigmas * sigma


def simple_table(headers, rows):
    """reStructuredText simple table, each column as wide as its widest cell."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(headers, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(headers), rule, *map(line, rows), rule])


def generated_header(name, generator, title):
    """Ruled banner and title of a reStructuredText file that a script writes."""
    rule = ".. " + "=" * 75
    bar = "=" * len(title)
    return f"{rule}\n.. {name} - written by {generator}, do not edit\n{rule}\n\n{bar}\n{title}\n{bar}\n"
