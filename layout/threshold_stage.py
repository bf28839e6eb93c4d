#!/usr/bin/env python3
# ===========================================================================
# threshold_stage.py       Layout of the threshold stage
# ===========================================================================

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
# Layers and limits
# ---------------------------------------------------------------------------

LAYERS = {"Activ": 1, "GatPoly": 5, "Cont": 6, "pSD": 14, "NWell": 31, "ThickGateOx": 44,
          "Metal1": 8, "Via1": 19, "Metal2": 10, "Via2": 29, "Metal3": 30, "Via3": 49,
          "Metal4": 50, "Via4": 66, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
TEXT = 25

# DC limits of the SG13G2 process specification, section 2.15 (maximum
# current densities): Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, TopMetal2
# 16 mA/um, 0.4 mA a Via1 to Via4. Currents beside the wide wires are at the
# fast corner, about 1.15 times the typical ones.

TOP = gdstk.Cell("threshold_stage")
LAYOUT = db.Layout()
LAYOUT.dbu = 0.001
LAYOUT.technology_name = "sg13g2"
DEVICES = {}
PLACED = []


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    TOP.add(gdstk.rectangle((snap(min(x1, x2)), snap(min(y1, y2))),
                            (snap(max(x1, x2)), snap(max(y1, y2))), layer=LAYERS[layer]))


def label(layer, name, x, y):
    TOP.add(gdstk.Label(name, (snap(x), snap(y)), layer=LAYERS[layer], texttype=TEXT))


def fill(start, stop, size, pitch):
    count = int((stop - start - size) / pitch + 1e-6) + 1
    if stop - start < size - 1e-6:
        return []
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


def contacts(x1, y1, x2, y2, margin=0.07):
    for cx in fill(x1 + margin, x2 - margin, 0.16, 0.36):
        for cy in fill(y1 + margin, y2 - margin, 0.16, 0.36):
            box("Cont", cx, cy, cx + 0.16, cy + 0.16)


def ptap(x1, y1, x2, y2):
    box("Activ", x1, y1, x2, y2)
    box("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    box("Metal1", x1, y1, x2, y2)
    contacts(x1, y1, x2, y2)


def ntap(x1, y1, x2, y2):
    box("Activ", x1, y1, x2, y2)
    contacts(x1, y1, x2, y2)
    box("Metal1", x1 + 0.02, y1 + 0.02, x2 - 0.02, y2 - 0.02)


# ---------------------------------------------------------------------------
# Kit devices
# ---------------------------------------------------------------------------

def kit_cell(name, **params):
    key = (name + "".join(f"_{k}{v}" for k, v in sorted(params.items()))).replace(".", "p")
    if key not in DEVICES:
        variant = LAYOUT.create_cell(name, "SG13_dev", params)
        DEVICES[key] = LAYOUT.create_cell(key)
        DEVICES[key].copy_tree(variant)
    return DEVICES[key]


class Device:
    """A kit PCell placed in the top cell, its shapes in top-cell um."""

    def __init__(self, name, x, y, turns=0, mirror=False, **params):
        self.cell = kit_cell(name, **params)
        self.turns, self.mirror, self.origin = turns, mirror, (snap(x), snap(y))
        PLACED.append((self.cell.name, self.origin, turns, mirror))
        self.strips = self.boxes("Metal1")
        self.gates = self.boxes("GatPoly")
        active = self.boxes("Activ")
        self.active = max(active, key=lambda b: (b[2] - b[0]) * (b[3] - b[1])) if active else None

    def point(self, x, y):
        if self.mirror:
            y = -y
        for _ in range(self.turns % 4):
            x, y = -y, x
        return x + self.origin[0], y + self.origin[1]

    def boxes(self, layer):
        found = set()
        shapes = self.cell.begin_shapes_rec(LAYOUT.layer(LAYERS[layer], 0))
        while not shapes.at_end():
            if not shapes.shape().is_text():
                b = shapes.shape().dbbox().transformed(shapes.dtrans())
                (x1, y1), (x2, y2) = self.point(b.left, b.bottom), self.point(b.right, b.top)
                found.add((round(min(x1, x2), 3), round(min(y1, y2), 3),
                           round(max(x1, x2), 3), round(max(y1, y2), 3)))
            shapes.next()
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
    for name in METALS[lower:min(upper, 4) + 1]:
        box(name, x - half_x, y - half_y, x + half_x, y + half_y)


def gate_heads(device, side):
    """Poly heads with contacts beyond one active edge, joined in Metal1."""
    edge = device.active[1] if side == "bottom" else device.active[3]
    sign = -1 if side == "bottom" else 1
    near, far = sorted((edge + sign * 0.14, edge + sign * 0.41))
    c0, c1 = sorted((edge + sign * 0.18, edge + sign * 0.34))
    for gate in device.gates:
        centre, half = (gate[0] + gate[2]) / 2, max(gate[2] - gate[0], 0.30) / 2
        box("GatPoly", centre - half, near, centre + half, far)
        box("GatPoly", gate[0], min(edge, far), gate[2], max(edge, far))
        box("Cont", centre - 0.08, c0, centre + 0.08, c1)
    first, last = device.gates[0], device.gates[-1]
    bar = ((first[0] + first[2]) / 2 - 0.13, c0, (last[0] + last[2]) / 2 + 0.13, c1)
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

# Heights in um above the DAC's top edge at y = -10
TAIL_Y      = 12.0
DEGEN_Y     = 27.0
PAIR_Y      = 33.0
CASCODE_Y   = 42.0
LOAD_Y      = 48.0
SHIFT_Y     = 12.0
FOLLOWER_Y  = 86.0
FEED_Y      = 94.0
RAIL_Y      = 160.0
BIAS_Y      = 30.0
CCB_Y       = 120.0
PEAK_Y      = 30.0

# distances from the centre line
PAIR_U      = 20.0
FOLLOWER_U  = 72.075
TAIL_U      = 8.0
SHIFT_U     = 70.0
PEAK_U      = 12.0
RDG_HALF    = 16.6
RAIL_HALF   = 106.0
NPN_CENTRE  = 0.925          # emitter centre of an Nx=2 cell over its origin
HUB         = SHIFT_U + 3.0  # F hub
PLATE       = SHIFT_U - 10.0  # E plate tap

# core ground return: tails and cascode-bias sink, 5.5 mA at fast
CORE_VSS    = (5.0, 11.2)    # Metal2 and Metal3 6.2 um: 2.8 mA a side, 0.45 mA/um
VSS_DROP_U  = 45.0           # Metal4 6 um down to the DAC: 0.46 mA/um


class Side:
    """The P side (sign -1) is the mirror of the N side about x = 0."""

    def __init__(self, sign):
        self.sign = sign

    def rect(self, layer, u1, y1, u2, y2):
        box(layer, self.sign * u1, y1, self.sign * u2, y2)

    def via(self, u, y, bottom, top, columns=1, rows=1):
        stack(self.sign * u, y, bottom, top, columns, rows)

    def place(self, name, u, y, **params):
        if self.sign > 0:
            return Device(name, u, y, **params)
        return Device(name, -u, y, 2, True, **params)

    def npn(self, u, y):
        self.place("npn13G2", u, y, Nx=2)
        return u + NPN_CENTRE


def tail(side, u, y, w, ng, columns):
    """hv nmos with a gate bar above, drains up over it, sources down."""
    device = side.place("nmosHV", u, y, w=f"{w:g}u", l="1u", ng=str(ng))
    xs = sorted(side.sign * (s[0] + s[2]) / 2 for s in device.strips)
    top = y + w / ng
    pad = xs[0] - 0.9
    side.rect("GatPoly", pad - 0.25, top + 0.1, xs[-1] - 0.11, top + 0.5)
    side.rect("Cont", pad - 0.08, top + 0.22, pad + 0.08, top + 0.38)
    side.rect("Metal1", pad - 0.15, top + 0.12, pad + 0.15, top + 0.48)
    side.rect("ThickGateOx", pad - 0.6, y - 0.52, xs[-1] + 0.6, top + 0.85)
    drain = (xs[1] - 0.08, top + 0.9, xs[-2 if ng % 2 == 0 else -1] + 0.08, top + 2.9)
    source = (xs[0] - 0.08, y - 2.6, xs[-1 if ng % 2 == 0 else -2] + 0.08, y - 0.6)
    for index, centre in enumerate(xs):
        if index % 2:
            side.rect("Metal1", centre - 0.08, top, centre + 0.08, drain[1])
        else:
            side.rect("Metal1", centre - 0.08, source[3], centre + 0.08, y)
    side.rect("Metal1", *drain)
    side.rect("Metal1", *source)
    side.rect("Activ", source[0], source[1] - 1.8, source[2], source[1] - 0.6)
    side.rect("pSD", source[0] - 0.03, source[1] - 1.83, source[2] + 0.03, source[1] - 0.57)
    side.rect("Metal1", source[0], source[1] - 1.8, source[2], source[1])
    for cx in fill(source[0] + 0.07, source[2] - 0.07, 0.16, 0.36):
        side.rect("Cont", cx, source[1] - 1.28, cx + 0.16, source[1] - 1.12)
    side.via((source[0] + source[2]) / 2, (source[1] + source[3]) / 2, "Metal1", "Metal2", columns, 2)
    return drain, (side.sign * pad, top + 0.3)


def half(side):
    p_side = side.sign < 0
    centre = SHIFT_U + 3.0

    # follower over its collector feed, shift resistor below
    fu = side.npn(FOLLOWER_U, FOLLOWER_Y)
    fy = FOLLOWER_Y
    side.place("rsil", SHIFT_U, SHIFT_Y, w="6u", l="67.5u")
    side.place("rsil", SHIFT_U, FEED_Y, w="6u", l="60u")

    # emitter hub, 4.8 mA: 13 x 2 vias a level, 0.19 mA a via
    head = SHIFT_Y + 67.5
    side.rect("Metal1", SHIFT_U + 0.02, head + 0.07, SHIFT_U + 5.98, head + 1.6)
    side.rect("Metal2", SHIFT_U, head + 0.07, SHIFT_U + 6.0, fy + 0.77)
    side.via(centre, head + 0.9, "Metal1", "Metal5", 13, 2)

    # base from the outer end, input port on Metal3
    side.rect("Metal1", fu - 1.9, fy - 1.26, fu + 6.0, fy - 1.02)
    side.rect("Metal1", fu + 4.5, fy - 2.3, fu + 6.0, fy - 1.02)
    side.via(fu + 5.25, fy - 1.7, "Metal1", "Metal3", 2, 2)
    label("Metal3", "inp" if p_side else "inn", side.sign * (fu + 5.25), fy - 1.7)

    # collector to the feed, Metal1 6 um: 0.8 mA/um
    side.rect("Metal1", SHIFT_U, fy + 1.02, SHIFT_U + 6.0, FEED_Y - 0.07)
    side.via(centre, fy + 3.6, "Metal1", "Metal5", 12, 2)
    label("Metal1", "cfp" if p_side else "cfn", side.sign * centre, fy + 1.5)

    # F hub
    side.rect("Metal1", SHIFT_U + 0.02, SHIFT_Y - 1.6, SHIFT_U + 5.98, SHIFT_Y - 0.07)
    side.via(centre, SHIFT_Y - 0.9, "Metal1", "Metal3", 13, 2)

    # feed to the vcc rail, TopMetal2 6 um
    top = FEED_Y + 60.0
    side.rect("Metal1", SHIFT_U + 0.02, top + 0.07, SHIFT_U + 5.98, top + 1.6)
    side.via(centre, top + 0.9, "Metal1", "TopMetal2", 12, 2)
    side.rect("TopMetal2", SHIFT_U, top - 0.5, SHIFT_U + 6.0, RAIL_Y)

    # Both bypass capacitors sit over their own resistor's nets, so the
    # plates add nothing between unrelated nodes.
    cap_u, cap_y = SHIFT_U - 14.0, SHIFT_Y + 8.0
    side.place("cmim", cap_u, cap_y, w="44.7u", l="44.7u")
    side.rect("Metal5", SHIFT_U, cap_y + 44.0, SHIFT_U + 6.0, head + 1.6)
    side.via(centre, cap_y + 1.5, "TopMetal1", "TopMetal2")
    side.rect("TopMetal2", centre - 1.0, SHIFT_Y - 1.8, centre + 1.0, cap_y + 2.5)
    side.via(centre, SHIFT_Y - 0.9, "Metal3", "TopMetal2", 2, 2)
    bypass_y = FEED_Y + 6.0
    side.place("cmim", SHIFT_U - 10.0, bypass_y, w="25.8u", l="25.8u")
    side.rect("Metal5", SHIFT_U, fy + 2.5, SHIFT_U + 6.0, bypass_y + 1.0)
    side.via(SHIFT_U + 2.9, bypass_y + 24.0, "TopMetal1", "TopMetal2")
    side.rect("TopMetal2", SHIFT_U - 1.0, bypass_y + 22.5, SHIFT_U + 6.0, top)

    # F to the pair base, Metal3
    bu = PAIR_U + NPN_CENTRE
    side.rect("Metal3", centre - 1.0, SHIFT_Y - 1.6, centre + 1.0, DEGEN_Y + 4.5)
    side.rect("Metal3", bu + 2.5, DEGEN_Y + 2.5, centre + 1.0, DEGEN_Y + 4.5)

    # input pair under its cascode
    side.npn(PAIR_U, PAIR_Y)
    side.npn(PAIR_U, CASCODE_Y)
    side.rect("Metal1", bu - 1.9, PAIR_Y - 1.26, bu + 4.5, PAIR_Y - 1.02)
    side.rect("Metal1", bu + 2.6, PAIR_Y - 2.4, bu + 4.5, PAIR_Y - 1.02)
    side.via(bu + 3.55, PAIR_Y - 1.75, "Metal1", "Metal3", 2, 2)
    side.rect("Metal2", bu - 1.85, PAIR_Y + 1.02, bu + 1.85, CASCODE_Y + 0.77)
    side.via(bu, PAIR_Y + 1.24, "Metal1", "Metal2", 8, 1)

    # cascode base to the ncas line
    side.rect("Metal1", bu - 4.4, CASCODE_Y - 1.26, bu + 1.9, CASCODE_Y - 1.02)
    side.rect("Metal1", bu - 4.4, CASCODE_Y - 2.1, bu - 2.6, CASCODE_Y - 1.02)
    side.via(bu - 3.5, CASCODE_Y - 1.56, "Metal1", "Metal3", 2, 2)
    side.rect("Metal3", 0.0, CASCODE_Y - 1.96, bu - 3.0, CASCODE_Y - 1.16)

    # cascode collector to the load, Metal1 3.7 um: 0.5 mA/um
    load_u = bu - 1.5
    side.place("rsil", load_u, LOAD_Y, w="3u", l="56u")
    side.rect("Metal1", bu - 1.85, CASCODE_Y + 1.02, bu + 1.85, LOAD_Y - 0.07)
    side.via(bu, LOAD_Y - 1.8, "Metal1", "Metal3", 6, 2)
    label("Metal3", "outn" if p_side else "outp", side.sign * bu, LOAD_Y - 1.8)
    side.rect("Metal1", load_u + 0.02, LOAD_Y + 56.07, load_u + 2.98, LOAD_Y + 57.4)
    side.via(bu, LOAD_Y + 56.8, "Metal1", "TopMetal2", 6, 2)
    side.rect("TopMetal2", bu - 2.0, LOAD_Y + 55.5, bu + 2.0, RAIL_Y)

    # tail, 30 fingers of 10 um, drain bus 2 um: 0.9 mA/um at the tap
    drain, gate = tail(side, TAIL_U, TAIL_Y, 300, 30, 40)
    side.rect("Metal2", bu - 1.85, drain[1], bu + 1.85, PAIR_Y - 0.785)
    side.via(bu, (drain[1] + drain[3]) / 2, "Metal1", "Metal2", 8, 3)
    stack(gate[0], gate[1], "Metal1", "Metal2")
    label("Metal2", "dp" if p_side else "dn", side.sign * bu, PAIR_Y - 2.0)

    # degeneration head and peaking resistor
    side.rect("Metal1", RDG_HALF + 0.07, DEGEN_Y - 0.98, bu - 0.8, DEGEN_Y + 0.98)
    side.rect("Metal1", PEAK_U + 0.02, DEGEN_Y + 1.4, bu - 0.8, DEGEN_Y + 2.0)
    side.rect("Metal1", bu - 1.8, DEGEN_Y - 0.98, bu - 0.8, DEGEN_Y + 2.0)
    side.via(bu - 1.3, DEGEN_Y, "Metal1", "Metal2", 1, 4)
    Device("rppd", side.sign * PEAK_U - (2.0 if p_side else 0.0), PEAK_Y, w="2u", l="1u")
    side.rect("Metal1", PEAK_U + 0.02, DEGEN_Y + 1.4, PEAK_U + 1.98, PEAK_Y - 0.13)


def core():
    # Followers and shift resistors mirrored about the centre line, the
    # pair and cascodes side by side on it, so both sides see one wiring.
    for sign in (-1, 1):
        half(Side(sign))
    Device("rsil", RDG_HALF, DEGEN_Y - 1.0, 1, w="2u", l="33.2u")

    # peaking capacitor over the tails, top plate to pkp
    Device("cmim", -9.1, 4.0, w="18.2u", l="18.2u")
    top_head = PEAK_Y + 1.28
    stack(-PEAK_U - 1.0, top_head, "Metal1", "TopMetal2", 3, 1)
    box("TopMetal2", -PEAK_U - 2.0, 16.0, -PEAK_U, top_head + 1.0)
    box("TopMetal2", -PEAK_U - 2.0, 16.0, -4.0, 18.0)
    stack(-5.0, 17.0, "TopMetal1", "TopMetal2")
    stack(PEAK_U + 1.0, top_head, "Metal1", "Metal5", 3, 1)
    box("Metal5", 8.1, 18.0, PEAK_U + 2.0, top_head + 0.5)

    # cascode-bias sink and its drain to ncas
    drain, gate = tail(Side(1), -3.6, TAIL_Y, 50, 5, 8)
    stack(gate[0], gate[1], "Metal1", "Metal2")
    box("Metal2", -TAIL_U + 0.4, gate[1] - 0.2, TAIL_U - 0.4, gate[1] + 0.2)
    stack((drain[0] + drain[2]) / 2, (drain[1] + drain[3]) / 2, "Metal1", "Metal3", 3, 2)
    label("Metal2", "ib", 0.0, gate[1])

    # cascode base resistor up the centre line, its capacitor to vcc
    Device("rsil", -0.25, BIAS_Y, w="0.5u", l="129.6u")
    stack(0.0, BIAS_Y - 0.2, "Metal1", "Metal3")
    box("Metal3", -0.4, (drain[1] + drain[3]) / 2, 0.4, CCB_Y - 1.5)
    stack(0.0, BIAS_Y + 129.8, "Metal1", "TopMetal2")
    Device("cmim", -12.9, CCB_Y, w="25.8u", l="25.8u")
    stack(0.0, CCB_Y - 2.0, "Metal3", "Metal5", 2, 2)
    box("Metal5", -0.5, CCB_Y - 2.5, 0.5, CCB_Y + 1.0)
    stack(0.0, CCB_Y + 24.0, "TopMetal1", "TopMetal2")
    box("TopMetal2", -1.0, CCB_Y + 23.0, 1.0, RAIL_Y)

    # vcc rail, TopMetal2 6 um: 9.6 mA at 1.6 mA/um
    box("TopMetal2", -RAIL_HALF, RAIL_Y, RAIL_HALF, RAIL_Y + 6.0)
    label("TopMetal2", "vcc", 0.0, RAIL_Y + 3.0)

    # ground return under the tails' source buses, down to the DAC's tie strap
    box("Metal2", -51.0, CORE_VSS[0], 51.0, CORE_VSS[1])
    box("Metal3", -51.0, CORE_VSS[0], 51.0, CORE_VSS[1])
    for u in (-VSS_DROP_U, VSS_DROP_U):
        vias(2, u - 3.0, CORE_VSS[0], u + 3.0, CORE_VSS[1])
        vias(3, u - 3.0, CORE_VSS[0], u + 3.0, CORE_VSS[1])
        box("Metal4", u - 3.0, TIE_STRAP[0], u + 3.0, CORE_VSS[1])
    label("Metal2", "vss", 0.0, 6.0)


# ---------------------------------------------------------------------------
# DAC sink array
# ---------------------------------------------------------------------------

# A unit is the mirror device (3.14u/1u) under its cascode (3.14u/0.5u) on
# one diffusion, turned so that the gates run along the row. Offsets are
# from the unit's diffusion edge on its tie's side.
UNIT_W        = 3.14
COLUMN        = 3.74
PAIR          = 6.44         # two rows about one tie
TIE_BASE      = 0.36         # tie centre to a unit's diffusion
MIRROR_GATE   = (0.34, 1.34)
CASCODE_GATE  = (1.72, 2.22)
VSS_STRIP     = (0.07, 0.23)
IDAC_STRAP    = (0.72, 0.96)
NCD_STRAP     = (1.89, 2.05)
S_PAD         = (1.40, 1.66)
K_PAD         = (2.28, 2.54)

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
GATE_GAPS = {8: "idac", 24: "idac", 9: "ncd", 23: "ncd"}
SINK_NETS = [f"s{g}{side}" for side in "pn" for g in "f6543210"] + ["ncd", "idac"]
K_NETS = [f"k{g}{side}" for side in "pn" for g in "f6543210"]
K_WIDTH = {"f": 1.6, "6": 0.8, "5": 0.8}   # 2.4 mA on 1.6 um, 1.2 on 0.8, then 0.3 um

X0 = -63.88                  # array's left edge, columns centred on x = 0
COLUMNS = 34

# DAC rows, bottom to top, tied to the k level KL
KL = -71.8
K_Y = {}
for index, net in enumerate(K_NETS):
    K_Y[net] = KL - 14.2 + sum(K_WIDTH.get(n[1], 0.3) + 0.3 for n in K_NETS[:index]) \
        + K_WIDTH.get(net[1], 0.3) / 2
ARRAY_TOP = KL - 15.2
Y0 = ARRAY_TOP - (9 * PAIR - 0.6)
S_Y = {net: Y0 - 1.0 - 10.8 + 0.15 + 0.6 * i for i, net in enumerate(SINK_NETS)}
MAIN_VSS = (Y0 - 12.4 - 6.0, Y0 - 12.4)   # Metal3 6 um: 11 mA at fast from one end, 1.8 mA/um
OUT_Y = [MAIN_VSS[0] - 0.75 - 0.6 * i for i in range(16)]
BASE = MAIN_VSS[0] - 23.7    # vdd rail of the code logic
VCC_LINE = (KL + 0.6, KL + 4.6)   # Metal1 4 um: 2.9 mA at fast, 0.73 mA/um
P_TOP = KL + 17.3
NX_Y = [P_TOP + 1.75 + 0.6 * i for i in range(16)]
RAIL_LEVEL = P_TOP + 11.7
S_BOTTOM = P_TOP + 13.1
TIE = (S_BOTTOM + 9.8, S_BOTTOM + 10.1)
TIE_STRAP = (S_BOTTOM + 9.4, S_BOTTOM + 12.4)   # Metal4 3 um: 3.4 mA, 1.1 mA/um
BUS_Y = {net: S_BOTTOM + 13.0 + 4.6 * i for i, net in enumerate(["ep", "en", "fp", "fn"])}
LEFT_STRAP, RIGHT_STRAP = (-90.0, -82.0), (83.0, 91.0)   # Metal4 8 um: 11 mA, 1.4 mA/um


def column_x(index):
    return X0 + 0.6 + index * COLUMN


def gap_x(index):
    return column_x(index) + UNIT_W + 0.3


def pair_y(pair):
    return Y0 + 2.56 + 0.21 + 0.15 + pair * PAIR


def span(row, offsets):
    centre = pair_y(row // 2)
    if row % 2:
        return centre + TIE_BASE + offsets[0], centre + TIE_BASE + offsets[1]
    return centre - TIE_BASE - offsets[1], centre - TIE_BASE - offsets[0]


def columns():
    order = LEFT_HALF + [(g, "n" if s == "p" else "p") for g, s in reversed(LEFT_HALF)]
    table = [None]
    for group, side in order:
        rows = [None if g is None else g + side for g in MIXED_ROWS.get(group, [group] * 16)]
        nets = [n for n in dict.fromkeys(rows) if n is not None]
        slots = {nets[0]: (1, 4)} if len(nets) == 1 else {n: (2 * i, 2 * i + 1) for i, n in enumerate(nets)}
        table.append((rows, slots))
    return table + [None]


def gap_contacts(row, gx):
    for gate in (MIRROR_GATE, CASCODE_GATE):
        y1, y2 = span(row, gate)
        box("GatPoly", gx - 0.3, y1, gx + 0.3, y2)
        cy = (y1 + y2) / 2
        box("Cont", gx - 0.08, cy - 0.08, gx + 0.08, cy + 0.08)
        box("Metal1", gx - 0.13, cy - 0.08, gx + 0.13, cy + 0.08)


def sink_array():
    table = columns()
    right = X0 + 0.6 + COLUMNS * COLUMN
    straps = {}
    box("ThickGateOx", X0 - 0.1, Y0 - 0.27, right + 0.1, ARRAY_TOP + 0.27)

    # ties, each between two rows
    for pair in range(9):
        centre = pair_y(pair)
        ptap(X0 + 0.2, centre - 0.15, right - 0.2, centre + 0.15)
        box("Metal1", X0, centre - 0.59, right, centre + 0.59)
        box("Metal3", X0, centre - 0.59, right, centre + 0.59)

    for row in range(18):
        dummy_row = row in (0, 17)
        for index, column in enumerate(table):
            x = column_x(index) + UNIT_W
            if column is not None and not dummy_row and column[0][row - 1] is None:
                continue
            centre = pair_y(row // 2)
            if row % 2:
                mos("nmosHV", UNIT_W, 1, 1, x, centre + TIE_BASE, 1)
                mos("nmosHV", UNIT_W, 0.5, 1, x, centre + TIE_BASE + 1.38, 1)
            else:
                mos("nmosHV", UNIT_W, 1, 1, x, centre - TIE_BASE, 3, True)
                mos("nmosHV", UNIT_W, 0.5, 1, x, centre - TIE_BASE - 1.38, 3, True)

        # dummy rows: every terminal on vss
        if dummy_row:
            for gate in (MIRROR_GATE, CASCODE_GATE):
                y1, y2 = span(row, gate)
                box("GatPoly", X0 + 0.07, y1, right - 0.07, y2)
            for index in range(-1, COLUMNS):
                gap_contacts(row, gap_x(index))
            y1, y2 = span(row, (VSS_STRIP[0], K_PAD[1]))
            box("Metal1", X0, y1, right, y2)
            continue

        # active rows: gate lines, gate contacts in the gaps, idac and ncd straps
        for gate in (MIRROR_GATE, CASCODE_GATE, IDAC_STRAP, NCD_STRAP):
            y1, y2 = span(row, gate)
            box("GatPoly" if gate in (MIRROR_GATE, CASCODE_GATE) else "Metal1",
                column_x(1), y1, column_x(COLUMNS - 2) + UNIT_W, y2)
        for index in range(1, COLUMNS - 2):
            gap_contacts(row, gap_x(index))
        for index, outer in ((0, gap_x(-1)), (COLUMNS - 1, gap_x(COLUMNS - 1))):
            x = column_x(index)
            gap_contacts(row, outer)
            for gate in (MIRROR_GATE, CASCODE_GATE):
                y1, y2 = span(row, gate)
                box("GatPoly", min(x, outer), y1, max(x + UNIT_W, outer), y2)
            y1, y2 = span(row, (VSS_STRIP[0], K_PAD[1]))
            box("Metal1", min(x, outer - 0.2), y1, max(x + UNIT_W, outer + 0.2), y2)
        for index, column in enumerate(table[1:-1], 1):
            net = column[0][row - 1]
            if net is None:
                continue
            x = column_x(index)
            for pad, kind in ((S_PAD, 0), (K_PAD, 1)):
                y1, y2 = span(row, pad)
                box("Metal1", x, y1, x + UNIT_W, y2)
                slot = x + 0.32 + 0.5 * column[1][net][kind]
                via(1, slot, (y1 + y2) / 2)
                straps.setdefault(("sk"[kind] + net), set()).add(slot)

    # gap lines: vss, or the idac and ncd gate feeds
    for gap in range(-1, COLUMNS):
        gx, net = gap_x(gap), GATE_GAPS.get(gap, "vss")
        if net == "vss":
            box("Metal2", gx - 0.15, MAIN_VSS[0] + 0.3, gx + 0.15, ARRAY_TOP + 0.3)
            vias(2, gx - 0.15, MAIN_VSS[0] + 0.3, gx + 0.15, MAIN_VSS[1] - 0.3)
            for pair in range(9):
                for level in (1, 2):
                    vias(level, gx - 0.15, pair_y(pair) - 0.59, gx + 0.15, pair_y(pair) + 0.59)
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
        for x in xs:
            if net[0] == "s":
                box("Metal2", x - 0.14, S_Y[net] - 0.15, x + 0.14, ARRAY_TOP)
                via(2, x, S_Y[net])
            elif net[0] == "k":
                box("Metal2", x - 0.14, Y0, x + 0.14, K_Y[net] + 0.15)
                via(2, x, K_Y[net])

    # vss mesh: Metal4 over every column, down to the main rail
    for index in range(COLUMNS):
        x = column_x(index)
        box("Metal4", x + 0.3, MAIN_VSS[0] + 0.3, x + UNIT_W - 0.3, ARRAY_TOP)
        vias(3, x + 0.3, MAIN_VSS[0] + 0.3, x + UNIT_W - 0.3, MAIN_VSS[1] - 0.3)
        for pair in range(9):
            vias(3, x + 0.3, pair_y(pair) - 0.59, x + UNIT_W - 0.3, pair_y(pair) + 0.59)
    return {net: sorted(xs) for net, xs in straps.items()}


# ---------------------------------------------------------------------------
# DAC bias stack
# ---------------------------------------------------------------------------

BX = X0 - 18.0               # stack's left edge, beside the array's first pair
NBP_X = BX + 0.55


def bias_stack(straps):
    tie = pair_y(0)
    ya = tie + 0.6
    mbs = mos("nmosHV", 9.42, 1, 3, BX + 1.2, ya)
    mbd = mos("nmosHV", 9.42, 1, 3, BX + 6.6, ya)
    mbc = mos("nmosHV", 10, 0.5, 1, BX + 12.4, ya)
    ptap(BX + 0.6, tie - 0.15, BX + 16.4, tie + 0.15)
    box("Metal1", BX + 0.6, tie - 0.13, X0, tie + 0.13)
    for device in (mbs, mbd):
        for strip in (device.strips[0], device.strips[2]):
            box("Metal1", strip[0], tie, strip[2], strip[1])

    # diodes joined in Metal1, drain strips into the gate bar
    for device, drains in ((mbd, (1, 3)), (mbc, (1,))):
        bar = gate_heads(device, "top")
        for index in drains:
            strip = device.strips[index]
            box("Metal1", strip[0], strip[3], strip[2], bar[3])
            box("Metal1", min(bar[0], strip[0]), bar[1], max(bar[2], strip[2]), bar[3])

    # pmos mirror in its own well
    well = ya + 11.2
    yp = well + 1.8
    mbp = mos("pmosHV", 10, 1, 1, BX + 1.2, yp)
    mbq = mos("pmosHV", 10, 1, 1, BX + 6.6, yp)
    top = yp + 11.0
    box("NWell", BX + 0.2, well, BX + 16.8, top + 1.0)
    box("ThickGateOx", BX + 0.1, tie - 0.5, BX + 17.0, top + 1.1)
    ntap(BX + 0.9, top - 0.15, BX + 16.1, top + 0.15)
    for device in (mbp, mbq):
        strip = device.strips[0]
        box("Metal1", strip[0], strip[3], strip[2], top)
    pbar = gate_heads(mbp, "bottom")
    strip = mbp.strips[1]
    box("Metal1", strip[0], pbar[1], strip[2], strip[1])
    other = gate_heads(mbq, "bottom")
    box("Metal1", BX + 0.3, pbar[1], other[2], pbar[3])

    # idac from the reference mirror's gate down to its track
    gx, gy = gate_via(mbs, "top")
    box("Metal2", gx - 0.15, S_Y["idac"] - 0.15, gx + 0.15, gy + 0.145)
    via(2, gx, S_Y["idac"])
    straps["idac"].append(gx)

    # nbm: the cascode's source on the diode's gate bar
    cx = strip_metal(mbc, 0, 2, 0.30, ya + 3.0, ya + 10.0)
    bar = gate_heads(mbd, "top")
    hy = bar[3] + 1.0
    bx = (bar[0] + bar[2]) / 2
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
        dx = strip_metal(mbs, index, 2, 0.30, None, ph + 0.15)
        via(2, dx, ph)
    box("Metal3", NBP_X - 0.15, ph - 0.15, dx + 0.15, ph + 0.15)
    via(2, NBP_X, ph)
    box("Metal2", NBP_X - 0.15, ph - 0.15, NBP_X + 0.15, P_TOP + 0.405)
    label("Metal2", "nbp", NBP_X, ph)
    return top


# ---------------------------------------------------------------------------
# Switches and level shifters
# ---------------------------------------------------------------------------

# Each bit's hv pull-downs and pmos sources sit beside its four switches, so
# every hv rail stays inside its own block, about 10 to 30 um. Rail a is
# drained by the pull-down on the first 1.2 V line, rail b by the other.
# (group, switch w ng, pull-down w ng, source w ng, 1.2 V lines, rails,
#  switches on rail a and on rail b as (drain, k net))
SHIFTERS = [("f", 20, 4, 72, 8, 96, 8, ("nl", "nlb"), ("hsb", "hs"),
             (("fp", "kfp"), ("en", "kfn")), (("ep", "kfp"), ("fn", "kfn")))]
for bit, switch, pull, source in (("6", (10, 2), (36, 4), (48, 4)), ("5", (5, 1), (18, 2), (24, 2)),
                                  ("4", (2.5, 1), (13.5, 2), (18, 2)), ("3", (1.3, 1), (9.4, 2), (12.4, 2)),
                                  ("2", (1, 1), (7.2, 1), (9.6, 1)), ("1", (1, 1), (7.2, 1), (9.6, 1)),
                                  ("0", (1, 1), (7.2, 1), (9.6, 1))):
    SHIFTERS.append((bit, *switch, *pull, *source, (f"nx{bit}", f"nxb{bit}"), (f"hxb{bit}", f"hx{bit}"),
                     (("ep", f"k{bit}p"), ("fn", f"k{bit}n")), (("fp", f"k{bit}p"), ("en", f"k{bit}n"))))
UNITS = {"f": 127, "6": 64, "5": 32, "4": 16, "3": 8, "2": 4, "1": 2, "0": 1}
NX_NETS = [entry[7][0] for entry in SHIFTERS] + [entry[7][1] for entry in SHIFTERS]


def strip_width(current):
    """Metal2 to Metal4 over a switch strip for its current in mA at fast.

    0.58 um is the widest that keeps M2.e at the 0.83 um finger pitch, so a
    drain above 1 mA widens to 1.2 um once clear of its neighbours. Via1 to
    Via3 run along the whole strip, ten on a 5 um finger.
    """
    if current <= 0.5:
        return 0.30
    return 0.40 if current <= 0.78 else 0.58


def switch(entry, x, drain, k_net, rail, points):
    group, w, ng = entry[:3]
    device = mos("nmosHV", w, 0.45, ng, x, S_BOTTOM)
    gx, gy = gate_via(device, "bottom")
    box("Metal2", gx - 0.15, RAIL_LEVEL - 0.2, gx + 0.15, gy + 0.145)
    points[rail].append(gx)
    current = UNITS[group] * 0.019
    bus = BUS_Y[drain]
    k_low, k_high = K_Y[k_net] - K_WIDTH.get(group, 0.3) / 2, K_Y[k_net] + K_WIDTH.get(group, 0.3) / 2
    for index in range(ng + 1):
        width = strip_width(current * (1 if index in (0, ng) else 2) / ng)
        if index % 2:
            cx = strip_metal(device, index, 2, width, None, bus + 3.9)
            vias(2, cx - width / 2, bus + 0.1, cx + width / 2, bus + 3.9)
            if width > 0.5:
                top = device.strips[index][3]
                box("Metal2", cx - 0.6, top + 0.25, cx + 0.6, bus + 3.9)
        else:
            cx = strip_metal(device, index, 4, width)
            box("Metal4", cx - width / 2, k_low, cx + width / 2, device.strips[index][3])
            vias(3, cx - width / 2, k_low, cx + width / 2, k_high)
            points[k_net].append(cx)


def pull_down(entry, x, line, rail, outer, points):
    device = mos("nmosHV", entry[3], 0.45, entry[4], x, S_BOTTOM)
    bar = gate_heads(device, "bottom")
    strip = device.strips[0 if outer < 0 else -1]
    ox, cy = (strip[0] + strip[2]) / 2 + 0.7 * outer, (bar[1] + bar[3]) / 2
    box("Metal1", min(ox - 0.145, bar[0]), bar[1], max(ox + 0.145, bar[2]), bar[3])
    box("Metal1", ox - 0.145, cy - 0.145, ox + 0.145, cy + 0.145)
    via(1, ox, cy)
    track = NX_Y[NX_NETS.index(line)]
    box("Metal2", ox - 0.15, track - 0.15, ox + 0.15, cy + 0.145)
    via(2, ox, track)
    points[line].append(ox)
    for index, strip in enumerate(device.strips):
        if index % 2:
            points[rail].append(strip_metal(device, index, 2, 0.30, RAIL_LEVEL - 0.2))
        else:
            box("Metal1", strip[0], strip[3], strip[2], TIE[0])


def source(entry, x, rail, points):
    w, ng = entry[5], entry[6]
    device = mos("pmosHV", w, 1, ng, x, P_TOP - w / ng)
    gate_heads(device, "top")
    for index, strip in enumerate(device.strips):
        if index % 2:
            points[rail].append(strip_metal(device, index, 2, 0.30, None, RAIL_LEVEL + 0.2))
        else:
            box("Metal1", strip[0], VCC_LINE[1], strip[2], strip[1])


def switch_row():
    """Blocks of pull-down, two switches | two switches, pull-down, with the
    sources under each half; returns the row's ends and the wire points."""
    plan, x = [], 0.0
    for entry in SHIFTERS:
        sw, pd, pm = entry[2] * 0.83 + 0.3, entry[4] * 0.83 + 0.3, entry[6] * 1.38 + 0.3
        left = x + 1.0
        middle = max(left + pd + 2 * sw + 2.0, left + pm) + 1.0
        right = max(middle + 2 * sw + 2.0, middle + pm - pd)
        plan.append((entry, left, [left + pd + 1.0, left + pd + sw + 2.0], [middle, middle + sw + 1.0],
                     right, middle))
        x = max(right + pd, middle + pm) + 1.0
    shift = -x / 2
    points = {net: [] for net in NX_NETS + K_NETS + [n for e in SHIFTERS for n in e[8]]}
    for entry, left, a, b, right, middle in plan:
        rail_a, rail_b = entry[8]
        pull_down(entry, left + shift, entry[7][0], rail_a, -1, points)
        pull_down(entry, right + shift, entry[7][1], rail_b, 1, points)
        for position, (drain, k_net) in zip(a, entry[9]):
            switch(entry, position + shift, drain, k_net, rail_a, points)
        for position, (drain, k_net) in zip(b, entry[10]):
            switch(entry, position + shift, drain, k_net, rail_b, points)
        source(entry, left + shift, rail_a, points)
        source(entry, middle + shift, rail_b, points)

        # block gap: tie up to the Metal4 strap
        gx = max(right + entry[4] * 0.83 + 0.3, middle + entry[6] * 1.38 + 0.3) + 1.0 + shift
        for level in (1, 2, 3):
            vias(level, gx - 0.5, TIE[0] - 0.1, gx + 0.5, TIE[1] + 0.1)
        for level in ("Metal2", "Metal3"):
            box(level, gx - 0.5, TIE[0] - 0.1, gx + 0.5, TIE[1] + 0.1)

    # hv rails, Metal2 and Metal3 along the taps
    for entry in SHIFTERS:
        for rail in entry[8]:
            xs = sorted(points[rail])
            for layer in ("Metal2", "Metal3"):
                box(layer, xs[0] - 0.3, RAIL_LEVEL - 0.2, xs[-1] + 0.3, RAIL_LEVEL + 0.2)
            placed = [xs[0]] + [x for x in xs[1:] if x - xs[0] > 0.45]
            for x in [x for i, x in enumerate(placed) if i == 0 or x - placed[i - 1] > 0.45]:
                via(2, x, RAIL_LEVEL)
            label("Metal3", rail, xs[0], RAIL_LEVEL)

    # shared tie, wells and lines along the row
    ends = (shift, -shift)
    ptap(ends[0], TIE[0], ends[1], TIE[1])
    box("Metal1", ends[0] - 1.6, TIE[0] - 0.1, ends[1] + 1.6, TIE[1] + 0.1)
    box("ThickGateOx", ends[0] - 1.5, S_BOTTOM - 0.9, ends[1] + 1.5, TIE[1] + 0.6)
    box("NWell", ends[0] - 1.2, VCC_LINE[1] - 1.3, ends[1] + 1.2, P_TOP + 1.0)
    box("ThickGateOx", ends[0] - 1.3, VCC_LINE[1] - 1.4, ends[1] + 1.3, P_TOP + 1.1)
    ntap(ends[0] - 0.5, VCC_LINE[1] - 0.6, ends[1] + 0.5, VCC_LINE[1] - 0.3)
    box("Metal1", NBP_X - 0.25, P_TOP + 0.18, ends[1], P_TOP + 0.34)
    box("Metal1", NBP_X - 0.145, P_TOP + 0.115, NBP_X + 0.145, P_TOP + 0.405)
    via(1, NBP_X, P_TOP + 0.26)
    return ends, points


# ---------------------------------------------------------------------------
# Code logic on vdd
# ---------------------------------------------------------------------------

LOGIC_X = X0 + 35.0          # bottom edge, away from E and F, near the side channel
Y_PT = BASE + 3.2            # pmos tops
Y_NB = BASE + 7.6            # nmos bottoms
VSS_LOW = (BASE + 12.0, BASE + 12.7)
LOGIC_TRACKS = {"ns": 0.9, "nsb": 1.45, "a": 2.0, "b": 2.55, "c": 3.1, "d": 3.65}
DRIVERS = {"6": (4.0, 1.0), "5": (3.0, 0.6), "4": (2.0, 0.3), "3": (2.0, 0.25),
           "2": (2.0, 0.25), "1": (2.0, 0.25), "0": (2.0, 0.25)}


def lv_mos(name, w, x, y, top):
    """lv device with its gate at x + 0.34 and its diffusion's bottom or top at y."""
    cell = kit_cell(name, w=f"{w:g}u", l="0.13u", ng="1")
    gate = cell.dbbox_per_layer(LAYOUT.layer(LAYERS["GatPoly"], 0))
    active = cell.dbbox_per_layer(LAYOUT.layer(LAYERS["Activ"], 0))
    return mos(name, w, 0.13, 1, x + 0.34 - gate.left, y - (active.top if top else active.bottom))


def logic_cells(group):
    """(kind, x, nmos w, pmos w, nets): inverter (gate, output), gate pair
    (nmos gate, pmos gate, left, right)."""
    if group == "s":
        return [("inv", 0.9, 0.5, 1.0, ("sign", "nsb")), ("inv", 2.5, 0.5, 1.0, ("nsb", "ns")),
                ("inv", 7.9, 4.0, 0.9, ("sign", "nlb")), ("inv", 9.5, 4.0, 0.9, ("nsb", "nl"))]
    n, p = DRIVERS[group]
    return [("inv", 0.9, 0.5, 1.0, ("b" + group, "nab")), ("tg", 3.0, 0.5, 1.0, ("nsb", "ns", "b" + group, "nt")),
            ("tg", 5.1, 0.5, 1.0, ("ns", "nsb", "nab", "nt")), ("inv", 6.7, 0.5, 1.0, ("nt", "nc")),
            ("inv", 8.3, n, p, ("nt", "nxb" + group)), ("inv", 9.9, n, p, ("nc", "nx" + group))]


def logic_group(group, x0, shared, outputs):
    points = {}

    def bar(x, net, contact_y):
        box("Metal1", x - 0.13, Y_PT + 0.25, x + 0.13, Y_NB - 0.25)
        box("Cont", x - 0.08, contact_y - 0.08, x + 0.08, contact_y + 0.08)
        points.setdefault(net, []).append(x)

    def jog(x, gate, y):
        box("GatPoly", x - 0.15, y - 0.15, gate[2], y + 0.15)

    for kind, dx, nw, pw, nets in logic_cells(group):
        xa = x0 + dx
        nmos = lv_mos("nmos", nw, xa, Y_NB, False)
        pmos = lv_mos("pmos", pw, xa, Y_PT, True)
        ngate, pgate = nmos.gates[0], pmos.gates[0]
        (ns, nd), (ps, pd) = nmos.strips, pmos.strips
        right = (min(nd[0], pd[0]), max(nd[2], pd[2]))
        centre = (right[0] + right[1]) / 2
        box("Metal1", right[0], pd[1], right[1], nd[3])
        box("Metal1", centre - 0.13, pd[3], centre + 0.13, nd[1])
        if kind == "inv":
            gate, out = nets
            box("GatPoly", ngate[0], pgate[3], ngate[2], ngate[1])
            jog(xa - 0.45, ngate, Y_PT + 2.2)
            bar(xa - 0.45, gate, Y_PT + 2.2)
            box("Metal1", ns[0], ns[3], ns[2], VSS_LOW[0] + 0.1)
            box("Metal1", ps[0], BASE + 0.6, ps[2], ps[1])
            points.setdefault(out, []).append(centre)
            if out in NX_NETS:
                oy = Y_NB + min(nw, 0.6) / 2
                box("Metal1", centre - 0.13, min(oy - 0.15, nd[1]), centre + 0.13, max(oy + 0.15, nd[3]))
                via(1, centre, oy)
                outputs[out] = (centre, oy)
        else:
            ngate_net, pgate_net, left_net, right_net = nets
            box("GatPoly", ngate[0], Y_NB - 0.7, ngate[2], ngate[1])
            box("GatPoly", pgate[0], pgate[3], pgate[2], Y_PT + 0.7)
            jog(xa - 0.45, ngate, Y_NB - 0.55)
            jog(xa - 0.95, pgate, Y_PT + 0.55)
            bar(xa - 0.45, ngate_net, Y_NB - 0.55)
            bar(xa - 0.95, pgate_net, Y_PT + 0.55)
            left = (ps[0] + ps[2]) / 2
            box("Metal1", ps[0], ps[1], ps[2], ns[3])
            box("Metal1", left - 0.13, pd[3], left + 0.13, nd[1])
            points.setdefault(left_net, []).append(left)
            points.setdefault(right_net, []).append(centre)

    # middle tracks: local ones in Metal2, ns and nsb across every group
    names = {"ns": "ns", "nsb": "nsb", "sign": "a", "b" + group: "a", "nab": "b", "nt": "c", "nc": "d"}
    for net, xs in points.items():
        if net not in names:
            continue
        y = Y_PT + LOGIC_TRACKS[names[net]]
        for x in xs:
            via(1, x, y)
        if net in ("ns", "nsb"):
            shared.setdefault(net, []).extend(xs)
        else:
            box("Metal2", min(xs) - 0.3, y - 0.15, max(xs) + 0.3, y + 0.15)

    # input from the bottom edge
    net = "sign" if group == "s" else "b" + group
    x, y = points[net][0], Y_PT + LOGIC_TRACKS["a"]
    box("Metal3", x - 0.2, BASE, x + 0.2, y + 0.15)
    via(2, x, y)
    label("Metal3", net, x, BASE + 0.5)


def code_logic():
    right = LOGIC_X + 8 * 12.5
    shared, outputs = {}, {}
    for index, group in enumerate("s6543210"):
        logic_group(group, LOGIC_X + 12.5 * index, shared, outputs)
    for net, xs in shared.items():
        y = Y_PT + LOGIC_TRACKS[net]
        box("Metal2", min(xs) - 0.3, y - 0.15, max(xs) + 0.3, y + 0.15)

    # vdd rail and well, vss tie up to the main rail
    box("Metal2", LOGIC_X - 0.6, BASE, right, BASE + 0.6)
    box("Metal1", LOGIC_X - 0.6, BASE + 0.05, right, BASE + 0.75)
    vias(1, LOGIC_X - 0.6, BASE + 0.05, right, BASE + 0.6)
    label("Metal2", "vdd", LOGIC_X, BASE + 0.3)
    box("NWell", LOGIC_X - 1.0, BASE + 0.05, right + 0.4, Y_PT + 0.45)
    ntap(LOGIC_X - 0.6, BASE + 0.3, right, BASE + 0.6)
    ptap(LOGIC_X - 0.6, VSS_LOW[0] + 0.2, right, VSS_LOW[0] + 0.5)
    box("Metal1", LOGIC_X - 2.6, VSS_LOW[0], right, VSS_LOW[1])
    box("Metal2", LOGIC_X - 2.6, VSS_LOW[0], LOGIC_X - 1.0, MAIN_VSS[1])
    vias(1, LOGIC_X - 2.6, VSS_LOW[0], LOGIC_X - 1.0, VSS_LOW[1])
    vias(2, LOGIC_X - 2.6, MAIN_VSS[0], LOGIC_X - 1.0, MAIN_VSS[1])
    return outputs


# ---------------------------------------------------------------------------
# DAC wiring and links to the core
# ---------------------------------------------------------------------------

# E and F carry up to 2 I0, 4.8 mA at fast: 4 um buses and stubs, 1.2 mA/um,
# 64 Via3 where a stub leaves its bus
LINKS = [("ep", -PLATE, "E"), ("fp", -HUB, "F"), ("en", PLATE, "E"), ("fn", HUB, "F")]


def dac():
    straps = sink_array()
    stack_top = bias_stack(straps)
    ends, points = switch_row()
    outputs = code_logic()

    # sink tracks below the array, cascode tracks above
    straps["idac"].append(BX + 0.5)
    for net in SINK_NETS:
        xs = straps[net]
        box("Metal3", min(xs) - 0.3, S_Y[net] - 0.15, max(xs) + 0.3, S_Y[net] + 0.15)
        label("Metal3", net, xs[0], S_Y[net])
    for net in K_NETS:
        xs, half = straps[net] + points[net], K_WIDTH.get(net[1], 0.3) / 2
        box("Metal3", min(xs) - max(half, 0.3), K_Y[net] - half, max(xs) + max(half, 0.3), K_Y[net] + half)
        label("Metal3", net, xs[0], K_Y[net])

    # idac up the left edge
    box("Metal4", BX + 0.2, BASE, BX + 0.8, S_Y["idac"] + 0.15)
    via(3, BX + 0.5, S_Y["idac"])
    label("Metal4", "idac", BX + 0.5, BASE + 0.5)

    # 1.2 V lines the long way: up from the logic, along its edge, up the
    # side channel and back along the row to each pull-down gate
    for index, net in enumerate(NX_NETS):
        (ox, oy), y, side = outputs[net], OUT_Y[index], ends[1] + 1.2 + 0.6 * index
        box("Metal2", ox - 0.15, oy - 0.25, ox + 0.15, y + 0.15)
        box("Metal3", ox - 0.15, y - 0.15, side + 0.15, y + 0.15)
        box("Metal2", side - 0.15, y - 0.15, side + 0.15, NX_Y[index] + 0.15)
        box("Metal3", min(points[net]) - 0.15, NX_Y[index] - 0.15, side + 0.15, NX_Y[index] + 0.15)
        for x, level_y in ((ox, y), (side, y), (side, NX_Y[index])):
            via(2, x, level_y)

    # vss: main rail, edge straps, the switch row's tie strap
    box("Metal3", LEFT_STRAP[0], MAIN_VSS[0], RIGHT_STRAP[1], MAIN_VSS[1])
    label("Metal3", "vss", 0.0, MAIN_VSS[0] + 0.3)
    box("Metal4", LEFT_STRAP[0], TIE_STRAP[0], RIGHT_STRAP[1], TIE_STRAP[1])
    for x1, x2 in (LEFT_STRAP, RIGHT_STRAP):
        box("Metal4", x1, MAIN_VSS[0], x2, TIE_STRAP[1])
        vias(3, x1, MAIN_VSS[0], x2, MAIN_VSS[1])

    # vcc: the sources' line and the bias stack's tie, up to the core's rail
    box("Metal1", -105.5, VCC_LINE[0], ends[1] + 0.5, VCC_LINE[1])
    box("Metal1", -105.5, stack_top - 0.4, BX + 1.0, stack_top + 0.4)
    label("Metal1", "vcc", ends[0], (VCC_LINE[0] + VCC_LINE[1]) / 2)
    stack(-104.0, (VCC_LINE[0] + VCC_LINE[1]) / 2, "Metal1", "TopMetal2", 6, 6)
    stack(-104.0, stack_top, "Metal1", "TopMetal2", 2, 2)
    box("TopMetal2", -106.0, stack_top - 1.0, -102.0, RAIL_Y + 6.0)

    # E and F buses, and their stubs up to the core's hubs and plates
    for net, x, kind in LINKS:
        bus = BUS_Y[net]
        box("Metal3", -75.5, bus, 75.5, bus + 4.0)
        label("Metal3", net, x, bus + 2.0)
        vias(3, x - 2.0, bus, x + 2.0, bus + 4.0)
        if kind == "E":
            box("Metal4", x - 2.0, bus, x + 2.0, SHIFT_Y + 11.0)
            stack(x, SHIFT_Y + 10.0, "Metal4", "Metal5", 4, 4)
        else:
            box("Metal4", x - 2.0, bus, x + 2.0, -4.0)
            vias(3, x - 2.0, -6.0, x + 2.0, -4.0)
            box("Metal3", x - 2.0, -6.0, x + 2.0, SHIFT_Y - 0.5)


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
        TOP.add(gdstk.Reference(cells[key], origin, rotation=turns * 1.5707963267948966,
                                x_reflection=mirror))
    library = gdstk.Library("threshold_stage")
    library.add(TOP, *TOP.dependencies(True))
    library.write_gds(str(OUTPUT))


if __name__ == "__main__":
    main()
