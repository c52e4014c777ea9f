#!/usr/bin/env python3
# ============================================================================
# gmid.py - gm/ID tables of the 1.8 V devices
# ============================================================================
"""Sweeps gm/ID tables of nfet_01v8, pfet_01v8 and pfet_01v8_lvt in ngspice.

Each process runs in its own folder under build/gmid/ at its corner
temperature. The tables are read back through rubias.raw.read_raw and can be
looked up by gm/ID from size_ota.py.
"""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rubias.ngspice import SimulationError, model_header, run_deck  # noqa: E402
from rubias.raw import RawFileError, read_raw  # noqa: E402

BUILD = ROOT / "build" / "gmid"

# ---------------------------------------------------------------------------
# Sweep plan
# ---------------------------------------------------------------------------
CORNERS = {"tt": 27.0, "ss": 0.0, "ff": 70.0}
DEVICES = ("nfet_01v8", "pfet_01v8", "pfet_01v8_lvt")
LENGTHS = (0.5, 1.0, 2.0, 4.0, 10.0, 20.0)
WIDTH = 10.0
NARROW = ((1.0, 4.0), (40.0, 4.0))
VDS = 0.5
VGS_STEP = 0.005
VGS_MAX = 1.8
PARAMETERS = ("id", "gm", "gds", "vdsat", "cgg")


def geometries():
    return [(WIDTH, length) for length in LENGTHS] + list(NARROW)


def instance_name(device, width, length):
    tag = f"{width:g}x{length:g}".replace(".", "p")
    return f"x{device.split('_')[0]}_{device.split('_')[-1]}_{tag}"


def vector(device, width, length, parameter):
    return f"@m.{instance_name(device, width, length)}.msky130_fd_pr__{device}[{parameter}]"


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def junctions(width):
    return f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def deck(process):
    lines = [f"gm/ID sweep, {process}",
             *model_header(process),
             f".temp {CORNERS[process]:g}",
             "",
             "vgs gn 0 0",
             f"vdn dn 0 {VDS}",
             f"vdp dp 0 {-VDS}",
             "egp gp 0 gn 0 -1",
             ""]
    for device in DEVICES:
        drain, gate = ("dn", "gn") if device.startswith("n") else ("dp", "gp")
        for width, length in geometries():
            lines.append(f"{instance_name(device, width, length)} {drain} {gate} 0 0 sky130_fd_pr__{device} "
                         f"w={width:g} l={length:g} {junctions(width)}")

    saved = [vector(device, width, length, parameter)
             for device in DEVICES for width, length in geometries() for parameter in PARAMETERS]
    lines += ["",
              ".control",
              "set num_threads=1",
              "save " + " ".join(saved),
              f"dc vgs 0 {VGS_MAX} {VGS_STEP}",
              "write gmid.raw",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def simulate(process):
    (BUILD / process / "gmid.raw").unlink(missing_ok=True)
    run_deck(BUILD / process, "gmid", deck(process))
    return process


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------
class Curve:
    """One device geometry at one corner, against VGS (magnitudes for PMOS)."""

    def __init__(self, device, width, length, vgs, data):
        self.device, self.width, self.length = device, width, length
        self.vgs = vgs
        self.id = np.abs(data["id"])
        self.gm = np.abs(data["gm"])
        self.gds = np.abs(data["gds"])
        self.vdsat = np.abs(data["vdsat"])
        self.cgg = np.abs(data["cgg"])
        floor = 1e-15
        self.gm_id = self.gm / np.maximum(self.id, floor)
        self.id_w = self.id / width
        self.gain = self.gm / np.maximum(self.gds, floor)
        self.ft = self.gm / (2 * np.pi * np.maximum(self.cgg, floor))

    def branch(self):
        """Points from the gm/ID peak upward in VGS, where gm/ID falls monotonically."""
        peak = int(np.argmax(np.where(self.id > 1e-12, self.gm_id, 0)))
        return slice(peak, None)

    def at_gm_id(self, target):
        """Interpolated operating point for a gm/ID target (S/A)."""
        part = self.branch()
        gm_id = self.gm_id[part][::-1]
        if not gm_id[0] <= target <= gm_id[-1]:
            raise ValueError(f"{self.device} L={self.length:g}: gm/ID {target:g} outside {gm_id[0]:.1f} to {gm_id[-1]:.1f}")
        point = {}
        for name in ("vgs", "id_w", "gain", "vdsat", "ft", "gm_id"):
            values = getattr(self, name)[part][::-1]
            point[name] = float(np.interp(target, gm_id, values))
        return point

    def at_id_w(self, id_w):
        """Operating point at a current density (A/um), by interpolation in log density."""
        order = np.argsort(self.id_w)
        density = np.log(np.maximum(self.id_w[order], 1e-18))
        if not density[0] <= np.log(id_w) <= density[-1]:
            raise ValueError(f"{self.device} L={self.length:g}: density {id_w:.3g} A/um outside the sweep")
        point = {}
        for name in ("vgs", "gm_id", "gain", "vdsat", "ft"):
            point[name] = float(np.interp(np.log(id_w), density, getattr(self, name)[order]))
        point["id_w"] = id_w
        return point

    def at_vgs(self, vgs):
        point = {}
        for name in ("id_w", "gm_id", "gain", "vdsat", "ft"):
            point[name] = float(np.interp(vgs, self.vgs, getattr(self, name)))
        point["vgs"] = vgs
        return point


def trace(device, width, length, parameter):
    """Name of a saved vector as spicelib lists it (currents and voltages get i() and v())."""
    name = vector(device, width, length, parameter)
    return {"id": f"i({name})", "vdsat": f"v({name})"}.get(parameter, name)


def load(process):
    """{(device, width, length): Curve} for one process, read from its raw file."""
    names = [trace(device, width, length, parameter)
             for device in DEVICES for width, length in geometries() for parameter in PARAMETERS]
    points = int(round(VGS_MAX / VGS_STEP)) + 1
    traces = read_raw(BUILD / process / "gmid.raw", "DC transfer characteristic", ["v(v-sweep)"] + names, points)
    vgs = traces["v(v-sweep)"]
    table = {}
    for device in DEVICES:
        for width, length in geometries():
            data = {parameter: traces[trace(device, width, length, parameter)] for parameter in PARAMETERS}
            table[(device, width, length)] = Curve(device, width, length, vgs, data)
    return table


def load_all():
    return {process: load(process) for process in CORNERS}


# ---------------------------------------------------------------------------
# Summary
# ---------------------------------------------------------------------------
def summary(tables):
    lines = [f"gm/ID tables, |VDS| = {VDS} V, W = {WIDTH:g} um unless noted",
             "",
             f"{'corner':6} {'device':14} {'W':>5} {'L':>5} {'gm/ID max':>9} "
             f"{'ID/W@15':>9} {'VGS@15':>7} {'VDSAT@15':>8} {'gm/gds@15':>9} {'fT@15':>9}",
             f"{'':6} {'':14} {'um':>5} {'um':>5} {'S/A':>9} {'nA/um':>9} {'V':>7} {'V':>8} {'':>9} {'MHz':>9}"]
    for process, table in tables.items():
        for (device, width, length), curve in table.items():
            peak = float(np.max(curve.gm_id[curve.branch()]))
            try:
                point = curve.at_gm_id(15.0)
                columns = (f"{point['id_w'] * 1e9:9.2f} {point['vgs']:7.3f} {point['vdsat']:8.3f} "
                           f"{point['gain']:9.0f} {point['ft'] / 1e6:9.2f}")
            except ValueError:
                columns = f"{'-':>9} {'-':>7} {'-':>8} {'-':>9} {'-':>9}"
            lines.append(f"{process:6} {device:14} {width:5g} {length:5g} {peak:9.1f} {columns}")
        lines.append("")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--no-sim", action="store_true", help="read the raw files of an earlier sweep")
    arguments = parser.parse_args()

    if not arguments.no_sim:
        BUILD.mkdir(parents=True, exist_ok=True)
        # Two runs at once at most, one ngspice thread each.
        with ThreadPoolExecutor(max_workers=2) as pool:
            try:
                list(pool.map(simulate, CORNERS))
            except SimulationError as error:
                print(f"error: {error}", file=sys.stderr)
                return 1

    try:
        tables = load_all()
    except RawFileError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    text = summary(tables)
    (BUILD / "summary.txt").write_text(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
