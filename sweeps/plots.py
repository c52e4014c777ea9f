#!/usr/bin/env python3
# ============================================================================
# plots.py - datasheet plots from fresh sign-off simulations
# ============================================================================
import subprocess
import sys
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rubias.figures import FigureError, printed_figures, sample_statistics, sigma_band  # noqa: E402
from rubias.measure import MeasureError, gain_db_at, integrated_rms, upper_3db_hz  # noqa: E402
from rubias.ngspice import netlist_commit  # noqa: E402
from rubias.raw import RawFileError, read_raw  # noqa: E402
from sweeps.mismatch import CONFIG, SAMPLES, MismatchError, Record, sampled_points, simulate  # noqa: E402

OUTPUT = ROOT / "doc" / "plots"
GDS = ROOT / "build" / "gds" / "rubias_bias.gds"

CORNERS      = ("tt_1v8_27c", "ss_1v6_0c", "ff_2v0_70c")
OWN_TEMP     = {"tt_1v8_27c": 27, "ss_1v6_0c": 0, "ff_2v0_70c": 70}
TEMPERATURES = (0, 27, 70)
BIAS_VDD     = "1.8"
FH_LIMITS    = (3.0, 8.0)
GAIN_DB      = 40.0
NOISE_BAND   = (1.0, 1e3)

# Figures read from the raw files must match the printed ones within these
# tolerances, so each curve is known to be the run that was judged.
GAIN_TOLERANCE_DB = 0.01
FH_TOLERANCE      = 0.01
NOISE_TOLERANCE   = 0.02

DPI      = 120
COLORS   = {"tt_1v8_27c": "tab:blue", "ss_1v6_0c": "tab:orange", "ff_2v0_70c": "tab:red"}
METADATA = {"Software": None}

plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "savefig.dpi": DPI,
                     "figure.dpi": DPI, "path.simplify": True})


class PlotError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
@dataclass
class Results:
    commands: dict = field(default_factory=dict)
    gain: dict = field(default_factory=dict)
    fh_nominal: dict = field(default_factory=dict)
    fh_samples: dict = field(default_factory=dict)
    fh_voided: list = field(default_factory=list)
    noise: dict = field(default_factory=dict)
    tail_nominal: dict = field(default_factory=dict)
    tail_samples: list = field(default_factory=list)


def command_line(bench, corner):
    return f"signoff sim {CONFIG} {bench} --corner {corner} --samples {SAMPLES}"


def run(record):
    """Simulate one bench at one corner and check that the bias core was the extracted one."""
    netlist, folder = simulate(record)
    if "rubias_bias" in netlist:
        raise PlotError(f"{record.bench} at {record.corner} simulated the bias core as a schematic: {netlist}")
    return folder


def point_figures(folder, point, names):
    log = folder / point / "run.log"
    if not log.is_file():
        raise PlotError(f"{log} is missing")
    return printed_figures(log.read_text(), names)


def check_close(what, value, printed, tolerance):
    if abs(value - printed) > tolerance:
        raise PlotError(f"{what}: {value:.5g} from the raw file against {printed:.5g} printed")


def ac_runs(results):
    for corner in CORNERS:
        record = Record("ac", corner, "", ("fh_khz",), (".3f",))
        folder = run(record)
        results.commands[f"ac {corner}"] = command_line("ac", corner)

        # curve at the corner's own temperature
        printed = point_figures(folder, corner, ("gain_db", "fh_khz"))
        traces = read_raw(folder / corner / "ac.raw", "AC Analysis", ["frequency", "v(out)", "v(in)"], min_points=100)
        frequency = traces["frequency"].real
        response = traces["v(out)"] / traces["v(in)"]
        check_close(f"gain at {corner}", gain_db_at(frequency, response, 100.0), printed["gain_db"],
                    GAIN_TOLERANCE_DB)
        check_close(f"f_H at {corner}", upper_3db_hz(frequency, response) / 1e3 / printed["fh_khz"], 1.0,
                    FH_TOLERANCE)
        results.gain[corner] = (frequency, 20 * np.log10(np.abs(response)), printed)

        # f_H over temperature and mismatch; a sample with no valid operating
        # point gives no f_H, and the plot says how many there were
        samples, voided = sampled_points(record, folder)
        results.fh_voided += [f"{point} sample {index}" for point, index, _ in voided]
        for temp in TEMPERATURES:
            point = f"{corner}_temp_{temp}"
            if point not in samples:
                raise PlotError(f"ac at {corner} gave no samples at {point}, only {sorted(samples)}")
            results.fh_nominal[corner, temp] = point_figures(folder, point, ("fh_khz",))["fh_khz"]
            results.fh_samples[corner, temp] = samples[point]["fh_khz"]


def noise_run(results):
    corner = CORNERS[0]
    folder = run(Record("noise", corner, "", (), ()))
    results.commands["noise"] = command_line("noise", corner)

    printed = point_figures(folder, corner, ("vn_uvrms",))
    traces = read_raw(folder / corner / "noise.raw", "Noise Spectral Density", ["frequency", "inoise_spectrum"],
                      min_points=100)
    frequency = traces["frequency"]
    density = traces["inoise_spectrum"]
    if not (np.isclose(frequency[0], NOISE_BAND[0]) and np.isclose(frequency[-1], NOISE_BAND[1])):
        raise PlotError(f"noise sweep runs from {frequency[0]:g} to {frequency[-1]:g} Hz")
    check_close("integrated noise", integrated_rms(frequency, density) * 1e6 / printed["vn_uvrms"], 1.0,
                NOISE_TOLERANCE)
    results.noise = {"frequency": frequency, "density": density, "vn_uvrms": printed["vn_uvrms"]}


def bias_runs(results):
    for corner in CORNERS:
        record = Record("bias", corner, "", ("itail_ua",), (".4f",))
        folder = run(record)
        results.commands[f"bias {corner}"] = command_line("bias", corner)

        for temp in TEMPERATURES:
            point = f"{corner}_temp_{temp}_vdd_{BIAS_VDD}"
            results.tail_nominal[corner, temp] = point_figures(folder, point, ("itail_ua",))["itail_ua"]

        # only the typical corner's samples are plotted
        if corner == CORNERS[0]:
            point = f"{corner}_temp_27_vdd_{BIAS_VDD}"
            samples, voided = sampled_points(record, folder)
            if voided:
                raise PlotError(f"bias at {corner} voided samples {voided}")
            if point not in samples:
                raise PlotError(f"bias at {corner} gave no samples at {point}, only {sorted(samples)}")
            results.tail_samples = samples[point]["itail_ua"]


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
FOOTER_POINTS = 6


def stamp(figure, lines):
    """Write the footer and lay the axes out above it."""
    width, height = figure.get_size_inches()
    wrapped = [part for line in lines for part in textwrap.wrap(line, int(width * 21))]
    figure.text(0.01, 0.01, "\n".join(wrapped), fontsize=FOOTER_POINTS, color="0.35", ha="left", va="bottom")
    figure.tight_layout(rect=(0, (len(wrapped) * 1.25 + 1.5) * FOOTER_POINTS / 72 / height, 1, 1))


def save(figure, name):
    path = OUTPUT / name
    figure.savefig(path, metadata=METADATA)
    plt.close(figure)
    print(f"{path.relative_to(ROOT)}  {path.stat().st_size / 1024:.0f} kB", flush=True)


def gain_plot(results, origin):
    figure, (whole, zoom) = plt.subplots(1, 2, figsize=(8.0, 3.6), gridspec_kw={"width_ratios": [3, 2]})
    for axes in (whole, zoom):
        axes.axvspan(FH_LIMITS[0] * 1e3, FH_LIMITS[1] * 1e3, color="tab:green", alpha=0.12, lw=0)
        axes.axhline(GAIN_DB, color="0.3", lw=0.8, ls="--")
        for corner in CORNERS:
            frequency, gain, printed = results.gain[corner]
            label = (f"{corner}: {printed['gain_db']:.2f} dB at 100 Hz, f_H {printed['fh_khz']:.2f} kHz")
            axes.semilogx(frequency, gain, color=COLORS[corner], lw=1.2, label=label)
        axes.set_xlabel("frequency (Hz)")

    whole.set_xlim(1e-7, 1e6)
    whole.set_ylim(-10, 45)
    whole.set_xticks(10.0 ** np.arange(-7, 7, 2))
    whole.set_ylabel("gain v(out)/v(in) (dB)")
    whole.set_title("Closed-loop gain, each corner at its own temperature")
    whole.text(1.5e-7, GAIN_DB + 1, "40 dB", color="0.3")
    whole.legend(loc="lower center", fontsize=6.5)

    zoom.set_xlim(1e3, 2e4)
    zoom.set_ylim(34, 41)
    zoom.axhline(GAIN_DB - 3.0103, color="0.3", lw=0.6, ls=":")
    zoom.text(0.03, 0.04, "shaded: f_H limits, 3 to 8 kHz\ndotted: 3 dB below 40 dB", transform=zoom.transAxes,
              fontsize=6.5)
    zoom.set_title("Upper corner")

    stamp(figure, [f"{results.commands['ac tt_1v8_27c'].replace('tt_1v8_27c', 'C')} for C in "
                   f"{', '.join(CORNERS)}, curve at the corner's own point",
                   origin])
    save(figure, "gain.png")


def noise_plot(results, origin):
    noise = results.noise
    figure, axes = plt.subplots(figsize=(5.6, 3.6))
    label = f"tt_1v8_27c, 1 Hz to 1 kHz: {noise['vn_uvrms']:.2f} uVrms"
    axes.loglog(noise["frequency"], noise["density"], color=COLORS["tt_1v8_27c"], lw=1.2, label=label)
    axes.set_xlim(*NOISE_BAND)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (V/rtHz)")
    axes.set_title("Input-referred noise density, electrode excluded")
    axes.grid(True, which="minor", alpha=0.15)
    axes.legend(loc="upper right")
    stamp(figure, [results.commands["noise"], origin])
    save(figure, "noise.png")


def bandwidth_plot(results, origin):
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    axes.axhspan(FH_LIMITS[0], FH_LIMITS[1], color="tab:green", alpha=0.08, lw=0)
    for limit in FH_LIMITS:
        axes.axhline(limit, color="tab:green", lw=1.0)
    offsets = dict(zip(CORNERS, (-3.0, 0.0, 3.0)))
    for corner in CORNERS:
        x = np.array(TEMPERATURES) + offsets[corner]
        bands = np.array([sigma_band(results.fh_samples[corner, temp]) for temp in TEMPERATURES])
        nominal = [results.fh_nominal[corner, temp] for temp in TEMPERATURES]
        axes.errorbar(x, bands[:, 1], yerr=[bands[:, 1] - bands[:, 0], bands[:, 2] - bands[:, 1]], fmt="o",
                      ms=4, capsize=3, color=COLORS[corner], label=f"{corner}, mean and 3 sigma of the samples")
        axes.plot(x, nominal, "x", ms=5, color="k")
    axes.plot([], [], "x", color="k", label="without mismatch")
    axes.set_xticks(TEMPERATURES)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("f_H (kHz)")
    axes.set_ylim(2.5, 8.5)
    axes.set_title("Upper -3 dB bandwidth over corners, temperature and mismatch")
    axes.text(-6, FH_LIMITS[0] + 0.1, "3 kHz", color="tab:green")
    axes.text(-6, FH_LIMITS[1] - 0.35, "8 kHz", color="tab:green")
    axes.set_xlim(-8, 78)
    axes.legend(loc="upper right", fontsize=6.5)
    stamp(figure, [f"{results.commands['ac tt_1v8_27c'].replace('tt_1v8_27c', 'C')} for C in "
                   f"{', '.join(CORNERS)}, at the bandwidth_mismatch row's 0, 27 and 70 C",
                   voided_note(results.fh_voided),
                   origin])
    save(figure, "bandwidth.png")


def voided_note(voided):
    if not voided:
        return f"every one of the {SAMPLES} samples at each point gave f_H"
    return f"no valid operating point, so no f_H: {', '.join(voided)}"


def tail_plot(results, origin):
    figure, (process, temperature, mismatch) = plt.subplots(
        1, 3, figsize=(8.0, 3.4), sharey=True, gridspec_kw={"width_ratios": [2, 3, 2]})

    for index, corner in enumerate(CORNERS):
        value = results.tail_nominal[corner, 27]
        process.plot(index, value, "o", color=COLORS[corner])
        process.annotate(f"{value:.3f}", (index, value), textcoords="offset points", xytext=(0, 6), ha="center")
    process.set_xticks(range(len(CORNERS)), [corner[:2] for corner in CORNERS])
    process.set_xlim(-0.6, len(CORNERS) - 0.4)
    process.set_ylabel("tail current (uA)")
    process.set_title("Process, 27 C, 1.8 V")

    for corner in CORNERS:
        temperature.plot(TEMPERATURES, [results.tail_nominal[corner, temp] for temp in TEMPERATURES], "o-",
                         color=COLORS[corner], label=f"{corner[:2]}, 1.8 V")
    temperature.set_xticks(TEMPERATURES)
    temperature.set_xlabel("temperature (C)")
    temperature.set_title("Temperature, 1.8 V")
    temperature.legend(loc="lower right", fontsize=6.5)

    low, mean, high = sigma_band(results.tail_samples)
    spread = sample_statistics(results.tail_samples)[1] / mean * 100
    mismatch.hist(results.tail_samples, bins=10, orientation="horizontal", color=COLORS["tt_1v8_27c"], alpha=0.7)
    mismatch.axhline(mean, color="0.2", lw=0.8, label=f"mean {mean:.3f} uA")
    mismatch.axhline(low, color="0.2", lw=0.8, ls=":", label=f"+- 3 sigma, sigma/mean {spread:.2f}%")
    mismatch.axhline(high, color="0.2", lw=0.8, ls=":")
    mismatch.set_xlabel("samples")
    mismatch.set_title(f"Mismatch, tt, 27 C, {SAMPLES} samples")
    mismatch.legend(loc="upper right", fontsize=6.5)

    lowest = min(min(results.tail_nominal.values()), low)
    highest = max(max(results.tail_nominal.values()), high)
    margin = highest - lowest
    process.set_ylim(lowest - 0.08 * margin, highest + 0.3 * margin)
    stamp(figure, [f"signoff sim {CONFIG} bias --corner C --samples {SAMPLES} for C in {', '.join(CORNERS)}, "
                   f"at the tail-current rows' points (1.8 V, 0, 27 and 70 C)",
                   origin])
    save(figure, "tail_current.png")


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------
# Cuts and implants are left out, because at this scale they only blur the
# devices and wiring.
LAYERS = (
    ("nwell", (64, 20), "#e8e2b0", 1.0),
    ("diff",  (65, 20), "#3a9d3a", 0.9),
    ("tap",   (65, 44), "#1f5f8f", 0.9),
    ("poly",  (66, 20), "#d03030", 0.8),
    ("li1",   (67, 20), "#8a6cc8", 0.35),
    ("met1",  (68, 20), "#2f6fd0", 0.35),
    ("met2",  (69, 20), "#d040b0", 0.45),
)
PORT_LABEL = (69, 5)
PORTS = ("vdd", "vss", "vref", "tail", "vbpc", "vbn", "vbnc")
SCALE_BAR_UM = 20
PORT_SPACING_UM = 4.5


def layout_plot(origin):
    library = gdstk.read_gds(str(GDS))
    tops = library.top_level()
    if [cell.name for cell in tops] != ["rubias_bias"]:
        raise PlotError(f"{GDS} has top cells {[cell.name for cell in tops]}, expected rubias_bias")
    top = tops[0]
    (left, bottom), (right, upper) = top.bounding_box()

    polygons = {}
    for polygon in top.get_polygons():
        polygons.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)

    figure, axes = plt.subplots(figsize=(6.4, 5.8))
    handles = []
    for name, layer, color, alpha in LAYERS:
        if layer not in polygons:
            raise PlotError(f"{GDS} has nothing on {name} {layer}")
        axes.add_collection(PolyCollection(polygons[layer], facecolors=color, edgecolors="none", alpha=alpha,
                                           antialiased=False))
        handles.append(Patch(color=color, alpha=alpha, label=name))

    # ports sit on the met2 spines at the left edge, so their names fan out to the left
    labels = sorted((label for label in top.get_labels()
                     if (label.layer, label.texttype) == PORT_LABEL and label.text in PORTS),
                    key=lambda label: label.origin[1])
    if sorted(label.text for label in labels) != sorted(PORTS):
        raise PlotError(f"{GDS} labels {[label.text for label in labels]}, expected every port of {PORTS}")
    text_y = -np.inf
    for label in labels:
        x, y = label.origin
        text_y = max(y, text_y + PORT_SPACING_UM)
        axes.annotate(label.text, (x, y), xytext=(left - 6, text_y), ha="right", va="center", fontsize=7,
                      arrowprops={"arrowstyle": "-", "lw": 0.5, "color": "0.3"})

    bar_x, bar_y = right - SCALE_BAR_UM - 2, bottom - 5
    axes.plot([bar_x, bar_x + SCALE_BAR_UM], [bar_y, bar_y], color="k", lw=2.5, solid_capstyle="butt")
    axes.text(bar_x + SCALE_BAR_UM / 2, bar_y - 1.5, f"{SCALE_BAR_UM} um", ha="center", va="top")

    axes.set_xlim(left - 20, right + 2)
    axes.set_ylim(bottom - 10, upper + 2)
    axes.set_aspect("equal")
    axes.axis("off")
    axes.set_title(f"rubias_bias as drawn, {right - left:.1f} um by {upper - bottom:.1f} um")
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    stamp(figure, [f"build/gds/rubias_bias.gds from layout/rubias_bias.py (make layout), "
                   f"drawn layers without cuts and implants", origin])
    save(figure, "layout.png")


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------
def main():
    state = netlist_commit(ROOT, ["netlist", "benches", "layout", "signoff", "rubias", "sweeps"])
    simulated = (f"Generated by sweeps/plots.py (make plots) on commit {state}. Transistor-level simulation "
                 f"of the extracted bias core, with the OTA, the feedback network and the restore as schematics.")
    drawn = f"Generated by sweeps/plots.py (make plots) on commit {state}. Drawn layout, not a simulation."
    if not GDS.is_file():
        raise PlotError(f"{GDS} is missing, run make layout first")
    OUTPUT.mkdir(parents=True, exist_ok=True)

    results = Results()
    ac_runs(results)
    noise_run(results)
    bias_runs(results)

    gain_plot(results, simulated)
    noise_plot(results, simulated)
    bandwidth_plot(results, simulated)
    tail_plot(results, simulated)
    layout_plot(drawn)

    # figures shown in the plots
    print(f"\nCommit {state}")
    for corner in CORNERS:
        _, _, printed = results.gain[corner]
        print(f"gain  {corner} at {OWN_TEMP[corner]} C  {printed['gain_db']:.3f} dB  f_H {printed['fh_khz']:.3f} kHz")
    print(f"noise tt_1v8_27c  {results.noise['vn_uvrms']:.3f} uVrms, 1 Hz to 1 kHz")
    for (corner, temp), values in sorted(results.fh_samples.items()):
        low, mean, high = sigma_band(values)
        print(f"f_H   {corner} {temp:2d} C  nominal {results.fh_nominal[corner, temp]:.3f}  "
              f"mean {mean:.3f}  band {low:.3f} to {high:.3f} kHz")
    for (corner, temp), value in sorted(results.tail_nominal.items()):
        print(f"tail  {corner} {temp:2d} C 1.8 V  {value:.4f} uA")
    low, mean, high = sigma_band(results.tail_samples)
    sigma = sample_statistics(results.tail_samples)[1]
    print(f"tail  tt_1v8_27c 27 C 1.8 V {SAMPLES} samples  mean {mean:.4f}  band {low:.4f} to {high:.4f} uA  "
          f"sigma/mean {sigma / mean * 100:.2f}%")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PlotError, MismatchError, FigureError, MeasureError, RawFileError, OSError) as error:
        sys.exit(f"plots: {error}")
