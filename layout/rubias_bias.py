#!/usr/bin/env python3
# ============================================================================
# rubias_bias.py - gdstk layout of the bias core
# ============================================================================
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

# ---------------------------------------------------------------- layers
NWELL      = (64, 20)
DIFF       = (65, 20)
TAP        = (65, 44)
POLY       = (66, 20)
LICON      = (66, 44)
LI         = (67, 20)
MCON       = (67, 44)
MET1       = (68, 20)
MET1_LABEL = (68, 5)
VIA        = (68, 44)
MET2       = (69, 20)
MET2_LABEL = (69, 5)
NSDM       = (93, 44)
PSDM       = (94, 20)
NPC        = (95, 20)
LVTN       = (125, 44)

# ---------------------------------------------------------------- rules (um)
GRID          = 0.005
CUT           = 0.17    # licon and mcon
CUT_SPACE     = 0.17
CUT_PITCH     = 0.34
CUT_INSET     = 0.06    # diffusion enclosure of licon
SD            = 0.29    # contacted source or drain
POLY_END      = 0.13
LI_END        = 0.08
GATE_PAD      = 0.25    # li over a gate contact
NPC_EDGE      = 0.1
VIA_SIZE      = 0.15
IMPLANT       = 0.125
MIN_L         = 0.5     # a gate pad fits between the contact columns
MAX_L         = 20.0    # longest gate with a model; longer devices are split in series

# ---------------------------------------------------------------- floorplan (um)
WIRE          = 0.32    # met1 tracks and met2 spines
TRACK_PITCH   = 0.62
SPINE_PITCH   = 0.62
TRACK_START   = 0.5     # diffusion top to the first track
TAP_GAP       = 0.8     # diffusion bottom to the tap strip
TAP_HEIGHT    = 0.41
TAP_END       = 0.235   # strip end to the first cut's centre
TAP_CUT_PITCH = 0.5
TAP_VIA_PITCH = 1.0
DUMMY_CONTACT = 0.4     # diffusion bottom to a dummy's gate contact
DEVICE_GAP    = 0.4
ROW_GAP       = 0.6     # last track to the next row's tap strip
WELL_GAP      = 1.0
WELL_EDGE     = 0.4

PORTS = ["vdd", "vss", "en", "vref", "tail", "vbpc", "vbn", "vbnc"]
BODY = {"n": "vss", "p": "vdd", "s": "vdd"}


@dataclass
class Device:
    name: str
    kind: str       # "n" nfet_01v8, "p" pfet_01v8_lvt, "s" pfet_01v8
    w: float        # finger width
    l: float
    nf: int
    drain: str
    gate: str
    source: str
    dummy: bool = False

    @property
    def width(self):
        return self.nf * (SD + self.l) + SD


@dataclass
class Group:
    kind: str
    w: float
    l: float
    rows: int
    units: list     # (device, units, drain, gate, source)


# ============================================================================
# Sizes and connectivity
# ============================================================================

# ---------------------------------------------------------------- matched groups
# MS mirrors M1 from the same gate, so it shares M1's row.
BETA = Group("n", w=16.0, l=2.0, rows=1, units=[
    # device  units  drain   gate   source
    ("m1",    1,     "n1",   "n1",  "vss"),
    ("m2",    8,     "vbp",  "n1",  "nr"),
    ("ms",    2,     "nb",   "n1",  "vss"),
])

STACK = Group("n", w=16.0, l=2.0, rows=1, units=[
    ("ma",    1,     "na",   "na",  "vss"),
    ("mb",    20,    "vdd",  "na",  "nb"),
])

MIRROR = Group("p", w=8.0, l=20.0, rows=4, units=[
    ("p1",    1,     "n1",   "vbp", "vdd"),
    ("p2",    1,     "vbp",  "vbp", "vdd"),
    ("p3",    1,     "na",   "vbp", "vdd"),
    ("p4",    1,     "vref", "vbp", "vdd"),
    ("mt",    10,    "ts",   "vbp", "vdd"),
    ("mbn",   1,     "vbn",  "vbp", "vdd"),
    ("mbc",   1,     "vbnc", "vbp", "vdd"),
])

# ---------------------------------------------------------------- other devices
# Total width, split into nf fingers that share diffusion. Finger widths
# snap to the 5 nm grid.
OTHERS = [
    # device   kind  w      l     nf  drain   gate    source
    ("mr1",    "n",  3.0,   19.0, 1,  "nr",   "vref", "nr1"),
    ("mr1b",   "n",  3.0,   19.0, 1,  "nr1",  "vref", "nr2"),
    ("mr1c",   "n",  3.0,   19.0, 1,  "nr2",  "vref", "vss"),
    ("mc",     "n",  3.0,   10.0, 1,  "vref", "vref", "mc1"),
    ("mcb",    "n",  3.0,   10.0, 1,  "mc1",  "vref", "mc2"),
    ("mcc",    "n",  3.0,   10.0, 1,  "mc2",  "vref", "nb"),
    ("sen",    "n",  2.0,   1.0,  1,  "ns",   "vref", "vss"),
    ("kik",    "n",  1.0,   1.0,  1,  "vbp",  "ns",   "nk"),
    ("kon",    "n",  1.0,   1.0,  1,  "nk",   "pdb",  "vss"),
    ("mdn1",   "n",  3.34,  20.0, 2,  "vbn",  "vbn",  "nn1"),
    ("mdn2",   "n",  3.34,  20.0, 2,  "nn1",  "vbn",  "vss"),
    ("msp1",   "n",  3.34,  20.0, 2,  "vbpc", "vbn",  "ns1"),
    ("msp2",   "n",  3.34,  20.0, 2,  "ns1",  "vbn",  "vss"),
    ("mdnc1",  "n",  1.15,  20.0, 1,  "vbnc", "vbnc", "nc1"),
    ("mdnc2",  "n",  1.15,  20.0, 1,  "nc1",  "vbnc", "vss"),
    ("d1",     "p",  1.0,   8.0,  1,  "nd1",  "nd1",  "vdd"),
    ("d2",     "p",  1.0,   8.0,  1,  "nd2",  "nd2",  "nd1"),
    ("d3",     "p",  1.0,   8.0,  1,  "nd3",  "nd3",  "nd2"),
    ("d4",     "p",  1.0,   8.0,  1,  "nd4",  "nd4",  "nd3"),
    ("d5",     "p",  1.0,   8.0,  1,  "ns",   "ns",   "nd4"),
    ("mdp",    "p",  1.0,   20.0, 1,  "vbpc", "vbpc", "vdd"),
    ("mtc",    "p",  42.0,  2.0,  6,  "tail", "vbpc", "ts"),

    # power-down clamps and the en buffer, after every other device
    ("cr",     "n",  0.42,  2.0,  1,  "vref", "pd",   "vss"),
    ("cn",     "n",  0.42,  2.0,  1,  "n1",   "pd",   "vss"),
    ("ca",     "n",  0.42,  2.0,  1,  "na",   "pd",   "vss"),
    ("cbn",    "n",  0.42,  2.0,  1,  "vbn",  "pd",   "vss"),
    ("cbc",    "n",  0.42,  2.0,  1,  "vbnc", "pd",   "vss"),
    ("i1n",    "n",  0.42,  1.0,  1,  "pd",   "en",   "vss"),
    ("i2n",    "n",  0.42,  1.0,  1,  "pdb",  "pd",   "vss"),
    ("i1p",    "s",  0.42,  1.0,  1,  "pd",   "en",   "vdd"),
    ("i2p",    "s",  0.42,  1.0,  1,  "pdb",  "pd",   "vdd"),
    ("cp",     "s",  1.0,   1.0,  1,  "vbp",  "pdb",  "vdd"),
    ("cs",     "s",  0.42,  1.0,  1,  "ns",   "pdb",  "vdd"),
    ("cpc",    "s",  0.42,  1.0,  1,  "vbpc", "pdb",  "vdd"),
]


# ============================================================================
# Placement
# ============================================================================

def snap(value):
    return round(value / GRID) * GRID


def centroid(group):
    """Unit names on a rows x columns grid, mirrored about its centre."""
    counts = {name: count for name, count, *_ in group.units}
    total = sum(counts.values())
    columns = math.ceil(total / group.rows)
    grid = [[None] * columns for _ in range(group.rows)]
    centre = ((group.rows - 1) / 2, (columns - 1) / 2)

    def distance(slot):
        return (abs(slot[0] - centre[0]), abs(slot[1] - centre[1]))

    slots = sorted(((r, c) for r in range(group.rows) for c in range(columns)), key=distance)
    pairs, seen = [], set()
    for r, c in slots:
        mirror = (group.rows - 1 - r, columns - 1 - c)
        if (r, c) not in seen:
            seen |= {(r, c), mirror}
            pairs.append(((r, c), mirror))

    # odd units first, nearest the centre
    remaining = dict(counts)
    odd = sorted((name for name in counts if counts[name] % 2), key=lambda name: counts[name])
    if pairs[0][0] == pairs[0][1]:
        (r, c), _ = pairs.pop(0)
        if odd:
            name = odd.pop(0)
            grid[r][c] = name
            remaining[name] -= 1
    while odd:
        slot_a, slot_b = pairs.pop(0)
        for slot in (slot_a, slot_b):
            if odd:
                name = odd.pop(0)
                grid[slot[0]][slot[1]] = name
                remaining[name] -= 1

    # even counts interleaved outwards
    for slot_a, slot_b in pairs:
        waiting = [name for name in counts if remaining[name] >= 2]
        if not waiting:
            break
        name = max(waiting, key=lambda name: (remaining[name] / counts[name], -counts[name]))
        for slot in (slot_a, slot_b):
            grid[slot[0]][slot[1]] = name
        remaining[name] -= 2
    assert not any(remaining.values()), f"units left over: {remaining}"
    return grid


def dummy(kind, w, l):
    body = BODY[kind]
    return Device("dummy", kind, w, l, 1, body, body, body, dummy=True)


def group_rows(group, grid):
    nets = {name: (drain, gate, source) for name, _, drain, gate, source in group.units}
    rows = []
    for line in grid:
        devices = [dummy(group.kind, group.w, group.l)]
        for name in line:
            if name is None:
                devices.append(dummy(group.kind, group.w, group.l))
            else:
                drain, gate, source = nets[name]
                devices.append(Device(name, group.kind, group.w, group.l, 1, drain, gate, source))
        devices.append(dummy(group.kind, group.w, group.l))
        rows.append((group.kind, devices))
    return rows


def other_devices(kind):
    devices = []
    for name, device_kind, w, l, nf, drain, gate, source in OTHERS:
        if device_kind != kind:
            continue
        segments = math.ceil(l / MAX_L - 1e-9)
        nets = [drain] + [f"{name}_{k}" for k in range(1, segments)] + [source]
        for k in range(segments):
            devices.append(Device(name, kind, snap(w / nf), snap(l / segments), nf,
                                  nets[k], gate, nets[k + 1]))
    return devices


def pack(kind, devices, row_width):
    rows, line, width = [], [], 0.0
    for device in devices:
        if line and width + device.width > row_width:
            rows.append((kind, line))
            line, width = [], 0.0
        line.append(device)
        width += device.width + DEVICE_GAP
    if line:
        rows.append((kind, line))
    return rows


def row_width(devices):
    return sum(device.width for device in devices) + DEVICE_GAP * (len(devices) - 1)


def column_nets(device):
    return [device.source if i % 2 == 0 else device.drain for i in range(device.nf + 1)]


def row_tracks(kind, devices):
    tracks = []
    for device in devices:
        if device.dummy:
            continue
        for net in column_nets(device) + [device.gate]:
            if (net != BODY[kind] or net == device.gate) and net not in tracks:
                tracks.append(net)
    return tracks


# ============================================================================
# Drawing
# ============================================================================

class Layout:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))

    # ------------------------------------------------------------ one device
    def device(self, device, x, y, track_y, body_top, ends):
        """Draws a device with its diffusion's lower left corner at (x, y)."""
        assert device.l >= MIN_L, f"{device.name}: no room for a gate contact"
        self.rect(DIFF, x, y, x + device.width, y + device.w)
        cuts = max(1, int((device.w - 2 * CUT_INSET + CUT_SPACE) / CUT_PITCH + 1e-6))
        first = y + snap((device.w - cuts * CUT - (cuts - 1) * CUT_SPACE) / 2)
        last = first + (cuts - 1) * CUT_PITCH + CUT
        pitch = SD + device.l

        for i, net in enumerate(column_nets(device)):
            cx = x + i * pitch + SD / 2
            for k in range(cuts):
                self.square(LICON, cx, first + k * CUT_PITCH + CUT / 2, CUT)
            if device.dummy or net == BODY[device.kind]:
                self.rect(LI, cx - CUT / 2, body_top, cx + CUT / 2, last + LI_END)
            else:
                top = track_y[net]
                self.rect(LI, cx - CUT / 2, first - LI_END, cx + CUT / 2, top + CUT / 2)
                self.square(MCON, cx, top, CUT)
                ends.setdefault(net, []).append(cx)

        for j in range(device.nf):
            gx = x + j * pitch + SD + device.l / 2
            if device.dummy:
                cy = y - DUMMY_CONTACT
                self.rect(POLY, gx - device.l / 2, cy - CUT / 2 - LI_END, gx + device.l / 2, y + device.w + POLY_END)
                self.square(LICON, gx, cy, CUT)
                self.square(NPC, gx, cy, CUT + 2 * NPC_EDGE)
            else:
                cy = track_y[device.gate]
                self.rect(POLY, gx - device.l / 2, y - POLY_END, gx + device.l / 2, cy + CUT / 2 + LI_END)
                self.square(LICON, gx, cy, CUT)
                self.rect(LI, gx - GATE_PAD / 2, cy - CUT / 2 - LI_END, gx + GATE_PAD / 2, cy + CUT / 2 + LI_END)
                self.square(MCON, gx, cy, CUT)
                ends.setdefault(device.gate, []).append(gx)

        if device.dummy:
            self.rect(LI, x + SD / 2 - CUT / 2, body_top, x + device.width - SD / 2 + CUT / 2,
                      y - DUMMY_CONTACT + CUT / 2 + LI_END)

    # ------------------------------------------------------------ one row
    def row(self, kind, devices, x0, y, spines):
        """Draws a row whose diffusion starts at height y. Returns the lowest
        height left free for the next row, and the row's box."""
        tracks = row_tracks(kind, devices)
        height = max(device.w for device in devices)
        track_y = {net: y + height + TRACK_START + k * TRACK_PITCH for k, net in enumerate(tracks)}
        tap_top = y - TAP_GAP
        tap_bottom = tap_top - TAP_HEIGHT
        ends = {}

        x = x0
        for device in devices:
            self.device(device, x, y, track_y, tap_top, ends)
            x += device.width + DEVICE_GAP
        x1 = x - DEVICE_GAP

        # implants and tap strip
        device_implant, tap_implant = (NSDM, PSDM) if kind == "n" else (PSDM, NSDM)
        self.rect(device_implant, x0 - IMPLANT, y - IMPLANT, x1 + IMPLANT, y + height + IMPLANT)
        self.rect(TAP, x0, tap_bottom, x1, tap_top)
        self.rect(tap_implant, x0 - IMPLANT, tap_bottom - IMPLANT, x1 + IMPLANT, tap_top + IMPLANT)
        self.rect(LI, x0, tap_bottom, x1, tap_top)
        tap_y = (tap_top + tap_bottom) / 2
        inner = x1 - x0 - 2 * TAP_END
        for k in range(int(inner / TAP_CUT_PITCH) + 1):
            self.square(LICON, x0 + TAP_END + k * TAP_CUT_PITCH, tap_y, CUT)
        for k in range(int(inner / TAP_VIA_PITCH) + 1):
            self.square(MCON, x0 + TAP_END + k * TAP_VIA_PITCH, tap_y, CUT)
        body = BODY[kind]
        self.rect(MET1, spines[body] - WIRE / 2, tap_bottom, x1, tap_top)
        self.square(VIA, spines[body], tap_y, VIA_SIZE)
        spines.reach(body, tap_y)

        # gate contact cut and tracks
        gates = [track_y[device.gate] for device in devices if not device.dummy]
        if gates:
            self.rect(NPC, x0, min(gates) - CUT / 2 - NPC_EDGE, x1, max(gates) + CUT / 2 + NPC_EDGE)
        for net, ty in track_y.items():
            if net in spines:
                start = spines[net] - WIRE / 2
                self.square(VIA, spines[net], ty, VIA_SIZE)
                spines.reach(net, ty)
            else:
                start = min(ends[net]) - WIRE / 2
                self.label(MET1_LABEL, net, start + WIRE / 2, ty)
            self.rect(MET1, start, ty - WIRE / 2, max(ends[net]) + WIRE / 2, ty + WIRE / 2)

        top = max(track_y.values()) if track_y else y + height
        return top + ROW_GAP, (x0, tap_bottom, x1, y + height)


class Spines(dict):
    """Vertical met2 wires, one a net, left of the rows."""

    def __init__(self, nets):
        super().__init__((net, SPINE_PITCH * k + WIRE / 2) for k, net in enumerate(nets))
        self.span = {}

    def reach(self, net, y):
        low, high = self.span.get(net, (y, y))
        self.span[net] = (min(low, y), max(high, y))

    def draw(self, layout):
        for net, x in self.items():
            low, high = self.span[net]
            layout.rect(MET2, x - WIRE / 2, low - WIRE / 2, x + WIRE / 2, high + WIRE / 2)
            layout.label(MET2_LABEL, net, x, (low + high) / 2)


def outline(boxes):
    return (min(box[0] for box in boxes) - WELL_EDGE, min(box[1] for box in boxes) - WELL_EDGE,
            max(box[2] for box in boxes) + WELL_EDGE, max(box[3] for box in boxes) + WELL_EDGE)


def build():
    beta, stack, mirror = centroid(BETA), centroid(STACK), centroid(MIRROR)
    matched = group_rows(BETA, beta) + group_rows(STACK, stack) + group_rows(MIRROR, mirror)
    width = max(row_width(devices) for _, devices in matched)
    nmos = [row for row in matched if row[0] == "n"] + pack("n", other_devices("n"), width)
    pmos = [row for row in matched if row[0] == "p"] + pack("p", other_devices("p"), width)
    plain = pack("s", other_devices("s"), width)

    # nets that leave their row or the core get a spine
    rows_of = {}
    for index, (kind, devices) in enumerate(nmos + pmos + plain):
        for net in row_tracks(kind, devices) + [BODY[kind]]:
            rows_of.setdefault(net, set()).add(index)
    shared = [net for net in rows_of if len(rows_of[net]) > 1 and net not in PORTS]
    spines = Spines(PORTS + sorted(shared))

    layout = Layout("rubias_bias")
    x0 = SPINE_PITCH * len(spines) + 1.0
    y = TAP_GAP + TAP_HEIGHT
    for kind, devices in nmos:
        top, _ = layout.row(kind, devices, x0, y, spines)
        y = top + TAP_GAP + TAP_HEIGHT

    # one n-well holds every PMOS row, and LVTN only the pfet_01v8_lvt rows
    y += WELL_GAP
    boxes = {"p": [], "s": []}
    for kind, devices in pmos + plain:
        top, box = layout.row(kind, devices, x0, y, spines)
        boxes[kind].append(box)
        y = top + TAP_GAP + TAP_HEIGHT
    layout.rect(NWELL, *outline(boxes["p"] + boxes["s"]))
    layout.rect(LVTN, *outline(boxes["p"]))

    spines.draw(layout)
    return layout.cell


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/rubias_bias.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("rubias_bias")
    library.add(build())
    library.write_gds(target)
