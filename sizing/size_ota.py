#!/usr/bin/env python3
# ============================================================================
# size_ota.py - OTA and tail-bias sizes from gm/ID tables
# ============================================================================
"""Prints the size of every device of rubias_ota and rubias_tailbias.

Reads the tables that gmid.py swept (run it first). Sizes are set at tt and
the same devices are then looked up at ss and ff. The vbnc diode is the
exception: it is set at ss, where the output swing has the least headroom.
"""
import math
import sys
from fractions import Fraction
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import gmid  # noqa: E402
from rubias.raw import RawFileError  # noqa: E402

# ---------------------------------------------------------------------------
# Currents and targets
# ---------------------------------------------------------------------------
I_P          = 0.2e-6   # A, reference core current in one mirror unit
TAIL         = 10 * I_P
FOLD         = 0.5e-6   # A, each folded branch
SINK         = TAIL / 2 + FOLD
BRANCH       = I_P      # A, each of the three bias branches

AREA_PAIR    = 400.0    # um2, least gate areas for flicker and offset
AREA_SINK    = 1000.0
AREA_LOAD    = 200.0

GM_ID_SINK   = 13.0     # S/A
GM_ID_CASC_N = 21.0     # S/A
GM_ID_CASC_P = 16.0     # S/A
VSD_TAIL     = 0.33     # V, tail source and load mirror, set through vbpc
FOLD_MARGIN  = 0.04     # V, folding nodes above the sinks' VDSAT at ss, set through vbnc
BODY_P       = 0.09     # V, body effect of the PMOS cascodes (well on vdd), from simulation
BODY_N       = 0.04     # V, body effect of the NMOS cascodes at ss, folding nodes near 0.2 V, from simulation
STACK_N      = 0.03     # V, VGS of the vbnc diode stack above its table value at ss, from simulation
DIODE_STACK  = 2

UNIT         = ("pfet_01v8_lvt", 8.0, 20.0)  # reference mirror unit: type, W, L (make mismatch-budget)
MIN_WIDTH    = 0.42     # um
GRID         = 0.01     # um

CORNERS      = ("tt", "ss", "ff")


# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
class Device:
    """Equal instances in parallel (copies), each of equal fingers, or a series stack of them.

    A stack acts as one device of stack times the length. current is the total.
    """

    def __init__(self, name, device, current, width, length, reason, fingers=1, stack=1, copies=1,
                 table_width=gmid.WIDTH):
        self.name, self.device, self.current = name, device, current
        self.width, self.length, self.reason = width, length, reason
        self.fingers, self.stack, self.copies, self.table_width = fingers, stack, copies, table_width

    @property
    def area(self):
        return self.width * self.length * self.stack * self.copies

    def point(self, tables, process):
        curve = curve_for(tables[process], self.device, self.length, self.table_width)
        return curve.at_id_w(self.current * self.stack / (self.width * self.copies))

    def geometry(self):
        """Instance parameters with junctions for alternating source and drain strips 0.29 um long."""
        finger = self.width / self.fingers
        drains = (self.fingers + 1) // 2
        sources = self.fingers // 2 + 1
        text = f"w={self.width:g} l={self.length:g}"
        if self.fingers > 1:
            text += f" nf={self.fingers}"
        return (text + f" ad={drains * finger * 0.29:.4g} as={sources * finger * 0.29:.4g}"
                f" pd={drains * 2 * (finger + 0.29):.4g} ps={sources * 2 * (finger + 0.29):.4g}")


# ---------------------------------------------------------------------------
# Table access
# ---------------------------------------------------------------------------
def curve_for(table, device, length, width=gmid.WIDTH):
    """Curve at this length, blended between the two swept lengths around it."""
    if (device, width, length) in table:
        return table[(device, width, length)]
    swept = sorted(key[2] for key in table if key[0] == device and key[1] == width)
    lower = max(value for value in swept if value <= length)
    upper = min(value for value in swept if value >= length)
    first, second = table[(device, width, lower)], table[(device, width, upper)]
    share = math.log(length / lower) / math.log(upper / lower)

    # Currents scale as 1/L and capacitance as L before the log blend.
    def blend(name, power):
        low = getattr(first, name) * (lower / length) ** power
        high = getattr(second, name) * (upper / length) ** power
        return np.exp((1 - share) * np.log(np.maximum(low, 1e-30)) + share * np.log(np.maximum(high, 1e-30)))

    data = {"id": blend("id", 1), "gm": blend("gm", 1), "gds": blend("gds", 1), "cgg": blend("cgg", -1),
            "vdsat": (1 - share) * first.vdsat + share * second.vdsat}
    return gmid.Curve(device, width, length, first.vgs, data)


def width_for_gm_id(table, device, length, current, gm_id):
    return current / curve_for(table, device, length).at_gm_id(gm_id)["id_w"]


def width_for_vgs(table, device, length, current, vgs):
    return current / curve_for(table, device, length).at_vgs(vgs)["id_w"]


def length_for_vgs(table, device, width, current, vgs):
    """Length, on a 0.5 um grid up to 20 um, that gives vgs at this current."""
    lengths = [step / 2 for step in range(2, 41)]
    values = [curve_for(table, device, length).at_id_w(current / width)["vgs"] for length in lengths]
    return lengths[int(np.argmin(np.abs(np.array(values) - vgs)))]


def snap(value, grid=GRID):
    return round(round(value / grid) * grid, 3)


# ---------------------------------------------------------------------------
# Sizing
# ---------------------------------------------------------------------------
def size(tables):
    tt = tables["tt"]

    # L = 3 gives up a little gm1 for the output resistance that 80 dB needs.
    pair_length = 3.0
    pair = Device("xm1 xm2", "pfet_01v8_lvt", TAIL / 2, math.ceil(AREA_PAIR / pair_length), pair_length,
                  "input pair, weak inversion at least area")

    # The sinks set the low end of the output swing through their VDSAT, and
    # their flicker noise through their area. Longest-bin devices in series
    # give gm/ID 13 at the least area, so the stack count is the one nearest
    # that. The finger width is rounded up to meet the area, which leaves
    # gm/ID slightly above 13. The replicas use the sinks' finger width, so
    # that the narrow-width shift of the threshold does not skew the 7.5:1 ratio.
    ratio = Fraction(SINK / BRANCH).limit_denominator(4)
    sink_length = 20.0
    density = curve_for(tt, "nfet_01v8", sink_length).at_gm_id(GM_ID_SINK)["id_w"]
    sink_stack = max(1, round(math.sqrt(AREA_SINK * density / (SINK * sink_length))))
    finger = snap(math.ceil(AREA_SINK / (sink_length * sink_stack * ratio.numerator) / GRID - 1e-6) * GRID)
    sink = Device("xm3 xm4", "nfet_01v8", SINK, snap(finger * ratio.numerator), sink_length,
                  f"sinks, gm/ID {GM_ID_SINK:g} at {AREA_SINK:g} um2, {sink_stack} in series, "
                  f"{ratio.numerator} fingers of {finger:g} um", fingers=ratio.numerator, stack=sink_stack)
    replica_width = snap(finger * ratio.denominator)

    casc_n_length = 10.0
    casc_n = Device("xm5 xm6", "nfet_01v8", FOLD,
                    snap(width_for_gm_id(tt, "nfet_01v8", casc_n_length, FOLD, GM_ID_CASC_N), 1.0),
                    casc_n_length, f"cascodes, gm/ID {GM_ID_CASC_N:g}")

    load_length = 20.0
    load = Device("xm7 xm8", "pfet_01v8_lvt", FOLD, snap(AREA_LOAD / load_length), load_length,
                  "load mirror, least area, low gm")

    casc_p_length = 4.0
    casc_p = Device("xm9 xm10", "pfet_01v8_lvt", FOLD,
                    snap(width_for_gm_id(tt, "pfet_01v8_lvt", casc_p_length, FOLD, GM_ID_CASC_P), 1.0),
                    casc_p_length, f"cascodes, gm/ID {GM_ID_CASC_P:g}")

    # tail
    tail = Device("xmt1..xmt10", UNIT[0], TAIL, UNIT[1], UNIT[2], "tail source, ten reference units",
                  copies=round(TAIL / I_P))
    # Same density per square as the load cascodes, so one vbpc serves both.
    tail_casc_length = 2.0
    tail_casc = Device("xmtc", "pfet_01v8_lvt", TAIL,
                       snap(casc_p.width * TAIL / FOLD * tail_casc_length / casc_p_length, 1.0),
                       tail_casc_length, "tail cascode, density of the load cascodes")

    # bias branches
    target_vbpc = tail_casc.point(tables, "tt")["vgs"] + BODY_P + VSD_TAIL
    vbpc_diode = Device("xmdp", "pfet_01v8_lvt", BRANCH, 1.0,
                        length_for_vgs(tt, "pfet_01v8_lvt", 1.0, BRANCH, target_vbpc),
                        f"vbpc diode, VSG {target_vbpc:.3f} V")

    # The folding nodes sit at the sinks' VDSAT, taken as 2/(gm/ID), plus a
    # margin, so that out can fall to 0.35 V with both the sinks and the
    # cascodes saturated at ss_1v6_0c.
    fold = 2 / GM_ID_SINK + FOLD_MARGIN
    target_vbnc = casc_n.point(tables, "ss")["vgs"] + BODY_N + fold
    diode_length = 20.0
    diode_width = width_for_vgs(tables["ss"], "nfet_01v8", diode_length, BRANCH, target_vbnc - STACK_N)
    # A stack of wider devices tracks the cascodes over the corners better
    # than one narrow device, whose threshold carries the narrow-width shift.
    stack = max(DIODE_STACK, math.ceil(MIN_WIDTH / diode_width))
    vbnc_diode = Device(f"xmdnc1..{stack}", "nfet_01v8", BRANCH, snap(diode_width * stack, 0.05), diode_length,
                        f"vbnc diode, VGS {target_vbnc:.3f} V at ss, folding nodes at {fold:.3f} V"
                        + (f", {stack} in series" if stack > 1 else ""), stack=stack)

    vbn_diode = Device("xmdn1..2", "nfet_01v8", BRANCH, replica_width, sink.length,
                       f"vbn diode, sink replica, {ratio.denominator} fingers", fingers=ratio.denominator,
                       stack=sink.stack)
    vbpc_sink = Device("xmsp1..2", "nfet_01v8", BRANCH, replica_width, sink.length,
                       f"vbpc branch sink, sink replica, {ratio.denominator} fingers", fingers=ratio.denominator,
                       stack=sink.stack)

    return [pair, sink, casc_n, load, casc_p, tail, tail_casc, vbpc_diode, vbnc_diode, vbn_diode, vbpc_sink]


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
def estimate(tables, devices, process):
    """gm1, output resistance and DC gain from table values at the sweep's |VDS|."""
    pair, sink, casc_n, load, casc_p = devices[:5]
    points = [device.point(tables, process) for device in (pair, sink, casc_n, load, casc_p)]
    gm1 = points[0]["gm_id"] * pair.current
    conductance = [point["gm_id"] * device.current / point["gain"]
                   for point, device in zip(points, (pair, sink, casc_n, load, casc_p))]
    down = points[2]["gain"] / (conductance[0] + conductance[1])
    up = points[4]["gain"] / conductance[3]
    rout = down * up / (down + up)
    return gm1, points[0]["vgs"], rout, 20 * math.log10(gm1 * rout)


def report(tables, devices):
    lines = ["Device sizes (tt), with gm/ID and VGS of the same device at each corner",
             "",
             f"{'device':12} {'type':14} {'I':>5} {'W':>7} {'L':>5} {'nf':>3} {'ser':>3} {'par':>3} {'area':>7}  "
             f"{'gm/ID':>16}  {'|VGS|':>16}  {'VDSAT':>5} {'gm/gds':>6}  reason",
             f"{'':12} {'':14} {'uA':>5} {'um':>7} {'um':>5} {'':>3} {'':>3} {'':>3} {'um2':>7}  "
             f"{'tt / ss / ff':>16}  {'tt / ss / ff':>16}  {'V':>5} {'':>6}"]
    for device in devices:
        points = {process: device.point(tables, process) for process in CORNERS}
        gm_id = " / ".join(f"{points[process]['gm_id']:4.1f}" for process in CORNERS)
        vgs = " / ".join(f"{points[process]['vgs']:4.2f}" for process in CORNERS)
        lines.append(f"{device.name:12} {device.device:14} {device.current * 1e6:5.2f} {device.width:7.4g} "
                     f"{device.length:5.1f} {device.fingers:3d} {device.stack:3d} {device.copies:3d} {device.area:7.1f}  "
                     f"{gm_id:>16}  {vgs:>16}  {points['tt']['vdsat']:5.3f} {points['tt']['gain']:6.0f}  "
                     f"{device.reason}")

    lines += ["", "Instance geometry (one instance of a stack or of parallel copies)"]
    lines += [f"  {device.name:12} {device.geometry()}" for device in devices]

    lines += ["", "Estimates from the tables (no body effect)"]
    for process in CORNERS:
        gm1, vsg1, rout, gain_db = estimate(tables, devices, process)
        lines.append(f"  {process}: gm1 {gm1 * 1e6:5.1f} uS, |VGS1| {vsg1:.3f} V, "
                     f"Rout {rout / 1e6:5.0f} MOhm, A0 {gain_db:5.1f} dB")
    return "\n".join(lines)


def main():
    try:
        tables = gmid.load_all()
    except RawFileError as error:
        print(f"error: {error} (run sizing/gmid.py first)", file=sys.stderr)
        return 1
    print(report(tables, size(tables)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
