#!/usr/bin/env python3
# ===========================================================================
# threshold_stage.py       Layout of the threshold stage
# ===========================================================================

import math
import os
import sys
from pathlib import Path

import gdstk
import klayout.db as db

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api" / "source" / "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds" / "threshold_stage.gds"

# ---------------------------------------------------------------------------
# Layers, limits and shapes
# ---------------------------------------------------------------------------

LAYERS = {"Activ": 1, "GatPoly": 5, "Cont": 6, "pSD": 14, "NWell": 31, "ThickGateOx": 44,
          "Metal1": 8, "Via1": 19, "Metal2": 10, "Via2": 29, "Metal3": 30, "Via3": 49,
          "Metal4": 50, "Via4": 66, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# DC limits of the SG13G2 process specification, section 2.15 (maximum
# current densities): Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, TopMetal2
# 16 mA/um, 0.4 mA a Via1 to Via4. The kit's technology LEF gives TopMetal1
# 15 mA/um and 1.4 mA a TopVia1. Currents beside the wide wires are the
# fast corner's (-40 C, ff, bcs): core 4.8 mA, a follower 6.3 mA, a far-level
# symbol's load 4.4 mA, a side's DAC 2 I0 6.3 mA, the DAC's sinks 12.5 mA.
# Every ground and vcc wire carries its share with the supply taken at either
# of its texts.

TOP = gdstk.Cell("threshold_stage")
LAYOUT = db.Layout()
LAYOUT.dbu = 0.001
LAYOUT.technology_name = "sg13g2"
DEVICES = {}
PLACED = []


def snap(value):
    return round(value / 0.005) * 0.005


def box(layers, x1, y1, x2, y2):
    """One rectangle on each of the space-separated layers."""
    for layer in layers.split():
        TOP.add(gdstk.rectangle((snap(min(x1, x2)), snap(min(y1, y2))),
                                (snap(max(x1, x2)), snap(max(y1, y2))), layer=LAYERS[layer]))


def label(layer, name, x, y):
    TOP.add(gdstk.Label(name, (snap(x), snap(y)), layer=LAYERS[layer], texttype=25))


def fill(start, stop, size, pitch):
    if stop - start < size - 1e-6:
        return []
    count = int((stop - start - size) / pitch + 1e-6) + 1
    first = start + (stop - start - size - (count - 1) * pitch) / 2
    return [snap(first + i * pitch) for i in range(count)]


def vias(level, x1, y1, x2, y2):
    """Via<level> array inside a box that both metals enclose by 0.05."""
    xs, ys = fill(x1 + 0.05, x2 - 0.05, 0.19, 0.48), fill(y1 + 0.05, y2 - 0.05, 0.19, 0.48)
    if not xs or not ys:
        raise ValueError(f"no room for Via{level} at {x1:.2f} {y1:.2f}")
    for vx in xs:
        for vy in ys:
            box(f"Via{level}", vx, vy, vx + 0.19, vy + 0.19)


def via(level, x, y):
    box(f"Via{level}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def tap(x1, y1, x2, y2, well=False):
    """Substrate tie, or with well set a tie inside an NWell drawn apart."""
    box("Activ", x1, y1, x2, y2)
    if well:
        box("Metal1", x1 + 0.02, y1 + 0.02, x2 - 0.02, y2 - 0.02)
    else:
        box("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
        box("Metal1", x1, y1, x2, y2)
    for cx in fill(x1 + 0.07, x2 - 0.07, 0.16, 0.36):
        for cy in fill(y1 + 0.07, y2 - 0.07, 0.16, 0.36):
            box("Cont", cx, cy, cx + 0.16, cy + 0.16)


# ---------------------------------------------------------------------------
# Kit devices
# ---------------------------------------------------------------------------

def kit_cell(name, **params):
    key = (name + "".join(f"_{k}{v}" for k, v in sorted(params.items()))).replace(".", "p")
    if key not in DEVICES:
        DEVICES[key] = LAYOUT.create_cell(key)
        DEVICES[key].copy_tree(LAYOUT.create_cell(name, "SG13_dev", params))
    return DEVICES[key]


class Device:
    """A kit PCell placed by reference, its shapes in top-cell um."""

    def __init__(self, name, x, y, turns=0, mirror=False, **params):
        self.cell = kit_cell(name, **params)
        self.trans = db.DTrans(turns, mirror, snap(x), snap(y))
        PLACED.append((self.cell.name, (snap(x), snap(y)), turns, mirror))
        self.strips, self.gates = self.boxes("Metal1"), self.boxes("GatPoly")
        self.active = max(self.boxes("Activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]), default=None)

    def boxes(self, layer):
        found = set()
        for item in self.cell.begin_shapes_rec(LAYOUT.layer(LAYERS[layer], 0)).each():
            if not item.shape().is_text():
                b = item.shape().dbbox().transformed(item.dtrans()).transformed(self.trans)
                found.add((round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3)))
        return sorted(found)


def mos(name, w, l, ng, x, y, turns=0, mirror=False):
    return Device(name, x, y, turns, mirror, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))


def stack(x, y, bottom, top, columns=1, rows=1):
    """The kit's via stack centred on (x, y), with pads for lone vias."""
    lower, upper = METALS.index(bottom), METALS.index(top)
    params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}
    if upper >= 5 > lower:
        params.update(vt1_columns=max(1, columns // 2), vt1_rows=max(1, rows // 2))
    if upper == 6:
        params.update(vt2_columns=max(1, columns // 3), vt2_rows=max(1, rows // 3))
    Device("via_stack", x, y, **params)
    half_x, half_y = max(0.21, columns * 0.205), max(0.21, rows * 0.205)
    box(" ".join(METALS[lower:min(upper, 4) + 1]), x - half_x, y - half_y, x + half_x, y + half_y)


def gate_heads(device, side):
    """Poly heads with contacts beyond one active edge, joined in Metal1."""
    edge, sign = (device.active[1], -1) if side == "bottom" else (device.active[3], 1)
    near, far = sorted((edge + sign * 0.14, edge + sign * 0.41))
    c0, c1 = sorted((edge + sign * 0.18, edge + sign * 0.34))
    for gate in device.gates:
        centre, half = (gate[0] + gate[2]) / 2, max(gate[2] - gate[0], 0.30) / 2
        box("GatPoly", centre - half, near, centre + half, far)
        box("GatPoly", gate[0], min(edge, far), gate[2], max(edge, far))
        box("Cont", centre - 0.08, c0, centre + 0.08, c1)
    bar = ((device.gates[0][0] + device.gates[0][2]) / 2 - 0.13, c0,
           (device.gates[-1][0] + device.gates[-1][2]) / 2 + 0.13, c1)
    box("Metal1", *bar)
    return bar


def gate_via(device, side):
    """Via1 on a widened middle of the gate bar; returns its centre."""
    bar = gate_heads(device, side)
    cx = (bar[0] + bar[2]) / 2
    cy = bar[1] - 0.205 if side == "bottom" else bar[3] + 0.205
    box("Metal1", cx - 0.145, min(cy - 0.145, bar[1]), cx + 0.145, max(cy + 0.145, bar[3]))
    via(1, cx, cy)
    return cx, cy


def strip_metal(device, index, top, width, y1=None, y2=None):
    """Metal2 to Metal<top> over one strip from y1 to y2, vias along the strip."""
    strip = device.strips[index]
    cx = (strip[0] + strip[2]) / 2
    lo, hi = strip[1] if y1 is None else y1, strip[3] if y2 is None else y2
    box("Metal1", cx - max(width, 0.26) / 2, strip[1], cx + max(width, 0.26) / 2, strip[3])
    for level in range(1, top):
        box(f"Metal{level + 1}", cx - width / 2, lo, cx + width / 2, hi)
        vias(level, cx - width / 2, max(lo, strip[1]), cx + width / 2, min(hi, strip[3]))
    return cx


# ---------------------------------------------------------------------------
# Core: followers, output driver, cascode bias
# ---------------------------------------------------------------------------

# The followers and shift resistors are mirrored about the centre line, and
# the pair and cascodes stand side by side on it, so both sides see one
# wiring and one gradient. Tables hold the N side at u = x; the P side is
# drawn at x = -u. Heights are above the DAC's top edge at y = -10.
#    device       u        y      parameters
SIDE_DEVICES = [
    ("npn13G2",   72.075,  86.0,  {"Nx": 2}),                       # follower
    ("rsil",      70.0,    12.0,  {"w": "6u", "l": "67.5u"}),       # shift, F at the bottom
    ("rsil",      70.0,    94.0,  {"w": "6u", "l": "60u"}),         # collector feed
    ("cmim",      56.0,    20.0,  {"w": "44.7u", "l": "44.7u"}),    # shift bypass, bottom plate on E
    ("cmim",      60.0,   100.0,  {"w": "25.8u", "l": "25.8u"}),    # collector bypass
    ("npn13G2",   20.0,    33.0,  {"Nx": 2}),                       # input pair
    ("npn13G2",   20.0,    42.0,  {"Nx": 2}),                       # cascode
    ("rsil",      19.425,  48.0,  {"w": "3u", "l": "56u"}),         # load
]
#    layers                u1       y1       u2       y2
SIDE_SHAPES = [
    ("Metal1",             70.02,   79.57,   75.98,   81.1),     # emitter hub
    ("Metal2",             70.0,    79.57,   76.0,    86.77),
    ("Metal1",             71.1,    84.74,   79.0,    84.98),    # follower base
    ("Metal1",             77.5,    83.7,    79.0,    84.98),
    ("Metal1 Metal2",      70.0,    87.02,   76.0,    93.93),    # collector, Metal1 and Metal2 6 um: 0.52 mA/um
    ("Metal1",             70.02,   10.4,    75.98,   11.93),    # F hub
    ("Metal1",             70.02,  154.07,   75.98,  155.6),     # feed to the rail, TopMetal2 6 um
    ("TopMetal2",          70.0,   153.5,    76.0,   160.0),
    ("Metal5",             70.0,    64.0,    76.0,    81.1),     # E to the shift bypass's bottom plate
    ("TopMetal2",          72.0,    10.2,    74.0,    22.5),     # F to its top plate
    ("Metal5",             70.0,    88.5,    76.0,   101.0),     # collector bypass
    ("TopMetal2",          69.0,   122.5,    76.0,   154.0),
    ("Metal3",             72.0,    10.4,    74.0,    31.5),     # F to the pair base
    ("Metal3",             23.425,  29.5,    74.0,    31.5),
    ("Metal1",             19.025,  31.74,   25.425,  31.98),    # pair base
    ("Metal1",             23.525,  30.6,    25.425,  31.98),
    ("Metal2",             19.075,  34.02,   22.775,  42.77),    # pair collector to cascode emitter
    ("Metal1",             16.525,  40.74,   22.825,  40.98),    # cascode base to ncas
    ("Metal1",             16.525,  39.9,    18.325,  40.98),
    ("Metal3",              0.0,    40.04,   17.925,  40.84),
    ("Metal1 Metal2",      19.075,  43.02,   22.775,  47.93),    # cascode collector, Metal1 and Metal2 3.7 um: 0.6 mA/um
    ("Metal1",             19.445, 104.07,   22.405, 105.4),     # load to the rail
    ("TopMetal2",          18.925, 103.5,    22.925, 160.0),
    ("Metal2",             19.075,  22.9,    22.775,  32.215),   # tail drain to the pair emitter
    ("Metal1",             16.67,   26.02,   20.125,  27.98),    # degeneration head and peaking
    ("Metal1",             12.02,   28.4,    20.125,  29.0),
    ("Metal1",             19.125,  26.02,   20.125,  29.0),
    ("Metal1",             12.02,   28.4,    13.98,   29.87),
]
#    bottom       top           u        y       columns and rows
SIDE_STACKS = [
    ("Metal1",    "Metal5",     73.0,    80.4,   13, 2),   # 6.3 mA, 0.24 mA a via
    ("Metal1",    "Metal2",     73.0,    93.3,   13, 1),
    ("Metal1",    "Metal3",     78.25,   84.3,    2, 2),
    ("Metal1",    "Metal5",     73.0,    89.6,   12, 2),
    ("Metal1",    "Metal3",     73.0,    11.1,   13, 2),
    ("Metal1",    "TopMetal2",  73.0,   154.9,   12, 2),
    ("TopMetal1", "TopMetal2",  73.0,    21.5,    1, 1),
    ("Metal3",    "TopMetal2",  73.0,    11.1,    2, 2),
    ("TopMetal1", "TopMetal2",  72.9,   124.0,    1, 1),
    ("Metal1",    "Metal3",     24.475,  31.25,   2, 2),
    ("Metal1",    "Metal2",     20.925,  34.24,   8, 1),
    ("Metal1",    "Metal3",     17.425,  40.44,   2, 2),
    ("Metal1",    "Metal3",     20.925,  46.2,    6, 2),
    ("Metal1",    "Metal2",     20.925,  43.24,   8, 1),
    ("Metal1",    "Metal2",     20.925,  47.5,    6, 1),
    ("Metal1",    "TopMetal2",  20.925, 104.8,    6, 2),
    ("Metal1",    "Metal2",     20.925,  23.9,    8, 3),
    ("Metal1",    "Metal2",     19.625,  27.0,    1, 4),
]
#    layer       P name   N name    u        y
SIDE_LABELS = [
    ("Metal3",   "inp",   "inn",    78.25,   84.3),
    ("Metal1",   "cfp",   "cfn",    73.0,    87.5),
    ("Metal3",   "outn",  "outp",   20.925,  46.2),
    ("Metal2",   "dp",    "dn",     20.925,  31.0),
]

RAIL_Y      = 160.0          # vcc, TopMetal2 6 um: 19 mA, 3.2 mA/um
HUB         = 73.0           # F hub
PLATE       = 60.0           # E tap on the shift bypass's bottom plate
CORE_VSS    = (5.0, 11.2)    # Metal2 and Metal3 6.2 um under the tails: 8.7 mA a side at most, 0.7 mA/um
VSS_DROP    = 45.0           # Metal4 6 um down to the DAC's tie strap: 8.7 mA at most, 1.45 mA/um


def tail(sign, u, y, w, ng, columns):
    """hv nmos with a gate bar above, drains up over it, sources down to a tie."""
    device = Device("nmosHV", sign * u, y, 0 if sign > 0 else 2, sign < 0, w=f"{w:g}u", l="1u", ng=str(ng))
    xs = sorted(sign * (s[0] + s[2]) / 2 for s in device.strips)
    top, pad = y + w / ng, xs[0] - 0.9
    drain = (xs[1] - 0.08, top + 0.9, xs[-2 if ng % 2 == 0 else -1] + 0.08, top + 2.9)
    source = (xs[0] - 0.08, y - 2.6, xs[-1 if ng % 2 == 0 else -2] + 0.08, y - 0.6)
    shapes = [("GatPoly", pad - 0.25, top + 0.1, xs[-1] - 0.11, top + 0.5),
              ("Cont", pad - 0.08, top + 0.22, pad + 0.08, top + 0.38),
              ("Metal1", pad - 0.15, top + 0.12, pad + 0.15, top + 0.48),
              ("ThickGateOx", pad - 0.6, y - 0.52, xs[-1] + 0.6, top + 0.85),
              ("Metal1", *drain), ("Metal1", *source),
              ("Metal1", source[0], source[1] - 1.8, source[2], source[1])]
    shapes += [("Metal1", x - 0.08, top, x + 0.08, drain[1]) for x in xs[1::2]]
    shapes += [("Metal1", x - 0.08, source[3], x + 0.08, y) for x in xs[::2]]
    for layer, u1, y1, u2, y2 in shapes:
        box(layer, sign * u1, y1, sign * u2, y2)
    tap(min(sign * source[0], sign * source[2]), source[1] - 1.8,
        max(sign * source[0], sign * source[2]), source[1] - 0.6)
    stack(sign * (source[0] + source[2]) / 2, (source[1] + source[3]) / 2, "Metal1", "Metal2", columns, 2)
    stack(sign * pad, top + 0.3, "Metal1", "Metal2")
    return drain, top + 0.3


def core():
    for sign in (-1, 1):
        for name, u, y, params in SIDE_DEVICES:
            Device(name, sign * u, y, 0 if sign > 0 else 2, sign < 0, **params)
        for layers, u1, y1, u2, y2 in SIDE_SHAPES:
            box(layers, sign * u1, y1, sign * u2, y2)
        for bottom, top, u, y, columns, rows in SIDE_STACKS:
            stack(sign * u, y, bottom, top, columns, rows)
        for layer, p_name, n_name, u, y in SIDE_LABELS:
            label(layer, p_name if sign < 0 else n_name, sign * u, y)

        # tail, 30 fingers of 10 um, drain bus Metal1 2 um: 1.6 mA into the tap, 0.8 mA/um
        tail(sign, 8.0, 12.0, 300, 30, 40)
        Device("rppd", sign * 12.0 - (2.0 if sign < 0 else 0.0), 30.0, w="2u", l="1u")
    Device("rsil", 16.6, 26.0, 1, w="2u", l="33.2u")

    # peaking capacitor over the tails, top plate to pkp
    Device("cmim", -9.1, 4.0, w="18.2u", l="18.2u")
    stack(-13.0, 31.28, "Metal1", "TopMetal2", 3, 1)
    box("TopMetal2", -14.0, 16.0, -12.0, 32.28)
    box("TopMetal2", -14.0, 16.0, -4.0, 18.0)
    stack(-5.0, 17.0, "TopMetal1", "TopMetal2")
    stack(13.0, 31.28, "Metal1", "Metal5", 3, 1)
    box("Metal5", 8.1, 18.0, 14.0, 31.78)

    # cascode-bias sink, its drain to ncas up the centre line
    drain, gate_y = tail(1, -3.6, 12.0, 50, 5, 8)
    box("Metal2", -7.6, gate_y - 0.2, 7.6, gate_y + 0.2)
    label("Metal2", "ib", 0.0, gate_y)
    stack((drain[0] + drain[2]) / 2, (drain[1] + drain[3]) / 2, "Metal1", "Metal3", 3, 2)
    box("Metal3", -0.4, (drain[1] + drain[3]) / 2, 0.4, 118.5)

    # cascode base resistor and its capacitor to vcc
    Device("rsil", -0.25, 30.0, w="0.5u", l="129.6u")
    stack(0.0, 29.8, "Metal1", "Metal3")
    stack(0.0, 159.8, "Metal1", "TopMetal2")
    Device("cmim", -12.9, 120.0, w="25.8u", l="25.8u")
    stack(0.0, 118.0, "Metal3", "Metal5", 2, 2)
    box("Metal5", -0.5, 117.5, 0.5, 121.0)
    stack(0.0, 144.0, "TopMetal1", "TopMetal2")
    box("TopMetal2", -1.0, 143.0, 1.0, RAIL_Y)

    # rails: vcc over the top, the ground return under the tails
    box("TopMetal2", -106.0, RAIL_Y, 106.0, RAIL_Y + 6.0)
    label("TopMetal2", "vcc", 0.0, RAIL_Y + 3.0)
    box("Metal2 Metal3", -51.0, CORE_VSS[0], 51.0, CORE_VSS[1])
    for u in (-VSS_DROP, VSS_DROP):
        vias(2, u - 3.0, CORE_VSS[0], u + 3.0, CORE_VSS[1])
        vias(3, u - 3.0, CORE_VSS[0], u + 3.0, CORE_VSS[1])
        box("Metal4", u - 3.0, TIE_STRAP[0], u + 3.0, CORE_VSS[1])
    label("Metal2", "vss", 0.0, 6.0)


# ---------------------------------------------------------------------------
# DAC floor plan
# ---------------------------------------------------------------------------

# From the core down: the tie strap, E and F buses, the switch row with each
# bit's level shifter, the hv sources' row, cascode tracks, the sink array
# with the bias stack on its left, sink tracks, the main vss rail and the
# 1.2 V code logic at the bottom edge, away from the signal path.
X0          = -63.88         # array's left edge, its columns centred on x = 0
KL          = -73.2          # k tracks' top
K_SPAN      = 16 * 0.3 + 2 * (2.0 + 1.0 + 0.8 + 5 * 0.3)
ARRAY_TOP   = KL - K_SPAN - 1.0
Y0          = ARRAY_TOP - 57.36
MAIN_VSS    = (Y0 - 18.4, Y0 - 12.4)     # Metal3 and Metal4 6 um: 17.3 mA from one end, 1.4 mA/um
BASE        = MAIN_VSS[0] - 23.7         # vdd rail of the code logic
VCC_LINE    = (KL + 0.6, KL + 4.6)       # Metal1 4 um: 1.7 mA, 0.43 mA/um
P_TOP       = KL + 17.3                  # hv sources' diffusion tops
RAIL_LEVEL  = P_TOP + 11.7               # hv rails
S_BOTTOM    = P_TOP + 13.1               # switch row's diffusion bottoms
TIE         = (S_BOTTOM + 9.8, S_BOTTOM + 10.1)
TIE_STRAP   = (S_BOTTOM + 26.0, S_BOTTOM + 32.4)  # Metal4 6.4 um: 7 mA a side at most, 1.1 mA/um
LEFT_STRAP  = (-90.0, -82.0)             # Metal4 8 um: 6.3 mA at most, 0.8 mA/um
RIGHT_STRAP = (88.0, 96.0)
BX          = X0 - 18.0                  # bias stack, beside the array's first pair
NBP_X       = BX + 0.55
LOGIC_X     = X0 - 8.0                   # its right end near the side channel
SINK_NETS   = [f"s{g}{side}" for side in "pn" for g in "f6543210"] + ["ncd", "idac"]
K_NETS      = [f"k{g}{side}" for side in "pn" for g in "f6543210"]
K_WIDTH     = {"f": 2.0, "6": 1.0, "5": 0.8}   # Metal3: 3.1 mA on 2 um, 1.6 on 1, 0.8 on 0.8
S_Y         = {net: Y0 - 11.65 + 0.6 * i for i, net in enumerate(SINK_NETS)}
K_Y         = {}
for net in K_NETS:
    K_Y[net] = KL - K_SPAN + sum(K_WIDTH.get(n[1], 0.3) + 0.3 for n in K_NETS[:K_NETS.index(net)]) \
        + K_WIDTH.get(net[1], 0.3) / 2
# E and F of one side side by side, the P pair under the N pair, because
# the sides swing in opposite directions and their coupling counts twice
BUS_Y       = {"ep": S_BOTTOM + 5.4, "fp": S_BOTTOM + 10.9, "fn": S_BOTTOM + 16.4, "en": S_BOTTOM + 21.9}
OUT_Y       = [MAIN_VSS[0] - 0.75 - 0.6 * i for i in range(16)]
NX_Y        = [P_TOP + 1.75 + 0.6 * i for i in range(16)]

# ---------------------------------------------------------------------------
# DAC sink array
# ---------------------------------------------------------------------------

# A unit is the mirror device (3.14u/1u) under its cascode (3.14u/0.5u) on
# one diffusion, turned so that the gates run along the row. Offsets are
# from the unit's diffusion edge on its tie's side.
COLUMNS       = 34
COLUMN_X      = [X0 + 0.6 + index * 3.74 for index in range(COLUMNS + 1)]
GAP_X         = {index: X0 + 0.6 + index * 3.74 + 3.44 for index in range(-1, COLUMNS)}
PAIR_Y        = [Y0 + 2.92 + pair * 6.44 for pair in range(9)]
RIGHT         = COLUMN_X[COLUMNS]
MIRROR_GATE   = (0.34, 1.34)
CASCODE_GATE  = (1.72, 2.22)
IDAC_STRAP    = (0.72, 0.96)
NCD_STRAP     = (1.89, 2.05)
S_PAD         = (1.40, 1.66)
K_PAD         = (2.28, 2.54)
DUMMY         = (0.07, 2.54)
GATE_GAPS     = {8: "idac", 24: "idac", 9: "ncd", 23: "ncd"}

# Left half of the 32 sink columns as (group, side); the right half is its
# mirror with the sides swapped, so every group's P and N units share one
# centroid along the rows (the fixed units within 0.02 of a column, bit 6
# exactly). Bits 5 to 1 sit 0.5 to 1.5 columns off the centre line and bit
# 0 2.5. Column x holds 15 fixed units and bit 0, column y bits 3, 2 and 1.
LEFT_HALF = [("6", "p"), ("f", "n"), ("6", "n"), ("f", "n"), ("f", "p"), ("6", "n"),
             ("f", "p"), ("6", "p"), ("f", "p"), ("5", "p"), ("5", "n"), ("f", "p"),
             ("f", "n"), ("x", "n"), ("4", "p"), ("y", "p")]
MIXED_ROWS = {"x": ["f"] * 7 + ["0"] + ["f"] * 8,
              "y": ["3"] * 4 + ["2"] * 2 + ["1", None, None, "1"] + ["2"] * 2 + ["3"] * 4}


def span(row, offsets):
    centre = PAIR_Y[row // 2]
    if row % 2:
        return centre + 0.36 + offsets[0], centre + 0.36 + offsets[1]
    return centre - 0.36 - offsets[1], centre - 0.36 - offsets[0]


def row_box(layer, row, offsets, x1, x2):
    y1, y2 = span(row, offsets)
    box(layer, x1, y1, x2, y2)


def columns():
    """Each active column's net by row and its strap slots, dummies at both ends."""
    table = [None]
    for group, side in LEFT_HALF + [(g, "n" if s == "p" else "p") for g, s in reversed(LEFT_HALF)]:
        rows = [None if g is None else g + side for g in MIXED_ROWS.get(group, [group] * 16)]
        nets = [n for n in dict.fromkeys(rows) if n is not None]
        slots = {nets[0]: (1, 4)} if len(nets) == 1 else {n: (2 * i, 2 * i + 1) for i, n in enumerate(nets)}
        table.append((rows, slots))
    return table + [None]


def gap_contacts(row, gx):
    for gate in (MIRROR_GATE, CASCODE_GATE):
        y1, y2 = span(row, gate)
        cy = (y1 + y2) / 2
        box("GatPoly", gx - 0.3, y1, gx + 0.3, y2)
        box("Cont", gx - 0.08, cy - 0.08, gx + 0.08, cy + 0.08)
        box("Metal1", gx - 0.13, cy - 0.08, gx + 0.13, cy + 0.08)


def sink_array():
    table, straps = columns(), {}
    box("ThickGateOx", X0 - 0.1, Y0 - 0.27, RIGHT + 0.1, ARRAY_TOP + 0.27)
    for y in PAIR_Y:
        tap(X0 + 0.2, y - 0.15, RIGHT - 0.2, y + 0.15)
        box("Metal1 Metal3", X0, y - 0.59, RIGHT, y + 0.59)

    # rows 0 and 17 and the end columns are dummies with every terminal on vss
    for row in range(18):
        dummy = row in (0, 17)
        for index, column in enumerate(table):
            if column is None or dummy or column[0][row - 1] is not None:
                x, y, sign = COLUMN_X[index] + 3.14, PAIR_Y[row // 2], 1 if row % 2 else -1
                mos("nmosHV", 3.14, 1, 1, x, y + sign * 0.36, 1 if sign > 0 else 3, sign < 0)
                mos("nmosHV", 3.14, 0.5, 1, x, y + sign * 1.74, 1 if sign > 0 else 3, sign < 0)
        if dummy:
            for gate in (MIRROR_GATE, CASCODE_GATE):
                row_box("GatPoly", row, gate, X0 + 0.07, RIGHT - 0.07)
            for gx in GAP_X.values():
                gap_contacts(row, gx)
            row_box("Metal1", row, DUMMY, X0, RIGHT)
            continue

        # gate lines, gate contacts in the gaps, idac and ncd straps
        for layer, offsets in (("GatPoly", MIRROR_GATE), ("GatPoly", CASCODE_GATE),
                               ("Metal1", IDAC_STRAP), ("Metal1", NCD_STRAP)):
            row_box(layer, row, offsets, COLUMN_X[1], COLUMN_X[COLUMNS - 2] + 3.14)
        for index in range(1, COLUMNS - 2):
            gap_contacts(row, GAP_X[index])
        for x, outer in ((COLUMN_X[0], GAP_X[-1]), (COLUMN_X[COLUMNS - 1], GAP_X[COLUMNS - 1])):
            gap_contacts(row, outer)
            for gate in (MIRROR_GATE, CASCODE_GATE):
                row_box("GatPoly", row, gate, min(x, outer), max(x + 3.14, outer))
            row_box("Metal1", row, DUMMY, min(x, outer - 0.2), max(x + 3.14, outer + 0.2))
        for index, (rows, slots) in enumerate(table[1:-1], 1):
            if rows[row - 1] is None:
                continue
            for pad, kind in ((S_PAD, 0), (K_PAD, 1)):
                y1, y2 = span(row, pad)
                slot = COLUMN_X[index] + 0.32 + 0.5 * slots[rows[row - 1]][kind]
                box("Metal1", COLUMN_X[index], y1, COLUMN_X[index] + 3.14, y2)
                via(1, slot, (y1 + y2) / 2)
                straps.setdefault("sk"[kind] + rows[row - 1], set()).add(slot)

    # gap lines: vss to the ties and the main rail, or the idac and ncd gate feeds
    for gap, gx in GAP_X.items():
        net = GATE_GAPS.get(gap, "vss")
        if net == "vss":
            box("Metal2", gx - 0.15, MAIN_VSS[0] + 0.3, gx + 0.15, ARRAY_TOP + 0.3)
            vias(2, gx - 0.15, MAIN_VSS[0] + 0.3, gx + 0.15, MAIN_VSS[1] - 0.3)
            for y in PAIR_Y:
                vias(1, gx - 0.15, y - 0.59, gx + 0.15, y + 0.59)
                vias(2, gx - 0.15, y - 0.59, gx + 0.15, y + 0.59)
            continue
        box("Metal2", gx - 0.15, S_Y[net] - 0.15, gx + 0.15, ARRAY_TOP + 0.3)
        via(2, gx, S_Y[net])
        straps.setdefault(net, set()).add(gx)
        for row in range(1, 17):
            cy = sum(span(row, IDAC_STRAP if net == "idac" else NCD_STRAP)) / 2
            box("Metal1", gx - 0.145, cy - 0.12, gx + 0.145, cy + 0.12)
            via(1, gx, cy)

    # s straps down to their tracks, k straps up to theirs
    for net, xs in straps.items():
        for x in xs if net[0] in "sk" else ():
            low, high = (S_Y[net] - 0.15, ARRAY_TOP) if net[0] == "s" else (Y0, K_Y[net] + 0.15)
            box("Metal2", x - 0.14, low, x + 0.14, high)
            via(2, x, S_Y[net] if net[0] == "s" else K_Y[net])

    # vss mesh: Metal4 over every column, down to the main rail
    for x in COLUMN_X[:COLUMNS]:
        box("Metal4", x + 0.3, MAIN_VSS[0] + 0.3, x + 2.84, ARRAY_TOP)
        vias(3, x + 0.3, MAIN_VSS[0] + 0.3, x + 2.84, MAIN_VSS[1] - 0.3)
        for y in PAIR_Y:
            vias(3, x + 0.3, y - 0.59, x + 2.84, y + 0.59)
    return {net: sorted(xs) for net, xs in straps.items()}


# ---------------------------------------------------------------------------
# DAC bias stack
# ---------------------------------------------------------------------------

def bias_stack(straps):
    tie = PAIR_Y[0]
    ya = tie + 0.6
    mbs = mos("nmosHV", 9.42, 1, 3, BX + 1.2, ya)
    mbd = mos("nmosHV", 9.42, 1, 3, BX + 6.6, ya)
    mbc = mos("nmosHV", 10, 0.5, 1, BX + 12.4, ya)
    tap(BX + 0.6, tie - 0.15, BX + 16.4, tie + 0.15)
    box("Metal1", BX + 0.6, tie - 0.13, X0, tie + 0.13)
    for strip in (mbs.strips[0], mbs.strips[2], mbd.strips[0], mbd.strips[2]):
        box("Metal1", strip[0], tie, strip[2], strip[1])

    # diodes joined in Metal1, drain strips into the gate bar
    for device, drains in ((mbd, (1, 3)), (mbc, (1,))):
        bar = gate_heads(device, "top")
        for strip in (device.strips[index] for index in drains):
            box("Metal1", strip[0], strip[3], strip[2], bar[3])
            box("Metal1", min(bar[0], strip[0]), bar[1], max(bar[2], strip[2]), bar[3])

    # pmos mirror in its own well
    well = ya + 11.2
    yp, top = well + 1.8, well + 12.8
    mbp = mos("pmosHV", 10, 1, 1, BX + 1.2, yp)
    mbq = mos("pmosHV", 10, 1, 1, BX + 6.6, yp)
    box("NWell", BX + 0.2, well, BX + 16.8, top + 1.0)
    box("ThickGateOx", BX + 0.1, tie - 0.5, BX + 17.0, top + 1.1)
    tap(BX + 0.9, top - 0.15, BX + 16.1, top + 0.15, well=True)
    for strip in (mbp.strips[0], mbq.strips[0]):
        box("Metal1", strip[0], strip[3], strip[2], top)
    pbar = gate_heads(mbp, "bottom")
    box("Metal1", mbp.strips[1][0], pbar[1], mbp.strips[1][2], mbp.strips[1][1])
    box("Metal1", BX + 0.3, pbar[1], gate_heads(mbq, "bottom")[2], pbar[3])

    # idac from the reference mirror's gate down to its track
    gx, gy = gate_via(mbs, "top")
    box("Metal2", gx - 0.15, S_Y["idac"] - 0.15, gx + 0.15, gy + 0.145)
    via(2, gx, S_Y["idac"])
    straps["idac"] += [gx, BX + 0.5]

    # nbm: the cascode's source on the diode's gate bar
    cx = strip_metal(mbc, 0, 2, 0.30, ya + 3.0, ya + 10.0)
    bar = gate_heads(mbd, "top")
    hy, bx = bar[3] + 1.0, (bar[0] + bar[2]) / 2
    box("Metal3", bx - 0.3, hy - 0.15, cx + 0.15, hy + 0.15)
    box("Metal2", bx - 0.15, bar[1], bx + 0.15, hy + 0.15)
    box("Metal1", bx - 0.145, bar[1], bx + 0.145, bar[3] + 0.3)
    via(1, bx, bar[3] + 0.15)
    for x in (cx, bx):
        via(2, x, hy)

    # ncd: cascode diode down to its track and up to the pmos drain
    cx = strip_metal(mbc, 1, 2, 0.30)
    nh = yp - 1.3
    box("Metal2", cx - 0.15, S_Y["ncd"] - 0.15, cx + 0.15, nh + 0.15)
    qx = strip_metal(mbq, 1, 2, 0.30, nh - 0.15)
    box("Metal3", qx - 0.15, nh - 0.15, cx + 0.15, nh + 0.15)
    for x, y in ((cx, S_Y["ncd"]), (cx, nh), (qx, nh)):
        via(2, x, y)
    straps["ncd"].append(cx)

    # nbp: reference drains and the pmos gates, up the left edge to the sources
    box("Metal1", BX + 0.3, pbar[1] - 0.4, BX + 0.8, pbar[3])
    via(1, NBP_X, pbar[1] - 0.15)
    ph = ya + 5.6
    for index in (1, 3):
        via(2, strip_metal(mbs, index, 2, 0.30, None, ph + 0.15), ph)
    box("Metal3", NBP_X - 0.15, ph - 0.15, mbs.strips[3][2] + 0.07, ph + 0.15)
    via(2, NBP_X, ph)
    box("Metal2", NBP_X - 0.15, ph - 0.15, NBP_X + 0.15, P_TOP + 0.405)
    label("Metal2", "nbp", NBP_X, ph)
    return top


# ---------------------------------------------------------------------------
# Switches and level shifters
# ---------------------------------------------------------------------------

# Each bit's hv pull-downs and pmos sources sit beside its four switches, so
# every hv rail stays inside its own block, 10 to 40 um. Rail a is drained
# by the pull-down on the first 1.2 V line, rail b by the other; each rail
# drives one switch of each side.
#        group  switch w ng  pull-down w ng  source w ng   units
SIZES = [("f",  21,   6,     72,   8,        96,   8,      127),
         ("6",  10.5, 3,     36,   4,        48,   4,       64),
         ("5",   5,   1,     18,   2,        24,   2,       32),
         ("4",   2.5, 1,     13.5, 2,        18,   2,       16),
         ("3",   1.3, 1,      9.4, 2,        12.4, 2,        8),
         ("2",   1,   1,      7.2, 1,         9.6, 1,        4),
         ("1",   1,   1,      7.2, 1,         9.6, 1,        2),
         ("0",   1,   1,      7.2, 1,         9.6, 1,        1)]
# 1.2 V lines, rails, and (drain, k net) of the switches on rail a, then rail b
WIRING = {"f": (("nl", "nlb"), ("hsb", "hs"), (("fp", "kfp"), ("en", "kfn")), (("ep", "kfp"), ("fn", "kfn")))}
WIRING.update({b: ((f"nx{b}", f"nxb{b}"), (f"hxb{b}", f"hx{b}"), (("ep", f"k{b}p"), ("fn", f"k{b}n")),
                   (("fp", f"k{b}p"), ("en", f"k{b}n"))) for b in "6543210"})
NX_NETS = [WIRING[g][0][0] for g in WIRING] + [WIRING[g][0][1] for g in WIRING]


def switch(size, x, drain, k_net, rail, points):
    """Switch with its gate down to its rail, drains up to a bus, sources down to a k track."""
    group, w, ng = size[:3]
    device = mos("nmosHV", w, 0.45, ng, x, S_BOTTOM)
    gx, gy = gate_via(device, "bottom")
    box("Metal2", gx - 0.15, RAIL_LEVEL - 0.2, gx + 0.15, gy + 0.145)
    points[rail].append(gx)
    bus, half = BUS_Y[drain], K_WIDTH.get(group, 0.3) / 2

    # 0.58 um is the widest strip metal that keeps M2.e at the 0.83 um finger
    # pitch, so a drain of 1 mA or more widens to 1.2 um once clear of its neighbours.
    drains = []
    for index, strip in enumerate(device.strips):
        current = 0.0246 * size[7] * (1 if index in (0, ng) else 2) / ng   # mA at fast
        width = 0.30 if current <= 0.5 else 0.40 if current <= 0.78 else 0.58
        if index % 2:
            cx = strip_metal(device, index, 2, width, None, bus + 1.8)
            vias(2, cx - width / 2, bus + 0.1, cx + width / 2, bus + 1.7)
            if width > 0.5:
                box("Metal2", cx - 0.6, strip[3] + 0.25, cx + 0.6, bus + 1.8)
            drains += [cx - width / 2, cx + width / 2]
        else:
            cx = strip_metal(device, index, 4, width)
            box("Metal4", cx - width / 2, K_Y[k_net] - half, cx + width / 2, strip[3])
            vias(3, cx - width / 2, K_Y[k_net] - half, cx + width / 2, K_Y[k_net] + half)
            points[k_net].append(cx)

    # Metal3 drain pad 1.8 um, 3.1 mA at most, 1.7 mA/um, then a stack up to
    # the bus: 1.4 mA a TopVia1, 0.4 mA a Via3 and Via4
    columns = 2 * math.ceil(0.0246 * size[7] / 1.4)
    x = bus_tap(drain, (drains[0] + drains[-1]) / 2, columns * 0.205)
    box("Metal3", min(drains[0], x - 0.41), bus, max(drains[-1], x + 0.41), bus + 1.8)
    stack(x, bus + 0.9, "Metal3", "TopMetal1", columns, 2)
    points[drain].append(x)


def bus_tap(drain, x, half):
    """Stack position clear of the Metal5 links on or across its bus."""
    blocked = [(u - 2.0, u + 2.0) for net, u, kind in LINKS if BUS_Y[net] <= BUS_Y[drain]]
    for x1, x2 in blocked:
        if x1 - 0.21 - half < x < x2 + 0.21 + half:
            return x1 - 0.21 - half if x - x1 < x2 - x else x2 + 0.21 + half
    return x


def pull_down(size, x, line, rail, outer, points):
    """Pull-down with its gate taken out beyond the outer finger to its 1.2 V line."""
    device = mos("nmosHV", size[3], 0.45, size[4], x, S_BOTTOM)
    bar = gate_heads(device, "bottom")
    strip = device.strips[0 if outer < 0 else -1]
    ox, cy, track = (strip[0] + strip[2]) / 2 + 0.7 * outer, (bar[1] + bar[3]) / 2, NX_Y[NX_NETS.index(line)]
    box("Metal1", min(ox - 0.145, bar[0]), bar[1], max(ox + 0.145, bar[2]), bar[3])
    box("Metal1", ox - 0.145, cy - 0.145, ox + 0.145, cy + 0.145)
    box("Metal2", ox - 0.15, track - 0.15, ox + 0.15, cy + 0.145)
    via(1, ox, cy)
    via(2, ox, track)
    points[line].append(ox)
    for index, strip in enumerate(device.strips):
        if index % 2:
            points[rail].append(strip_metal(device, index, 2, 0.30, RAIL_LEVEL - 0.2))
        else:
            box("Metal1", strip[0], strip[3], strip[2], TIE[0])


def source(size, x, rail, points):
    device = mos("pmosHV", size[5], 1, size[6], x, P_TOP - size[5] / size[6])
    gate_heads(device, "top")
    for index, strip in enumerate(device.strips):
        if index % 2:
            points[rail].append(strip_metal(device, index, 2, 0.30, None, RAIL_LEVEL + 0.2))
        else:
            box("Metal1", strip[0], VCC_LINE[1], strip[2], strip[1])


def switch_row():
    """Blocks of pull-down, two switches | two switches, pull-down, each
    half's source under it; returns the row's ends and the wire points."""
    plan, x = [], 0.0
    for size in SIZES:
        sw, pd, pm = size[2] * 0.83 + 0.3, size[4] * 0.83 + 0.3, size[6] * 1.38 + 0.3
        left = x + 1.0
        middle = max(left + pd + 2 * sw + 2.0, left + pm) + 1.0
        right = max(middle + 2 * sw + 2.0, middle + pm - pd)
        x = max(right + pd, middle + pm) + 1.0
        plan.append((size, left, (left + pd + 1.0, left + pd + sw + 2.0), (middle, middle + sw + 1.0), right, x))
    shift = -x / 2
    points = {net: [] for net in NX_NETS + K_NETS + list(BUS_Y) + [n for g in WIRING for n in WIRING[g][1]]}
    for size, left, a, b, right, gap in plan:
        lines, rails, on_a, on_b = WIRING[size[0]]
        pull_down(size, left + shift, lines[0], rails[0], -1, points)
        pull_down(size, right + shift, lines[1], rails[1], 1, points)
        for positions, switches, rail in ((a, on_a, rails[0]), (b, on_b, rails[1])):
            for position, (drain, k_net) in zip(positions, switches):
                switch(size, position + shift, drain, k_net, rail, points)
        source(size, left + shift, rails[0], points)
        source(size, b[0] + shift, rails[1], points)

        # block gap: tie up to the Metal4 strap
        for level in (1, 2, 3):
            vias(level, gap + shift - 0.5, TIE[0] - 0.1, gap + shift + 0.5, TIE[1] + 0.1)
            box(f"Metal{level + 1}", gap + shift - 0.5, TIE[0] - 0.1, gap + shift + 0.5, TIE[1] + 0.1)
        box("Metal4", gap + shift - 0.5, TIE[0] - 0.1, gap + shift + 0.5, TIE_STRAP[0])

    # hv rails, Metal2 and Metal3 along their taps
    for rail in (n for g in WIRING for n in WIRING[g][1]):
        xs = sorted(points[rail])
        box("Metal2 Metal3", xs[0] - 0.3, RAIL_LEVEL - 0.2, xs[-1] + 0.3, RAIL_LEVEL + 0.2)
        for x in [x for i, x in enumerate(xs) if i == 0 or x - xs[0] > 0.45 and x - xs[i - 1] > 0.45]:
            via(2, x, RAIL_LEVEL)
        label("Metal3", rail, xs[0], RAIL_LEVEL)

    # shared tie, well and nbp line along the row
    ends = (shift, -shift)
    tap(ends[0], TIE[0], ends[1], TIE[1])
    box("Metal1", ends[0] - 1.6, TIE[0] - 0.1, ends[1] + 1.6, TIE[1] + 0.1)
    box("ThickGateOx", ends[0] - 1.5, S_BOTTOM - 0.9, ends[1] + 1.5, TIE[1] + 0.6)
    box("NWell", ends[0] - 1.2, VCC_LINE[1] - 1.3, ends[1] + 1.2, P_TOP + 1.0)
    box("ThickGateOx", ends[0] - 1.3, VCC_LINE[1] - 1.4, ends[1] + 1.3, P_TOP + 1.1)
    tap(ends[0] - 0.5, VCC_LINE[1] - 0.6, ends[1] + 0.5, VCC_LINE[1] - 0.3, well=True)
    box("Metal1", NBP_X - 0.25, P_TOP + 0.18, ends[1], P_TOP + 0.34)
    box("Metal1", NBP_X - 0.145, P_TOP + 0.115, NBP_X + 0.145, P_TOP + 0.405)
    via(1, NBP_X, P_TOP + 0.26)
    return ends, points


# ---------------------------------------------------------------------------
# Code logic on vdd
# ---------------------------------------------------------------------------

Y_PT    = BASE + 3.2         # pmos tops
Y_NB    = BASE + 7.6         # nmos bottoms
VSS_LOW = (BASE + 12.0, BASE + 12.7)
TRACKS  = {"ns": 0.9, "nsb": 1.45, "a": 2.0, "b": 2.55, "c": 3.1, "d": 3.65}
# line driver nmos and pmos w, delay nmos l
DRIVERS = {"6": (4.0, 2.0, 1.0), "5": (3.0, 1.5, 1.5), "4": (2.0, 1.0, 2.0), "3": (2.0, 1.0, 2.5),
           "2": (2.0, 1.0, 3.0), "1": (2.0, 1.0, 3.0), "0": (2.0, 1.0, 3.0)}


def lv_mos(name, w, l, x, y, top):
    """lv device with its gate at x + 0.34 and its diffusion's bottom or top at y."""
    cell = kit_cell(name, w=f"{w:g}u", l=f"{l:g}u", ng="1")
    gate = cell.dbbox_per_layer(LAYOUT.layer(LAYERS["GatPoly"], 0))
    active = cell.dbbox_per_layer(LAYOUT.layer(LAYERS["Activ"], 0))
    return mos(name, w, l, 1, x + 0.34 - gate.left, y - (active.top if top else active.bottom))


def logic_cells(group):
    """(kind, nmos w, nmos l, pmos w, nets): inverter (gate, output), gate
    pair (nmos gate, pmos gate, left, right)."""
    if group == "s":
        return [("inv", 0.5, 0.13, 1.0, ("sign", "nsb")), ("inv", 0.5, 0.13, 1.0, ("nsb", "ns")),
                ("inv", 0.15, 0.7, 1.0, ("sign", "nqs")), ("inv", 0.15, 0.7, 1.0, ("nsb", "nws")),
                ("inv", 4.0, 0.13, 2.0, ("nws", "nlb")), ("inv", 4.0, 0.13, 2.0, ("nqs", "nl"))]
    n, p, l = DRIVERS[group]
    return [("inv", 0.5, 0.13, 1.0, ("b" + group, "nab")), ("tg", 0.5, 0.13, 1.0, ("nsb", "ns", "b" + group, "nt")),
            ("tg", 0.5, 0.13, 1.0, ("ns", "nsb", "nab", "nt")), ("inv", 0.15, l, 1.0, ("nt", "nc")),
            ("inv", 0.5, 0.13, 1.0, ("nt", "nd")), ("inv", 0.15, l, 1.0, ("nd", "ne")),
            ("inv", n, 0.13, p, ("ne", "nxb" + group)), ("inv", n, 0.13, p, ("nc", "nx" + group))]


def logic_group(group, x0, shared, outputs):
    """Cells side by side from x0; returns the group's right edge."""
    points, edge = {}, x0

    def gate_bar(x, gate, net, y):
        box("GatPoly", x - 0.15, y - 0.15, gate[2], y + 0.15)
        box("Metal1", x - 0.13, Y_PT + 0.25, x + 0.13, Y_NB - 0.25)
        box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        points.setdefault(net, []).append(x)

    for kind, nw, nl, pw, nets in logic_cells(group):
        xa = edge + (1.1 if kind == "tg" else 0.6)
        nmos, pmos = lv_mos("nmos", nw, nl, xa, Y_NB, False), lv_mos("pmos", pw, 0.13, xa, Y_PT, True)
        edge = nmos.active[2] + 0.22
        ngate, pgate = nmos.gates[0], pmos.gates[0]
        (ns, nd), (ps, pd) = nmos.strips, pmos.strips
        right = (min(nd[0], pd[0]), max(nd[2], pd[2]))
        centre = (right[0] + right[1]) / 2
        box("Metal1", right[0], pd[1], right[1], nd[3])
        box("Metal1", centre - 0.13, pd[3], centre + 0.13, nd[1])
        points.setdefault(nets[-1], []).append(centre)
        if kind == "inv":
            box("GatPoly", ngate[0], pgate[3], pgate[2], ngate[1])
            gate_bar(xa - 0.45, pgate, nets[0], Y_PT + 2.2)
            box("Metal1", ns[0], ns[3], ns[2], VSS_LOW[0] + 0.1)
            box("Metal1", ps[0], BASE + 0.6, ps[2], ps[1])
            if nets[1] in NX_NETS:
                oy = Y_NB + min(nw, 0.6) / 2
                box("Metal1", centre - 0.13, min(oy - 0.15, nd[1]), centre + 0.13, max(oy + 0.15, nd[3]))
                via(1, centre, oy)
                outputs[nets[1]] = (centre, oy)
        else:
            box("GatPoly", ngate[0], Y_NB - 0.7, ngate[2], ngate[1])
            box("GatPoly", pgate[0], pgate[3], pgate[2], Y_PT + 0.7)
            gate_bar(xa - 0.45, ngate, nets[0], Y_NB - 0.55)
            gate_bar(xa - 0.95, pgate, nets[1], Y_PT + 0.55)
            left = (ps[0] + ps[2]) / 2
            box("Metal1", ps[0], ps[1], ps[2], ns[3])
            box("Metal1", left - 0.13, pd[3], left + 0.13, nd[1])
            points.setdefault(nets[2], []).append(left)

    # middle tracks: local ones in Metal2, ns and nsb across every group
    names = {"ns": "ns", "nsb": "nsb", "sign": "a", "b" + group: "a", "nab": "b", "nt": "c", "nc": "d",
             "nd": "a", "ne": "b", "nqs": "c", "nws": "d"}
    for net, xs in ((n, xs) for n, xs in points.items() if n in names):
        y = Y_PT + TRACKS[names[net]]
        for x in xs:
            via(1, x, y)
        if net in ("ns", "nsb"):
            shared.setdefault(net, []).extend(xs)
        else:
            box("Metal2", min(xs) - 0.3, y - 0.15, max(xs) + 0.3, y + 0.15)

    # input from the bottom edge
    net = "sign" if group == "s" else "b" + group
    x, y = points[net][0], Y_PT + TRACKS["a"]
    box("Metal3", x - 0.2, BASE, x + 0.2, y + 0.15)
    via(2, x, y)
    label("Metal3", net, x, BASE + 0.5)
    return edge


def code_logic():
    right, shared, outputs = LOGIC_X + 0.3, {}, {}
    for group in "s6543210":
        right = logic_group(group, right, shared, outputs) + 0.6
    for net, xs in shared.items():
        box("Metal2", min(xs) - 0.3, Y_PT + TRACKS[net] - 0.15, max(xs) + 0.3, Y_PT + TRACKS[net] + 0.15)

    # vdd rail and well, vss tie up to the main rail
    box("Metal2", LOGIC_X - 0.6, BASE, right, BASE + 0.6)
    box("Metal1", LOGIC_X - 0.6, BASE + 0.05, right, BASE + 0.75)
    vias(1, LOGIC_X - 0.6, BASE + 0.05, right, BASE + 0.6)
    label("Metal2", "vdd", LOGIC_X, BASE + 0.3)
    box("NWell", LOGIC_X - 1.0, BASE + 0.05, right + 0.4, Y_PT + 0.45)
    tap(LOGIC_X - 0.6, BASE + 0.3, right, BASE + 0.6, well=True)
    tap(LOGIC_X - 0.6, VSS_LOW[0] + 0.2, right, VSS_LOW[0] + 0.5)
    box("Metal1", LOGIC_X - 2.6, VSS_LOW[0], right, VSS_LOW[1])
    box("Metal2", LOGIC_X - 2.6, VSS_LOW[0], LOGIC_X - 1.0, MAIN_VSS[1])
    vias(1, LOGIC_X - 2.6, VSS_LOW[0], LOGIC_X - 1.0, VSS_LOW[1])
    vias(2, LOGIC_X - 2.6, MAIN_VSS[0], LOGIC_X - 1.0, MAIN_VSS[1])
    return outputs


# ---------------------------------------------------------------------------
# DAC wiring and links to the core
# ---------------------------------------------------------------------------

# E and F carry up to 2 I0, 6.3 mA at fast: TopMetal1 buses 1.64 um, 3.8 mA/um
# against 15, six TopVia1 where a link leaves its bus, Metal5 links 4 um, 1.6 mA/um
LINKS = [("ep", -PLATE, "E"), ("fp", -HUB, "F"), ("en", PLATE, "E"), ("fn", HUB, "F")]


def dac():
    straps = sink_array()
    stack_top = bias_stack(straps)
    ends, points = switch_row()
    outputs = code_logic()

    # sink tracks below the array, cascode tracks above, idac up the left edge
    for net in SINK_NETS:
        box("Metal3", min(straps[net]) - 0.3, S_Y[net] - 0.15, max(straps[net]) + 0.3, S_Y[net] + 0.15)
        label("Metal3", net, straps[net][0], S_Y[net])
    for net in K_NETS:
        xs, half = sorted(straps[net] + points[net]), K_WIDTH.get(net[1], 0.3) / 2
        box("Metal3", xs[0] - max(half, 0.3), K_Y[net] - half, xs[-1] + max(half, 0.3), K_Y[net] + half)
        label("Metal3", net, xs[0], K_Y[net])
    box("Metal2", BX + 0.35, BASE, BX + 0.65, S_Y["idac"] + 0.15)
    via(2, BX + 0.5, S_Y["idac"])
    label("Metal2", "idac", BX + 0.5, BASE + 0.5)

    # 1.2 V lines the long way: up from the logic, along its edge, up the
    # side channel and back along the row to each pull-down gate
    for index, net in enumerate(NX_NETS):
        (ox, oy), y, side = outputs[net], OUT_Y[index], ends[1] + 1.2 + 0.6 * index
        box("Metal2", ox - 0.15, oy - 0.25, ox + 0.15, y + 0.15)
        box("Metal3", ox - 0.15, y - 0.15, side + 0.15, y + 0.15)
        box("Metal2", side - 0.15, y - 0.15, side + 0.15, NX_Y[index] + 0.15)
        box("Metal3", min(points[net]) - 0.15, NX_Y[index] - 0.15, side + 0.15, NX_Y[index] + 0.15)
        for x, level in ((ox, y), (side, y), (side, NX_Y[index])):
            via(2, x, level)

    # vss: main rail, edge straps, the switch row's tie strap
    box("Metal3 Metal4", LEFT_STRAP[0], MAIN_VSS[0], RIGHT_STRAP[1], MAIN_VSS[1])
    box("Metal4", LEFT_STRAP[0], TIE_STRAP[0], RIGHT_STRAP[1], TIE_STRAP[1])
    label("Metal3", "vss", 0.0, MAIN_VSS[0] + 0.3)
    for x1, x2 in (LEFT_STRAP, RIGHT_STRAP):
        box("Metal4", x1, MAIN_VSS[0], x2, TIE_STRAP[1])
        vias(3, x1, MAIN_VSS[0], x2, MAIN_VSS[1])

    # vcc: the sources' line and the bias stack's tie, up to the core's rail
    box("Metal1", -105.5, VCC_LINE[0], ends[1] + 0.5, VCC_LINE[1])
    box("Metal1", -105.5, stack_top - 0.4, BX + 1.0, stack_top + 0.4)
    label("TopMetal2", "vcc", -104.0, (VCC_LINE[0] + VCC_LINE[1]) / 2)
    stack(-104.0, (VCC_LINE[0] + VCC_LINE[1]) / 2, "Metal1", "TopMetal2", 6, 6)
    stack(-104.0, stack_top, "Metal1", "TopMetal2", 2, 2)
    box("TopMetal2", -106.0, stack_top - 1.0, -102.0, RAIL_Y + 6.0)

    # E and F buses, links up to the shift bypass's bottom plate and the F hub
    for net, x, kind in LINKS:
        bus, xs = BUS_Y[net], sorted(points[net] + [x])
        box("TopMetal1", xs[0] - 0.82, bus + 0.08, xs[-1] + 0.82, bus + 1.72)
        box("Metal5", x - 2.0, bus + 0.08, x + 2.0, 23.0 if kind == "E" else -4.0)
        stack(x, bus + 0.9, "Metal5", "TopMetal1", 6, 4)
        label("TopMetal1", net, x, bus + 0.9)
        if kind == "F":
            for level in (3, 4):
                vias(level, x - 2.0, -6.0, x + 2.0, -4.0)
            box("Metal4", x - 2.0, -6.0, x + 2.0, -4.0)
            box("Metal3", x - 2.0, -6.0, x + 2.0, 11.5)


def main():
    core()
    dac()

    # devices GDS from the kit's PCells, placed by reference
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    devices = OUTPUT.with_name(OUTPUT.stem + "_devices.gds")
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    LAYOUT.write(str(devices), options)
    cells = {cell.name: cell for cell in gdstk.read_gds(str(devices)).cells}
    for key, origin, turns, mirror in PLACED:
        TOP.add(gdstk.Reference(cells[key], origin, rotation=turns * 1.5707963267948966, x_reflection=mirror))
    library = gdstk.Library("threshold_stage")
    library.add(TOP, *TOP.dependencies(True))
    library.write_gds(str(OUTPUT))


if __name__ == "__main__":
    main()
