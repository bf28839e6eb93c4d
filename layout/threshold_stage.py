#!/usr/bin/env python3
# ===========================================================================
# threshold_stage.py       Layout of the threshold stage
# ===========================================================================

import os
import sys
from pathlib import Path

KLAYOUT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path += [str(KLAYOUT), str(KLAYOUT / "pycell4klayout-api" / "source" / "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "build" / "gds" / "threshold_stage.gds"

# ---------------------------------------------------------------------------
# Layers
# ---------------------------------------------------------------------------

LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "pSD":       (14, 0),
    "ThickGateOx": (44, 0),
    "Metal1":    (8, 0),
    "Via1":      (19, 0),
    "Metal2":    (10, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2":   (133, 0),
    "TopMetal2": (134, 0),
}
# DC current limits from the SG13G2 Process Specification, Rev. 1.2, section
# 2.15 (Maximum Current Densities), used for every wide wire below:
#   Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, TopMetal1 15 mA/um,
#   TopMetal2 16 mA/um, Via1 to Via4 0.4 mA and TopVia1 1.4 mA a via.
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
TEXT = 25


# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

class Canvas:
    """One cell of a layout with the kit's devices and plain shapes."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.devices = {}

    def layer(self, name, datatype=None):
        number, purpose = LAYERS[name]
        return self.layout.layer(number, purpose if datatype is None else datatype)

    def rect(self, layer, x1, y1, x2, y2):
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layer(layer)).insert(box)

    def hwire(self, layer, x1, x2, y, width):
        self.rect(layer, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width):
        self.rect(layer, x - width / 2, y1, x + width / 2, y2)

    def label(self, layer, name, x, y):
        text = pya.DText(name, pya.DTrans(pya.DVector(x, y)))
        self.cell.shapes(self.layer(layer, TEXT)).insert(text)

    def device(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.devices:
            self.devices[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.devices[key]

    def place(self, cell, x, y, mirror=False, rotation=0):
        trans = pya.DCplxTrans(1, rotation, mirror, pya.DVector(x, y))
        return self.cell.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def via(self, x, y, bottom, top, columns=1, rows=1):
        """Via stack centred on (x, y); TopVia arrays follow the same counts."""
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}
        lower, upper = METALS.index(bottom), METALS.index(top)
        if upper >= METALS.index("TopMetal1") > lower:
            params.update(vt1_columns=max(1, columns // 2), vt1_rows=max(1, rows // 2))
        if upper == METALS.index("TopMetal2"):
            params.update(vt2_columns=max(1, columns // 3), vt2_rows=max(1, rows // 3))
        self.place(self.device("via_stack", **params), x, y)

        # pads against the minimum metal areas of a lone via
        half_x, half_y = max(0.21, columns * 0.205), max(0.21, rows * 0.205)
        for name in METALS[lower:min(upper, 4) + 1]:
            self.rect(name, x - half_x, y - half_y, x + half_x, y + half_y)


class Side:
    """A canvas seen from the centre line: u grows away from it on both
    sides, and every device of the P side is the mirror of the N side's."""

    def __init__(self, canvas, sign):
        self.canvas, self.sign, self.layout = canvas, sign, canvas.layout

    def rect(self, layer, u1, y1, u2, y2):
        self.canvas.rect(layer, self.sign * u1, y1, self.sign * u2, y2)

    def hwire(self, layer, u1, u2, y, width):
        self.rect(layer, u1, y - width / 2, u2, y + width / 2)

    def vwire(self, layer, u, y1, y2, width):
        self.rect(layer, u - width / 2, y1, u + width / 2, y2)

    def label(self, layer, name, u, y):
        self.canvas.label(layer, name, self.sign * u, y)

    def device(self, name, **params):
        return self.canvas.device(name, **params)

    def place(self, cell, u, y, rotation=0):
        if self.sign > 0:
            return self.canvas.place(cell, u, y, rotation=rotation)
        return self.canvas.place(cell, -u, y, mirror=True, rotation=180 - rotation)

    def via(self, u, y, bottom, top, columns=1, rows=1):
        self.canvas.via(self.sign * u, y, bottom, top, columns, rows)


def new_layout():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def write(layout, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)


# ---------------------------------------------------------------------------
# Devices with their own wiring
# ---------------------------------------------------------------------------

def strips(cell, layout):
    """x centres of the source and drain Metal1 strips of a MOS PCell."""
    metal = layout.layer(*LAYERS["Metal1"])
    centres = set()
    for shape in cell.each_shape(metal):
        box = shape.dbbox()
        centres.add(round(box.center().x, 3))
    return sorted(centres)


def mos(canvas, x, y, w, l, ng, bus=1.0, gate_side="left"):
    """hv nmos of ng fingers at (x, y) with a gate bar and contact above it,
    a drain bus above and a source bus below, both on Metal1.

    Returns the drain and source bus boxes and the gate pad centre."""
    finger = w / ng
    cell = canvas.device("nmosHV", w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
    canvas.place(cell, x, y)
    xs = [x + centre for centre in strips(cell, canvas.layout)]
    top = y + finger

    # gate bar and its contact beyond the first or last finger
    left, right = xs[0] + 0.11, xs[-1] - 0.11
    if gate_side == "left":
        pad = xs[0] - 0.9
        canvas.rect("GatPoly", pad - 0.25, top + 0.1, right, top + 0.5)
    else:
        pad = xs[-1] + 0.9
        canvas.rect("GatPoly", left, top + 0.1, pad + 0.25, top + 0.5)
    canvas.rect("Cont", pad - 0.08, top + 0.22, pad + 0.08, top + 0.38)
    canvas.rect("Metal1", pad - 0.15, top + 0.12, pad + 0.15, top + 0.48)
    canvas.rect("ThickGateOx", min(xs[0], pad) - 0.6, y - 0.52, max(xs[-1], pad) + 0.6, top + 0.85)

    # drains up over the gate bar, sources down
    drain = (xs[1] - 0.08, top + 0.9, xs[-2 if ng % 2 == 0 else -1] + 0.08, top + 0.9 + bus)
    source = (xs[0] - 0.08, y - 0.6 - bus, xs[-1 if ng % 2 == 0 else -2] + 0.08, y - 0.6)
    for index, centre in enumerate(xs):
        if index % 2:
            canvas.rect("Metal1", centre - 0.08, top, centre + 0.08, drain[1])
        else:
            canvas.rect("Metal1", centre - 0.08, source[3], centre + 0.08, y)
    canvas.rect("Metal1", *drain)
    canvas.rect("Metal1", *source)
    return drain, source, (pad, top + 0.3)


def ptap(canvas, x1, y1, x2, y2):
    """Substrate tie over a box, contacts on a 0.36 um grid."""
    canvas.rect("Activ", x1, y1, x2, y2)
    canvas.rect("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    canvas.rect("Metal1", x1, y1, x2, y2)
    columns = int((x2 - x1 - 0.30) // 0.36) + 1
    rows = int((y2 - y1 - 0.30) // 0.36) + 1
    x0 = (x1 + x2) / 2 - (columns - 1) * 0.18
    y0 = (y1 + y2) / 2 - (rows - 1) * 0.18
    for column in range(columns):
        for row in range(rows):
            cx, cy = x0 + column * 0.36, y0 + row * 0.36
            canvas.rect("Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)


# ---------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------

# Heights in um above the DAC part's top edge, which sits at y = 0.
TAIL_Y      = 12.0           # tail and cascode-bias sources
DEGEN_Y     = 27.0           # degeneration across the centre line
PAIR_Y      = 33.0           # input pair, then cascode, then loads
CASCODE_Y   = 42.0
LOAD_Y      = 48.0
SHIFT_Y     = 12.0           # shift resistor, F at the bottom
FOLLOWER_Y  = 86.0
FEED_Y      = 94.0           # collector feed resistor
RAIL_Y      = 160.0          # vcc rail, TopMetal2

PAIR_U      = 20.0           # npn origins, distance from the centre line
FOLLOWER_U  = 72.075
TAIL_U      = 8.0
SHIFT_U     = 70.0
NPN_CENTRE  = 0.925          # emitter centre of an Nx=2 cell over its origin


def npn(side, u, y):
    """Nx=2 npn13G2 at (u, y); returns its emitter centre. Collector strip on
    top, base strip below, emitter on Metal2 between them."""
    side.place(side.device("npn13G2", Nx=2), u, y)
    return u + NPN_CENTRE, y


def half(side):
    """One side of the signal path; the other side is its mirror."""
    p_side = side.sign < 0

    # follower, Nx=2, with its collector feed above and shift below
    fu, fy = npn(side, FOLLOWER_U, FOLLOWER_Y)
    side.place(side.device("rsil", w="6u", l="67.5u"), SHIFT_U, SHIFT_Y)
    side.place(side.device("rsil", w="6u", l="60u"), SHIFT_U, FEED_Y)
    centre = SHIFT_U + 3.0

    # emitter hub: shift resistor's E head, follower emitter, DAC E wire
    # 4.2 mA: 13 x 2 vias a layer at 0.16 mA each against 0.4 mA
    head = SHIFT_Y + 67.5
    side.rect("Metal1", SHIFT_U + 0.02, head + 0.07, SHIFT_U + 5.98, head + 1.6)
    side.rect("Metal2", SHIFT_U, head + 0.07, SHIFT_U + 6.0, fy + 0.77)
    side.via(centre, head + 0.9, "Metal1", "Metal5", 13, 2)

    # base on the outer end, a via stack for the input port
    side.rect("Metal1", fu - 1.9, fy - 1.26, fu + 6.0, fy - 1.02)
    side.rect("Metal1", fu + 4.5, fy - 2.3, fu + 6.0, fy - 1.02)
    side.via(fu + 5.25, fy - 1.7, "Metal1", "Metal3", 2, 2)
    side.label("Metal3", "inp" if p_side else "inn", fu + 5.25, fy - 1.7)

    # collector up to the feed resistor, 6 um of Metal1: 0.70 mA/um against 1
    side.rect("Metal1", SHIFT_U, fy + 1.02, SHIFT_U + 6.0, FEED_Y - 0.07)
    side.via(centre, fy + 3.6, "Metal1", "Metal5", 12, 2)

    # F hub: shift resistor's F head to Metal3
    side.rect("Metal1", SHIFT_U + 0.02, SHIFT_Y - 1.6, SHIFT_U + 5.98, SHIFT_Y - 0.07)
    side.via(centre, SHIFT_Y - 0.9, "Metal1", "Metal3", 13, 2)

    # feed resistor to the vcc rail
    top = FEED_Y + 60.0
    side.rect("Metal1", SHIFT_U + 0.02, top + 0.07, SHIFT_U + 5.98, top + 1.6)
    side.via(centre, top + 0.9, "Metal1", "TopMetal2", 12, 2)
    side.rect("TopMetal2", SHIFT_U, top - 0.5, SHIFT_U + 6.0, RAIL_Y)

    # shift bypass over the shift resistor, bottom plate on E
    # Both plates sit over their own resistor's nets, so the overlap adds
    # nothing between unrelated nodes.
    cap_u, cap_y = SHIFT_U - 14.0, SHIFT_Y + 8.0
    side.place(side.device("cmim", w="44.7u", l="44.7u"), cap_u, cap_y)
    side.rect("Metal5", SHIFT_U, cap_y + 44.0, SHIFT_U + 6.0, head + 1.6)
    side.via(centre, cap_y + 1.5, "TopMetal1", "TopMetal2", 1, 1)
    side.rect("TopMetal2", centre - 1.0, SHIFT_Y - 1.8, centre + 1.0, cap_y + 2.5)
    side.via(centre, SHIFT_Y - 0.9, "Metal3", "TopMetal2", 2, 2)

    # collector bypass over the feed resistor, bottom plate on the collector
    bypass_y = FEED_Y + 6.0
    side.place(side.device("cmim", w="25.8u", l="25.8u"), SHIFT_U - 10.0, bypass_y)
    side.rect("Metal5", SHIFT_U, fy + 2.5, SHIFT_U + 6.0, bypass_y + 1.0)
    side.via(SHIFT_U - 10.0 + 12.9, bypass_y + 24.0, "TopMetal1", "TopMetal2", 1, 1)
    side.rect("TopMetal2", SHIFT_U - 1.0, bypass_y + 22.5, SHIFT_U + 6.0, top)

    # F to the pair base, Metal3
    side.vwire("Metal3", centre, SHIFT_Y - 1.6, DEGEN_Y + 3.5, 2.0)
    bu = PAIR_U + NPN_CENTRE
    side.hwire("Metal3", bu + 2.5, centre + 1.0, DEGEN_Y + 3.5, 2.0)

    # input pair and cascode, one over the other
    npn(side, PAIR_U, PAIR_Y)
    npn(side, PAIR_U, CASCODE_Y)

    # pair base from below its strip, out of the way of the emitter's Metal2
    side.rect("Metal1", bu - 1.9, PAIR_Y - 1.26, bu + 4.5, PAIR_Y - 1.02)
    side.rect("Metal1", bu + 2.6, PAIR_Y - 2.4, bu + 4.5, PAIR_Y - 1.02)
    side.via(bu + 3.55, PAIR_Y - 1.75, "Metal1", "Metal3", 2, 2)

    # pair collector to cascode emitter
    side.rect("Metal2", bu - 1.85, PAIR_Y + 1.02, bu + 1.85, CASCODE_Y + 0.77)
    side.via(bu, PAIR_Y + 1.24, "Metal1", "Metal2", 8, 1)

    # cascode base from below its strip, to the ncas line
    side.rect("Metal1", bu - 4.4, CASCODE_Y - 1.26, bu + 1.9, CASCODE_Y - 1.02)
    side.rect("Metal1", bu - 4.4, CASCODE_Y - 2.1, bu - 2.6, CASCODE_Y - 1.02)
    side.via(bu - 3.5, CASCODE_Y - 1.56, "Metal1", "Metal3", 2, 2)
    side.hwire("Metal3", 0.0, bu - 3.0, CASCODE_Y - 1.56, 0.8)

    # cascode collector to the load, 3.7 um of Metal1 at 1.5 mA: 0.41 mA/um
    load_u = bu - 1.5
    side.place(side.device("rsil", w="3u", l="56u"), load_u, LOAD_Y)
    side.rect("Metal1", bu - 1.85, CASCODE_Y + 1.02, bu + 1.85, LOAD_Y - 0.07)
    side.via(bu, LOAD_Y - 1.8, "Metal1", "Metal3", 6, 2)
    side.label("Metal3", "outn" if p_side else "outp", bu, LOAD_Y - 1.8)

    # load to the vcc rail through a TopMetal2 strap
    side.rect("Metal1", load_u + 0.02, LOAD_Y + 56.07, load_u + 2.98, LOAD_Y + 57.4)
    side.via(bu, LOAD_Y + 56.8, "Metal1", "TopMetal2", 6, 2)
    side.rect("TopMetal2", bu - 2.0, LOAD_Y + 55.5, bu + 2.0, RAIL_Y)

    # tail, 30 fingers of 10 um; drain bus 2 um: 0.75 mA/um at the tap
    drain, source, gate = mos(side, TAIL_U, TAIL_Y, 300, 1, 30, bus=2.0)
    side.rect("Metal2", bu - 1.85, drain[1], bu + 1.85, PAIR_Y - 0.785)
    side.via(bu, (drain[1] + drain[3]) / 2, "Metal1", "Metal2", 8, 3)
    side.via(gate[0], gate[1], "Metal1", "Metal2", 1, 1)
    side.via((source[0] + source[2]) / 2, (source[1] + source[3]) / 2, "Metal1", "Metal2", 40, 2)
    ptap(side, source[0], source[1] - 1.8, source[2], source[1] - 0.6)
    side.rect("Metal1", source[0], source[1] - 1.0, source[2], source[1])


def degeneration_end(side):
    """Degeneration head and peaking resistor on one side, both on dp."""
    bu = PAIR_U + NPN_CENTRE
    head = RDG_HALF
    side.rect("Metal1", head + 0.07, DEGEN_Y - 0.98, bu - 0.8, DEGEN_Y + 0.98)
    side.rect("Metal1", PEAK_U + 0.02, DEGEN_Y + 1.4, bu - 0.8, DEGEN_Y + 2.0)
    side.rect("Metal1", bu - 1.8, DEGEN_Y - 0.98, bu - 0.8, DEGEN_Y + 2.0)
    side.via(bu - 1.3, DEGEN_Y, "Metal1", "Metal2", 1, 4)

    # rppd, w=2u l=1u, dp at its lower head
    side.place(side.device("rppd", w="2u", l="1u"), PEAK_U, PEAK_Y)
    side.rect("Metal1", PEAK_U + 0.02, DEGEN_Y + 1.4, PEAK_U + 1.98, PEAK_Y - 0.13)


RDG_HALF    = 16.6           # half the degeneration length
PEAK_U      = 12.0
PEAK_Y      = 30.0


def centre(canvas):
    """Devices on the centre line: degeneration, peaking capacitor, cascode
    bias, and the rails."""
    for sign in (-1, 1):
        degeneration_end(Side(canvas, sign))
    canvas.place(canvas.device("rsil", w="2u", l="33.2u"), RDG_HALF, DEGEN_Y - 1.0, rotation=90)

    # peaking capacitor over the tails, top plate to pkp through TopMetal2
    cap = 18.2
    canvas.place(canvas.device("cmim", w="18.2u", l="18.2u"), -cap / 2, 4.0)
    top_head = PEAK_Y + 1.28
    canvas.via(-PEAK_U - 1.0, top_head, "Metal1", "TopMetal2", 3, 1)
    canvas.rect("TopMetal2", -PEAK_U - 2.0, 16.0, -PEAK_U, top_head + 1.0)
    canvas.rect("TopMetal2", -PEAK_U - 2.0, 16.0, -4.0, 18.0)
    canvas.via(-5.0, 17.0, "TopMetal1", "TopMetal2", 1, 1)
    canvas.via(PEAK_U + 1.0, top_head, "Metal1", "Metal5", 3, 1)
    canvas.rect("Metal5", cap / 2 - 1.0, 18.0, PEAK_U + 2.0, top_head + 0.5)

    # cascode bias sink, 5 fingers of 10 um, and its drain to ncas
    drain, source, gate = mos(canvas, -3.6, TAIL_Y, 50, 1, 5, bus=2.0)
    canvas.via(gate[0], gate[1], "Metal1", "Metal2", 1, 1)
    canvas.hwire("Metal2", -TAIL_U + 0.4, TAIL_U - 0.4, gate[1], 0.4)
    canvas.via((drain[0] + drain[2]) / 2, (drain[1] + drain[3]) / 2, "Metal1", "Metal3", 3, 2)
    canvas.via((source[0] + source[2]) / 2, (source[1] + source[3]) / 2, "Metal1", "Metal2", 8, 2)
    ptap(canvas, source[0], source[1] - 1.8, source[2], source[1] - 0.6)
    canvas.rect("Metal1", source[0], source[1] - 1.0, source[2], source[1])
    canvas.label("Metal2", "ib", 0.0, gate[1])

    # cascode base resistor, 0.5 x 129.6 um, up the centre line to the rail
    canvas.place(canvas.device("rsil", w="0.5u", l="129.6u"), -0.25, BIAS_Y)
    canvas.via(0.0, BIAS_Y - 0.2, "Metal1", "Metal3", 1, 1)
    canvas.vwire("Metal3", 0.0, (drain[1] + drain[3]) / 2, CASCODE_Y - 1.0, 0.8)
    canvas.via(0.0, BIAS_Y + 129.8, "Metal1", "TopMetal2", 1, 1)

    # cascode base capacitor to vcc, bottom plate reached from the ncas line
    canvas.place(canvas.device("cmim", w="25.8u", l="25.8u"), -12.9, CCB_Y)
    canvas.vwire("Metal3", 0.0, CASCODE_Y - 1.0, CCB_Y - 1.5, 0.8)
    canvas.via(0.0, CCB_Y - 2.0, "Metal3", "Metal5", 2, 2)
    canvas.vwire("Metal5", 0.0, CCB_Y - 2.5, CCB_Y + 1.0, 1.0)
    canvas.via(0.0, CCB_Y + 24.0, "TopMetal1", "TopMetal2", 1, 1)
    canvas.vwire("TopMetal2", 0.0, CCB_Y + 23.0, RAIL_Y, 2.0)

    # rails: vcc on TopMetal2 over the top, vss on Metal2 along the sources
    canvas.rect("TopMetal2", -RAIL_HALF, RAIL_Y, RAIL_HALF, RAIL_Y + 6.0)
    canvas.label("TopMetal2", "vcc", 0.0, RAIL_Y + 3.0)
    canvas.rect("Metal2", -TAIL_U - 43.0, source[1] + 0.2, TAIL_U + 43.0, source[3] - 0.2)
    canvas.label("Metal2", "vss", 0.0, (source[1] + source[3]) / 2)


BIAS_Y      = 30.0           # cascode base resistor, bottom head
CCB_Y       = 120.0
RAIL_HALF   = 104.0


# ---------------------------------------------------------------------------
# DAC part: size and pins
# ---------------------------------------------------------------------------

# Cell origin at the lower left corner, boxes in um as (x0, y0, x1, y1).
# draw_dac() refuses to return a drawing that has moved from these.
DAC_SIZE = (169.56, 198.88)
DAC_CENTRE_X = 78.38
DAC_PINS = {
    "fp":   ("Metal4", (18.9, 193.88, 22.9, 198.88)),
    "ep":   ("Metal4", (23.9, 189.28, 27.9, 198.88)),
    "en":   ("Metal4", (135.86, 189.28, 139.86, 198.88)),
    "fn":   ("Metal4", (140.86, 193.88, 144.86, 198.88)),
    "idac": ("Metal4", (0.2, 0.0, 0.8, 1.0)),
    "sign": ("Metal3", (1.75, 0.0, 2.15, 1.0)),
    "b6":   ("Metal3", (37.47, 0.0, 37.87, 1.0)),
    "b5":   ("Metal3", (56.63, 0.0, 57.03, 1.0)),
    "b4":   ("Metal3", (70.43, 0.0, 70.83, 1.0)),
    "b3":   ("Metal3", (83.43, 0.0, 83.83, 1.0)),
    "b2":   ("Metal3", (96.43, 0.0, 96.83, 1.0)),
    "b1":   ("Metal3", (109.43, 0.0, 109.83, 1.0)),
    "b0":   ("Metal3", (122.43, 0.0, 122.83, 1.0)),
    "vdd":  ("Metal2", (0.9, 0.0, 135.18, 0.6)),
    "vcc":  ("Metal3", (0.0, 62.42, 156.76, 64.42)),
    "vss":  ("Metal3", (0.0, 65.02, 156.76, 71.02)),
}

# ---------------------------------------------------------------------------
# Layers and rules
# ---------------------------------------------------------------------------

DAC_LAYERS = {
    "Activ": (1, 0),    "GatPoly": (5, 0),  "Cont": (6, 0),
    "Metal1": (8, 0),   "Via1": (19, 0),    "Metal2": (10, 0),
    "Via2": (29, 0),    "Metal3": (30, 0),  "Via3": (49, 0),
    "Metal4": (50, 0),  "pSD": (14, 0),     "NWell": (31, 0),
    "ThickGateOx": (44, 0),
}
DAC_TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25),
            "Metal4": (50, 25)}

DAC_VIA_SIZE  = 0.19
DAC_VIA_SPACE = 0.29        # array spacing (V1.b1), used everywhere
DAC_CONT_SIZE = 0.16


def dac_snap(value):
    return round(value / 0.005) * 0.005


# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

class DacDevice:
    """A kit PCell placed in the cell, with its terminals in cell coordinates."""

    def __init__(self, canvas, master, trans):
        self.canvas = canvas
        self.trans = trans
        layout = canvas.layout
        active = layout.layer(*DAC_LAYERS["Activ"])
        metal1 = layout.layer(*DAC_LAYERS["Metal1"])
        poly = layout.layer(*DAC_LAYERS["GatPoly"])
        boxes = lambda index: sorted({s.dbbox() for s in master.each_shape(index)
                                      if not s.is_text()}, key=lambda b: (b.left, b.bottom))
        self.local_active = max(boxes(active), key=lambda b: b.area())
        self.local_extent = pya.DBox()
        for box in boxes(active):
            self.local_extent += box
        self.local_strips = boxes(metal1)
        self.local_gates = boxes(poly)
        self.strips = [trans * b for b in self.local_strips]
        self.gates = [trans * b for b in self.local_gates]
        self.active = trans * self.local_active
        self.extent = trans * self.local_extent

    def local(self, layer, x0, y0, x1, y1):
        box = self.trans * pya.DBox(x0, y0, x1, y1)
        self.canvas.box(layer, box.left, box.bottom, box.right, box.top)
        return box

    def gate_contacts(self, side="bottom", bar=True):
        """Poly heads with contacts beyond the active edge, joined by Metal1.

        The contact sits 0.18 beyond the active edge so that its Metal1 keeps
        0.18 from the source and drain strips, which end at that edge.
        """
        act = self.local_active
        sign = -1 if side == "bottom" else 1
        edge = act.bottom if side == "bottom" else act.top
        heads = []
        for gate in self.local_gates:
            centre = (gate.left + gate.right) / 2
            half = max(gate.width(), 0.30) / 2
            near, far = edge + sign * 0.14, edge + sign * 0.41
            self.local("GatPoly", centre - half, min(near, far), centre + half, max(near, far))
            self.local("GatPoly", gate.left, min(edge, far), gate.right, max(edge, far))
            c0, c1 = edge + sign * 0.18, edge + sign * 0.34
            self.local("Cont", centre - 0.08, min(c0, c1), centre + 0.08, max(c0, c1))
            heads.append(self.local("Metal1", centre - 0.13, min(c0, c1), centre + 0.13, max(c0, c1)))
        if bar and len(self.local_gates) > 1:
            first, last = self.local_gates[0], self.local_gates[-1]
            c0, c1 = edge + sign * 0.18, edge + sign * 0.34
            self.local("Metal1", (first.left + first.right) / 2 - 0.13, min(c0, c1),
                       (last.left + last.right) / 2 + 0.13, max(c0, c1))
        box = heads[0]
        for head in heads[1:]:
            box = box + head
        return box


class DacCanvas:
    """Shapes, vias, kit devices and labels of one cell."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*pair) for name, pair in DAC_LAYERS.items()}
        self.text_index = {name: layout.layer(*pair) for name, pair in DAC_TEXT.items()}
        self.masters = {}

    def box(self, layer, x0, y0, x1, y1):
        box = pya.DBox(dac_snap(min(x0, x1)), dac_snap(min(y0, y1)), dac_snap(max(x0, x1)), dac_snap(max(y0, y1)))
        self.cell.shapes(self.index[layer]).insert(box)
        return box

    def label(self, layer, text, x, y):
        self.cell.shapes(self.text_index[layer]).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))

    def master(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.masters:
            self.masters[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.masters[key]

    def device(self, name, x, y, rotation=0, mirror=False, **params):
        master = self.master(name, **params)
        trans = pya.DTrans(rotation, mirror, pya.DVector(x, y))
        self.cell.insert(pya.DCellInstArray(master.cell_index(), trans))
        return DacDevice(self, master, trans)

    def mos(self, kind, w, l, ng, x, y, rotation=0, mirror=False):
        return self.device(kind, x, y, rotation, mirror,
                           w=f"{w:g}u", l=f"{l:g}u", ng=ng)

    def mos_at(self, kind, w, l, ng, gate_x, y, align="bottom"):
        """A device whose first gate starts at gate_x, its diffusion ending at y."""
        probe = DacDevice(self, self.master(kind, w=f"{w:g}u", l=f"{l:g}u", ng=ng), pya.DTrans())
        dx = gate_x - probe.local_gates[0].left
        dy = y - (probe.local_extent.bottom if align == "bottom" else probe.local_extent.top)
        return self.mos(kind, w, l, ng, dac_snap(dx), dac_snap(dy))

    def ptap(self, x0, y0, x1, y1):
        """Substrate tie strip, drawn as the kit's ptap1 PCell."""
        return self.device("ptap1", x0, y0, w=f"{dac_snap(x1 - x0):g}u", l=f"{dac_snap(y1 - y0):g}u")

    def ntap(self, x0, y0, x1, y1):
        """Well tie strip inside an NWell that the caller draws."""
        self.box("Activ", x0, y0, x1, y1)
        self.contacts(x0, y0, x1, y1)
        self.box("Metal1", x0 + 0.02, y0 + 0.02, x1 - 0.02, y1 - 0.02)

    def contacts(self, x0, y0, x1, y1, margin=0.07):
        """A row or array of contacts inside a diffusion or poly box."""
        pitch = DAC_CONT_SIZE + 0.20
        for cx in self._fill(x0 + margin, x1 - margin, DAC_CONT_SIZE, pitch):
            for cy in self._fill(y0 + margin, y1 - margin, DAC_CONT_SIZE, pitch):
                self.box("Cont", cx, cy, cx + DAC_CONT_SIZE, cy + DAC_CONT_SIZE)

    def vias(self, level, x0, y0, x1, y1):
        """Via array of Via<level> filling a box that both metals enclose by 0.05."""
        name = f"Via{level}"
        pitch = DAC_VIA_SIZE + DAC_VIA_SPACE
        xs = self._fill(x0 + 0.05, x1 - 0.05, DAC_VIA_SIZE, pitch)
        ys = self._fill(y0 + 0.05, y1 - 0.05, DAC_VIA_SIZE, pitch)
        if not xs or not ys:
            raise ValueError(f"no room for {name} in {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f}")
        for vx in xs:
            for vy in ys:
                self.box(name, vx, vy, vx + DAC_VIA_SIZE, vy + DAC_VIA_SIZE)
        return len(xs) * len(ys)

    def via(self, level, x, y):
        """One via centred on (x, y)."""
        half = DAC_VIA_SIZE / 2
        self.box(f"Via{level}", x - half, y - half, x + half, y + half)

    @staticmethod
    def _fill(start, stop, size, pitch):
        span = stop - start
        if span < size - 1e-6:
            return []
        count = int((span - size) / pitch + 1e-6) + 1
        used = size + (count - 1) * pitch
        first = start + (span - used) / 2
        return [dac_snap(first + i * pitch) for i in range(count)]

    def strip_metal(self, device, index, top=2, width=0.26, y0=None, y1=None):
        """Metal1 to Metal<top> over one source or drain strip, vias along it."""
        strip = device.strips[index]
        cx = (strip.left + strip.right) / 2
        lo = strip.bottom if y0 is None else y0
        hi = strip.top if y1 is None else y1
        self.box("Metal1", cx - max(width, 0.26) / 2, strip.bottom, cx + max(width, 0.26) / 2, strip.top)
        for level in range(1, top):
            self.box(f"Metal{level + 1}", cx - width / 2, lo, cx + width / 2, hi)
            self.vias(level, cx - width / 2, max(lo, strip.bottom), cx + width / 2, min(hi, strip.top))
        return cx

    def gate_via(self, device, side="bottom", drop=0.30):
        """Via1 on a widened end of the gate bar, returned as its centre."""
        bar = device.gate_contacts(side)
        cx = (bar.left + bar.right) / 2
        if side == "bottom":
            cy = bar.bottom - drop + 0.095
            self.box("Metal1", cx - 0.145, cy - 0.145, cx + 0.145, bar.top)
        else:
            cy = bar.top + drop - 0.095
            self.box("Metal1", cx - 0.145, bar.bottom, cx + 0.145, cy + 0.145)
        self.via(1, cx, cy)
        return cx, cy


# ---------------------------------------------------------------------------
# Sink array geometry
# ---------------------------------------------------------------------------

# A unit is the mirror device (3.14u/1u) under its cascode (3.14u/0.5u) on one
# diffusion, turned so that the gates run along the row. Offsets below are
# from the bottom of a unit's diffusion, for a row that is not mirrored.
DAC_UNIT_W      = 3.14
DAC_UNIT_GAP    = 0.60
DAC_COLUMN      = DAC_UNIT_W + DAC_UNIT_GAP
DAC_CASCODE_AT  = 1.38      # cascode source on the mirror's drain contacts
DAC_UNIT_H      = 2.56
DAC_TIE_SPACE   = 0.21      # tie diffusion below the unit (pSD.d with 0.03 of pSD)
DAC_TIE_H       = 0.30
DAC_PAIR_GAP    = 0.60
DAC_PAIR        = 2 * (DAC_UNIT_H + DAC_TIE_SPACE) + DAC_TIE_H + DAC_PAIR_GAP

DAC_MIRROR_GATE  = (0.34, 1.34)
DAC_CASCODE_GATE = (1.72, 2.22)
DAC_VSS_STRIP    = (0.07, 0.23)
DAC_IDAC_STRAP   = (0.72, 0.96)
DAC_NCD_STRAP    = (1.89, 2.05)
DAC_S_PAD        = (1.40, 1.66)
DAC_K_PAD        = (2.28, 2.54)

DAC_STRAP_SLOTS = [0.32 + 0.5 * i for i in range(6)]
DAC_STRAP_W     = 0.28
DAC_GAP_LINE_W  = 0.30


class DacSinkArray:
    """Columns of stacked mirror and cascode units, two rows to a tie."""

    def __init__(self, canvas, x0, y0, columns, gap_nets):
        self.canvas = canvas
        self.x0 = x0
        self.y0 = y0
        self.columns = columns
        self.gap_nets = gap_nets
        self.rows = max(len(c["rows"]) for c in columns if c["kind"] == "active")
        self.pairs = (self.rows + 2) // 2
        self.width = DAC_UNIT_GAP + len(columns) * DAC_COLUMN
        self.height = self.pairs * DAC_PAIR - DAC_PAIR_GAP
        self.straps = {}

    # rows: 0 and the last are dummies, active row a is row a + 1
    def column_x(self, index):
        return self.x0 + DAC_UNIT_GAP + index * DAC_COLUMN

    def gap_x(self, index):
        """Centre of the gap on the right of column index (-1: left edge)."""
        return self.column_x(index) + DAC_UNIT_W + DAC_UNIT_GAP / 2

    def pair_y(self, pair):
        return self.y0 + DAC_UNIT_H + DAC_TIE_SPACE + DAC_TIE_H / 2 + pair * DAC_PAIR

    def span(self, row, offsets):
        centre = self.pair_y(row // 2)
        base = DAC_TIE_H / 2 + DAC_TIE_SPACE
        if row % 2:
            return centre + base + offsets[0], centre + base + offsets[1]
        return centre - base - offsets[1], centre - base - offsets[0]

    def draw(self):
        canvas = self.canvas
        total_rows = self.pairs * 2
        right = self.x0 + self.width

        # thick oxide over the whole array, ties and rails
        canvas.box("ThickGateOx", self.x0 - 0.1, self.y0 - 0.27,
                   right + 0.1, self.y0 + self.height + 0.27)
        for pair in range(self.pairs):
            centre = self.pair_y(pair)
            canvas.ptap(self.x0 + 0.2, centre - DAC_TIE_H / 2, right - 0.2, centre + DAC_TIE_H / 2)
            rail = self.span(2 * pair + 1, DAC_VSS_STRIP)[1]
            canvas.box("Metal1", self.x0, 2 * centre - rail, right, rail)
            canvas.box("Metal3", self.x0, 2 * centre - rail, right, rail)

        for row in range(total_rows):
            for index, column in enumerate(self.columns):
                if self._net(row, index) is not None:
                    self._unit(row, index)
            if row in (0, total_rows - 1):
                self._dummy_row(row)
            else:
                self._active_row(row)
        self._gap_lines()
        return self

    def _net(self, row, index):
        # a dummy row at the bottom and top and a dummy column at each end, all on vss
        column = self.columns[index]
        if column["kind"] == "dummy" or row in (0, self.pairs * 2 - 1):
            return "vss"
        return column["rows"][row - 1]

    def _unit(self, row, index):
        x = self.column_x(index) + DAC_UNIT_W
        centre = self.pair_y(row // 2)
        base = DAC_TIE_H / 2 + DAC_TIE_SPACE
        if row % 2:
            rotation, mirror, y, step = 1, False, centre + base, DAC_CASCODE_AT
        else:
            rotation, mirror, y, step = 3, True, centre - base, -DAC_CASCODE_AT
        self.canvas.mos("nmosHV", DAC_UNIT_W, 1.0, 1, x, y, rotation, mirror)
        self.canvas.mos("nmosHV", DAC_UNIT_W, 0.5, 1, x, y + step, rotation, mirror)

    def _dummy_row(self, row):
        # every terminal of a dummy row on vss
        canvas = self.canvas
        left, right = self.x0, self.x0 + self.width
        for gate in (DAC_MIRROR_GATE, DAC_CASCODE_GATE):
            y0, y1 = self.span(row, gate)
            canvas.box("GatPoly", self.x0 + 0.07, y0, right - 0.07, y1)
        for index in range(-1, len(self.columns)):
            self._gap_contacts(row, self.gap_x(index))
        y0, y1 = self.span(row, (DAC_VSS_STRIP[0], DAC_K_PAD[1]))
        canvas.box("Metal1", left, y0, right, y1)

    def _active_row(self, row):
        canvas = self.canvas
        active = [i for i, c in enumerate(self.columns) if c["kind"] == "active"]
        first, last = active[0], active[-1]
        for gate in (DAC_MIRROR_GATE, DAC_CASCODE_GATE):
            y0, y1 = self.span(row, gate)
            canvas.box("GatPoly", self.column_x(first), y0, self.column_x(last) + DAC_UNIT_W, y1)
        for index in active[:-1]:
            self._gap_contacts(row, self.gap_x(index))
        for strap in (DAC_IDAC_STRAP, DAC_NCD_STRAP):
            y0, y1 = self.span(row, strap)
            canvas.box("Metal1", self.column_x(first), y0, self.column_x(last) + DAC_UNIT_W, y1)

        for index, column in enumerate(self.columns):
            x = self.column_x(index)
            if column["kind"] == "dummy":
                outer = self.gap_x(index - 1) if index == 0 else self.gap_x(index)
                self._gap_contacts(row, outer)
                for gate in (DAC_MIRROR_GATE, DAC_CASCODE_GATE):
                    y0, y1 = self.span(row, gate)
                    canvas.box("GatPoly", min(x, outer), y0, max(x + DAC_UNIT_W, outer), y1)
                y0, y1 = self.span(row, (DAC_VSS_STRIP[0], DAC_K_PAD[1]))
                canvas.box("Metal1", min(x, outer - 0.2), y0, max(x + DAC_UNIT_W, outer + 0.2), y1)
                continue
            net = column["rows"][row - 1]
            if net is None:
                continue
            for pad, kind in ((DAC_S_PAD, "s"), (DAC_K_PAD, "k")):
                y0, y1 = self.span(row, pad)
                canvas.box("Metal1", x, y0, x + DAC_UNIT_W, y1)
                slot = x + DAC_STRAP_SLOTS[column["slots"][net][kind]]
                canvas.via(1, slot, (y0 + y1) / 2)
                self.straps.setdefault((net, kind), []).append(slot)

    def _gap_contacts(self, row, gx):
        canvas = self.canvas
        for gate, strap in ((DAC_MIRROR_GATE, DAC_IDAC_STRAP), (DAC_CASCODE_GATE, DAC_NCD_STRAP)):
            y0, y1 = self.span(row, gate)
            canvas.box("GatPoly", gx - 0.3, y0, gx + 0.3, y1)
            cy = (y0 + y1) / 2
            canvas.box("Cont", gx - 0.08, cy - 0.08, gx + 0.08, cy + 0.08)
            canvas.box("Metal1", gx - 0.13, cy - 0.08, gx + 0.13, cy + 0.08)

    def _gap_lines(self):
        """Vertical Metal2 in the gaps: vss, or the idac and ncd gate lines."""
        canvas = self.canvas
        bottom, top = self.y0 - 0.3, self.y0 + self.height + 0.3
        for gap, net in self.gap_nets.items():
            gx = self.gap_x(gap)
            canvas.box("Metal2", gx - DAC_GAP_LINE_W / 2, bottom, gx + DAC_GAP_LINE_W / 2, top)
            self.straps.setdefault((net, "gap"), []).append(gx)
            for row in range(self.pairs * 2):
                if net == "vss" and row % 2:
                    rail = self.span(row, DAC_VSS_STRIP)[1]
                    centre = self.pair_y(row // 2)
                    canvas.vias(1, gx - 0.15, 2 * centre - rail, gx + 0.15, rail)
                    canvas.vias(2, gx - 0.15, 2 * centre - rail, gx + 0.15, rail)
                elif net in ("idac", "ncd") and 0 < row < self.pairs * 2 - 1:
                    y0, y1 = self.span(row, DAC_IDAC_STRAP if net == "idac" else DAC_NCD_STRAP)
                    cy = (y0 + y1) / 2
                    # the ncd strap is 0.16 high, so it widens under the via
                    canvas.box("Metal1", gx - 0.145, cy - 0.12, gx + 0.145, cy + 0.12)
                    canvas.via(1, gx, cy)


# ---------------------------------------------------------------------------
# Column order
# ---------------------------------------------------------------------------

# Left half of the 32 sink columns, as (group, side). The right half is its
# mirror image with the sides swapped, so every group's P and N units share
# one centroid along the rows, within 0.02 of a column for the fixed units
# and exactly for bit 6. Bits 5 to 1 sit 0.5 to 1.5 columns off the array's
# centre line and bit 0 2.5. Every full column covers all 16 rows, so a
# gradient along the columns moves every group alike. The order was found by
# a search that weighted the offsets by each group's share of the current.
DAC_LEFT_HALF = [("6", "p"), ("f", "n"), ("6", "n"), ("f", "n"),
                 ("f", "p"), ("6", "n"), ("f", "p"), ("6", "p"),
                 ("f", "p"), ("5", "p"), ("5", "n"), ("f", "p"),
                 ("f", "n"), ("x", "n"), ("4", "p"), ("y", "p")]

# Mixed column x holds the last 15 fixed units and bit 0; column y holds
# bits 3, 2 and 1 in rows that share the column's centre, and two empty
# sites that an active row's gate lines cross.
DAC_MIXED_ROWS = {
    "x": ["f"] * 7 + ["0"] + ["f"] * 8,
    "y": ["3"] * 4 + ["2"] * 2 + ["1", None, None, "1"] + ["2"] * 2 + ["3"] * 4,
}
DAC_SIDES = {"p": "n", "n": "p"}


def dac_columns():
    order = DAC_LEFT_HALF + [(group, DAC_SIDES[side]) for group, side in reversed(DAC_LEFT_HALF)]
    columns = [{"kind": "dummy"}]
    for group, side in order:
        rows = DAC_MIXED_ROWS.get(group, [group] * 16)
        rows = [None if g is None else g + side for g in rows]
        nets = [n for n in dict.fromkeys(rows) if n is not None]
        if len(nets) == 1:
            slots = {nets[0]: {"s": 1, "k": 4}}
        else:
            slots = {net: {"s": 2 * i, "k": 2 * i + 1} for i, net in enumerate(nets)}
        columns.append({"kind": "active", "rows": rows, "slots": slots})
    columns.append({"kind": "dummy"})
    return columns


# gates are fed at two gaps each, placed alike about the centre; other gaps carry vss
DAC_GAPS = {gap: "vss" for gap in range(-1, 34)}
DAC_GAPS.update({8: "idac", 24: "idac", 9: "ncd", 23: "ncd"})


# ---------------------------------------------------------------------------
# Switches
# ---------------------------------------------------------------------------

# (group, w, ng, F gate net, E gate net) of the P side; the N side swaps the gates
DAC_SWITCHES = [("f", 20.0, 4, "hsb", "hs"), ("6", 10.0, 2, "hx6", "hxb6"),
                ("5", 5.0, 1, "hx5", "hxb5"), ("4", 2.5, 1, "hx4", "hxb4"),
                ("3", 1.3, 1, "hx3", "hxb3"), ("2", 1.0, 1, "hx2", "hxb2"),
                ("1", 1.0, 1, "hx1", "hxb1"), ("0", 1.0, 1, "hx0", "hxb0")]
DAC_UNIT_CURRENT = 16.5e-3   # mA at typical
DAC_GROUP_UNITS = {"f": 127, "6": 64, "5": 32, "4": 16, "3": 8, "2": 4, "1": 2, "0": 1}

DAC_GATE_SWAP = {"hs": "hsb", "hsb": "hs"}
DAC_GATE_SWAP.update({f"hx{bit}": f"hxb{bit}" for bit in range(7)})
DAC_GATE_SWAP.update({f"hxb{bit}": f"hx{bit}" for bit in range(7)})
DAC_H_NETS = ["hs", "hsb"] + [f"h{kind}{bit}" for bit in range(6, -1, -1) for kind in ("x", "xb")]

# Complementary rails swing together in opposite directions, and 50 fF
# between neighbours at 0.3 um held both switches of bit 6 off for 2 ns at
# slow, so the cascode node collapsed and the threshold took 30 ns to settle.
# The rails keep 1.2 um apart.
DAC_RAIL_SPACE = 1.2


def dac_strip_width(current):
    """Metal2 to Metal4 width over a switch's strip for its current in mA.

    The fixed sinks' inner strips carry 1.05 mA on 0.58 um (1.81 mA/um), and
    0.58 um is the widest that keeps 0.24 um (M2.e) at the 0.83 um finger pitch.
    Via1 to Via3 run along the whole strip, ten on a 5 um finger (4 mA).
    """
    if current <= 0.5:
        return 0.30
    return 0.40 if current <= 0.78 else 0.58


class DacTrack:
    """Horizontal Metal3 tracks stacked from a start level, upwards or downwards."""

    def __init__(self, canvas, start, upwards, space=0.30):
        self.canvas = canvas
        self.level = start
        self.upwards = upwards
        self.space = space
        self.y = {}
        self.width = {}

    def add(self, net, width=0.30):
        if self.upwards:
            centre = self.level + width / 2
            self.level += width + self.space
        else:
            centre = self.level - width / 2
            self.level -= width + self.space
        self.y[net] = dac_snap(centre)
        self.width[net] = width
        return self.y[net]

    def draw(self, net, x0, x1, layer="Metal3"):
        half = self.width[net] / 2
        self.canvas.box(layer, x0, self.y[net] - half, x1, self.y[net] + half)

    def span(self, net):
        half = self.width[net] / 2
        return self.y[net] - half, self.y[net] + half


# ---------------------------------------------------------------------------
# Level shifters and code logic
# ---------------------------------------------------------------------------

# (group, nmos w, ng, pmos w, ng); rail a has its pull-down gate on the
# logic's true output (nx, or the staggered nl for the sign) and rail b on the complement
DAC_SHIFTERS = [("s", 72.0, 9, 96.0, 12), ("6", 36.0, 4, 48.0, 6), ("5", 18.0, 2, 24.0, 3),
                ("4", 9.0, 1, 12.0, 1), ("3", 4.7, 1, 6.2, 1), ("2", 3.6, 1, 4.8, 1),
                ("1", 3.6, 1, 4.8, 1), ("0", 3.6, 1, 4.8, 1)]
DAC_SHIFTER_NETS = {"s": {"a": ("nl", "hsb"), "b": ("nlb", "hs")}}
DAC_SHIFTER_NETS.update({g: {"a": (f"nx{g}", f"hxb{g}"), "b": (f"nxb{g}", f"hx{g}")} for g in "6543210"})

# bit drivers (nmos w, pmos w) of the nxb and nx outputs
DAC_DRIVERS = {"6": (2.0, 0.75), "5": (1.0, 0.4), "4": (0.5, 0.2), "3": (0.3, 0.15),
               "2": (0.3, 0.15), "1": (0.3, 0.15), "0": (0.3, 0.15)}

# logic cells of a group: (kind, x of the diffusion in the group, nmos w, pmos w, nets)
# inverter nets (gate, output); gate pair nets (n gate, p gate, left, right)
def dac_logic_cells(group):
    if group == "s":
        return [("inv", 0.9, 0.5, 1.0, ("sign", "nsb")), ("inv", 2.5, 0.5, 1.0, ("nsb", "ns")),
                ("inv", 7.9, 4.0, 1.5, ("sign", "nlb")), ("inv", 9.5, 4.0, 1.5, ("nsb", "nl"))]
    n, p = DAC_DRIVERS[group]
    return [("inv", 0.9, 0.5, 1.0, ("b" + group, "nab")),
            ("tg", 3.0, 0.5, 1.0, ("nsb", "ns", "b" + group, "nt")),
            ("tg", 5.1, 0.5, 1.0, ("ns", "nsb", "nab", "nt")),
            ("inv", 6.7, 0.5, 1.0, ("nt", "nc")),
            ("inv", 8.3, n, p, ("nt", "nxb" + group)),
            ("inv", 9.9, n, p, ("nc", "nx" + group))]


# middle tracks of the logic, above the pmos row's top
DAC_LOGIC_TRACKS = {"ns": 0.9, "nsb": 1.45, "a": 2.0, "b": 2.55, "c": 3.1, "d": 3.65}
DAC_LOGIC_MIDDLE = 4.4


# ---------------------------------------------------------------------------
# The DAC cell
# ---------------------------------------------------------------------------

# Wide wires against the limits of the SG13G2 Process Specification, Rev. 1.2,
# section 2.15 Maximum Current Densities (11 years at 105 C): Metal2 to Metal5
# 2 mA/um above 0.3 um and 0.6 mA a line of 0.2 to 0.3 um, Metal1 1 mA/um
# above 0.36 um, 0.4 mA a Via1 to Via4, 0.3 mA a contact.
DAC_BIAS_W     = 18.0       # bias stack on the left of the array
DAC_SIDE_W     = 11.0       # gate lines to the switches on its right
DAC_BUS_W      = 4.0        # F and E buses, Metal3, and their Metal4 pins: 4.2 mA, 1.05 mA/um
DAC_RAIL_W     = 6.0        # main vss rail, Metal3: 8.4 mA from one end, 1.4 mA/um
DAC_K_WIDTH    = {"f": 1.6,  # fixed sinks' bus, Metal3: 2.1 mA, 1.31 mA/um
                  "6": 0.8,  # bit 6: 1.06 mA, 1.33 mA/um
                  "5": 0.8}  # bit 5: 0.53 mA, 0.66 mA/um, two Via3 to each switch strap


class DacPart:
    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell("threshold_dac")
        self.canvas = DacCanvas(layout, self.cell)
        self.pins = {}

    def pin(self, net, layer, x0, y0, x1, y1):
        self.canvas.box(layer, x0, y0, x1, y1)
        self.canvas.label(layer, net, (x0 + x1) / 2, (y0 + y1) / 2)
        self.pins[net] = (layer, tuple(round(dac_snap(v), 3) for v in (x0, y0, x1, y1)))

    def draw(self):
        c = self.canvas
        self.x0 = DAC_BIAS_W
        self.array = DacSinkArray(c, self.x0, 0.0, dac_columns(), DAC_GAPS)
        self.right = self.x0 + self.array.width
        self.width = self.right + DAC_SIDE_W
        self.track_ends = {}
        self.side_x = {net: dac_snap(self.right + 1.0 + (0.3 + DAC_RAIL_SPACE) * i)
                       for i, net in enumerate(DAC_H_NETS)}

        # code logic and level shifters at the bottom edge, away from E and F
        base = self._bottom()

        # main vss rail under the sink channel
        self.rail = (base, base + DAC_RAIL_W)
        c.box("Metal3", 0.0, base, self.width, base + DAC_RAIL_W)

        # s channel: one track for each sink's mirror drain, then the gate lines
        self.s_tracks = DacTrack(c, base + DAC_RAIL_W + 0.6, upwards=True)
        for side in "pn":
            for group in "f6543210":
                self.s_tracks.add("s" + group + side)
        self.s_tracks.add("ncd")
        self.s_tracks.add("idac")
        self.array.y0 = dac_snap(self.s_tracks.level + 1.0)
        self.array.draw()
        self.top = self.array.y0 + self.array.height

        # k channel and gate channel above the array
        self.k_tracks = DacTrack(c, self.top + 1.0, upwards=True)
        for side in "pn":
            for group in "f6543210":
                self.k_tracks.add("k" + group + side, DAC_K_WIDTH.get(group, 0.30))
        self.h_tracks = DacTrack(c, self.k_tracks.level + 0.6, upwards=True, space=DAC_RAIL_SPACE)
        for net in DAC_H_NETS:
            self.h_tracks.add(net)

        self._sink_wiring()

        # switches between the array and the top edge, where E and F come in
        self._switches(dac_snap(self.h_tracks.level + 1.6))

        # bias stack on the array's left, its reference units next to the units they bias
        self._bias_stack()
        self._side_channel()

        # idac down the left edge to its pin
        y = self.s_tracks.y["idac"]
        self.track_ends["idac"].append(0.5)
        c.box("Metal4", 0.2, 0.0, 0.8, y + 0.15)
        c.via(3, 0.5, y)
        self.pin("idac", "Metal4", 0.2, 0.0, 0.8, 1.0)

        # vss of the bottom up to the main rail
        x0, x1 = self.vss_riser
        c.box("Metal4", x0, self.vss_low[0], x1, self.rail[1])
        self.pin("vss", "Metal3", 0.0, self.rail[0], self.width, self.rail[1])
        self._tracks()
        return self

    def _side_channel(self):
        for net, x in self.side_x.items():
            low, high = self.ls_tracks.y[net], self.h_tracks.y[net]
            self.canvas.box("Metal2", x - 0.15, low - 0.15, x + 0.15, high + 0.15)
            self.canvas.via(2, x, low)
            self.canvas.via(2, x, high)
            self.track_ends[net].append(x)
            self.ls_ends[net].append(x)
        for net, xs in self.ls_ends.items():
            self.ls_tracks.draw(net, min(xs) - 0.3, max(xs) + 0.3)

    # -----------------------------------------------------------------------
    # bottom: code logic on vdd, level shifters to vcc, the vcc rail
    # -----------------------------------------------------------------------

    def _bottom(self):
        c = self.canvas
        starts, x = {}, 1.5
        for group, nw, nng, pw, png in DAC_SHIFTERS:
            starts[group] = x
            pmos = 2 * (png * 1.38 + 0.30) + 1.0
            x += max(pmos + 1.0, 13.0 if group != "6" and group != "5" else 13.8)
        self.bottom_right = x

        # vdd rail and the logic's well
        c.box("Metal2", 0.9, 0.0, x, 0.6)
        c.box("Metal1", 0.9, 0.05, x, 0.75)
        c.vias(1, 0.9, 0.05, x, 0.6)
        self.pin("vdd", "Metal2", 0.9, 0.0, x, 0.6)
        c.box("NWell", 0.5, 0.05, x + 0.4, 3.2 + 0.45)
        c.ntap(0.9, 0.3, x, 0.6)
        self.y_pt = 3.2
        self.y_nb = self.y_pt + DAC_LOGIC_MIDDLE
        rail = dac_snap(self.y_nb + 4.0 + 0.6)
        c.ptap(0.9, rail, x, rail + 0.3)
        c.box("Metal1", 0.9, rail - 0.2, x + 4.0, rail + 0.5)
        self.vss_low = (rail - 0.2, rail + 0.5)

        self.y_ln = dac_snap(rail + 0.3 + 0.9)
        tallest = max(w / ng for _, w, ng, _, _ in DAC_SHIFTERS)
        self.ls_tracks = DacTrack(c, self.y_ln + tallest + 0.8, upwards=True, space=DAC_RAIL_SPACE)
        for net in DAC_H_NETS:
            self.ls_tracks.add(net)
        self.ls_ends = {net: [] for net in DAC_H_NETS}
        self.y_lp = dac_snap(self.ls_tracks.level + 1.2)
        tallest_p = max(w / ng for _, _, _, w, ng in DAC_SHIFTERS)
        tie = dac_snap(self.y_lp + tallest_p + 0.8)
        well = (dac_snap(self.y_lp - 1.2), dac_snap(tie + 0.3 + 0.62))
        c.box("NWell", 0.25, well[0], x + 0.65, well[1])
        c.box("ThickGateOx", 0.15, self.y_ln - 0.55, x + 0.75, well[1] + 0.1)
        c.ntap(0.9, tie, x, tie + 0.3)
        c.box("Metal1", 0.9, tie - 0.1, x, tie + 0.4)
        self.vcc_tie = tie

        # vcc rail on Metal3, joined to the tie away from the Metal2 spines
        vcc = (dac_snap(well[1] + 0.3), dac_snap(well[1] + 2.3))
        c.box("Metal3", 0.0, vcc[0], self.width, vcc[1])
        self.pin("vcc", "Metal3", 0.0, vcc[0], self.width, vcc[1])
        for vx in range(3, int(x) - 1, 8):
            c.box("Metal1", vx, tie - 0.1, vx + 1.0, vcc[1])
            c.box("Metal2", vx, tie - 0.1, vx + 1.0, vcc[1])
            c.vias(1, vx, tie - 0.1, vx + 1.0, tie + 0.4)
            c.vias(2, vx, vcc[0], vx + 1.0, vcc[1])
        self.vcc_rail = vcc
        self.nbp_line = None

        for group, nw, nng, pw, png in DAC_SHIFTERS:
            self._logic_group(group, starts[group])
            self._shifter(group, starts[group], nw, nng, pw, png)
        for net, xs in self.logic_global.items():
            y = self.y_pt + DAC_LOGIC_TRACKS[net]
            c.box("Metal2", min(xs) - 0.3, y - 0.15, max(xs) + 0.3, y + 0.15)

        # nbp to every source's gate, from the bias stack's spine
        y = (self.nbp_line[0] + self.nbp_line[1]) / 2
        c.box("Metal1", 0.3, y - 0.145, 0.8, y + 0.145)
        c.via(1, 0.55, y)
        self.nbp_y = y

        # vss of the bottom to the main rail, under the Metal4 strap of the last column
        vx = self.array.column_x(len(self.array.columns) - 2) + 0.3
        c.box("Metal1", x, self.vss_low[0], vx + DAC_UNIT_W - 0.6, self.vss_low[1])
        for level in (2, 3):
            c.box(f"Metal{level}", vx, self.vss_low[0], vx + DAC_UNIT_W - 0.6, self.vss_low[1])
        for level in (1, 2, 3):
            c.vias(level, vx, self.vss_low[0], vx + DAC_UNIT_W - 0.6, self.vss_low[1])
        self.vss_riser = (vx, vx + DAC_UNIT_W - 0.6)
        return dac_snap(vcc[1] + 0.6)

    def _tracks(self):
        for name, xs in self.track_ends.items():
            for tracks in (self.s_tracks, self.k_tracks, self.h_tracks):
                if name in tracks.y:
                    half = max(tracks.width[name] / 2 + 0.05, 0.3)
                    tracks.draw(name, min(xs) - half, max(xs) + half)

    def _sink_wiring(self):
        c, array = self.canvas, self.array
        ends = {}
        for (net, kind), xs in array.straps.items():
            name = {"s": "s" + net, "k": "k" + net, "gap": net}[kind]
            for x in sorted(set(xs)):
                if kind == "s":
                    y = self.s_tracks.y[name]
                    c.box("Metal2", x - DAC_STRAP_W / 2, y - 0.15, x + DAC_STRAP_W / 2, self.top)
                elif kind == "k":
                    y = self.k_tracks.y[name]
                    c.box("Metal2", x - DAC_STRAP_W / 2, array.y0, x + DAC_STRAP_W / 2, y + 0.15)
                elif net == "vss":
                    y = self.rail[0] + 0.5
                    c.box("Metal2", x - DAC_GAP_LINE_W / 2, y, x + DAC_GAP_LINE_W / 2, array.y0)
                    c.vias(2, x - DAC_GAP_LINE_W / 2, self.rail[0] + 0.3, x + DAC_GAP_LINE_W / 2, self.rail[1] - 0.3)
                    continue
                else:
                    y = self.s_tracks.y[name]
                    c.box("Metal2", x - DAC_GAP_LINE_W / 2, y - 0.15, x + DAC_GAP_LINE_W / 2, array.y0)
                c.via(2, x, y)
                ends.setdefault(name, []).append(x)
        for name, xs in ends.items():
            self.track_ends.setdefault(name, []).extend(xs)

        # vss mesh: a Metal4 strap over every column, down to the main rail
        for index in range(len(array.columns)):
            x = array.column_x(index)
            c.box("Metal4", x + 0.3, self.rail[0] + 0.3, x + DAC_UNIT_W - 0.3, self.top)
            c.vias(3, x + 0.3, self.rail[0] + 0.3, x + DAC_UNIT_W - 0.3, self.rail[1] - 0.3)
            for pair in range(array.pairs):
                centre = array.pair_y(pair)
                c.vias(3, x + 0.3, centre - 0.59, x + DAC_UNIT_W - 0.3, centre + 0.59)

    def _switches(self, y):
        c = self.canvas
        tallest = max(w / ng for _, w, ng, _, _ in DAC_SWITCHES)
        tie = dac_snap(y + tallest + 0.8)
        self.e_bus = (dac_snap(tie + 1.3), dac_snap(tie + 1.3 + DAC_BUS_W))
        self.f_bus = (dac_snap(self.e_bus[1] + 0.6), dac_snap(self.e_bus[1] + 0.6 + DAC_BUS_W))
        self.height = dac_snap(self.f_bus[1] + 1.0)

        # P switches from the left end of the array, N ones mirrored on the right
        plan, x = [], self.x0 + 1.4
        for group, w, ng, f_gate, e_gate in DAC_SWITCHES:
            size = ng * (0.45 + 0.38) + 0.30
            plan.append((group, w, ng, "f", f_gate, x, size))
            x += size + 1.4
            plan.append((group, w, ng, "e", e_gate, x, size))
            x += size + 2.0
        spans = {}
        for group, w, ng, target, gate, x, size in plan:
            for side in "pn":
                if side == "p":
                    px = x
                else:
                    px = self.x0 + self.right - x - size
                    gate = DAC_GATE_SWAP[gate]
                spans.setdefault(side, []).append((px, px + size))
                self._switch(group, w, ng, target, gate, side, px, y)
        left = min(a for a, _ in spans["p"]) - 0.6
        right = max(b for _, b in spans["n"]) + 0.6
        c.box("ThickGateOx", left - 0.3, y - 0.9, right + 0.3, tie + 0.6)
        c.ptap(left, tie, right, tie + 0.3)

        # switch ties to the vss lines at the array's outer gaps
        for gap in (-1, len(self.array.columns) - 1):
            gx = self.array.gap_x(gap)
            c.box("Metal1", gx - 0.15, tie, gx + 0.15, tie + 0.3)
            c.box("Metal1", min(gx - 0.15, left), tie + 0.02, max(gx + 0.15, right), tie + 0.28)
            c.box("Metal2", gx - 0.15, self.top, gx + 0.15, tie + 0.3)
            c.vias(1, gx - 0.15, tie - 0.05, gx + 0.15, tie + 0.35)

        # F and E buses, pins at the outer ends
        for side in "pn":
            x0 = min(a for a, _ in spans[side]) - 0.5
            x1 = max(b for _, b in spans[side]) + 0.5
            c.box("Metal3", x0, self.e_bus[0], x1, self.e_bus[1])
            c.box("Metal3", x0, self.f_bus[0], x1, self.f_bus[1])
            if side == "p":
                places = (("f", self.f_bus, x0), ("e", self.e_bus, x0 + DAC_BUS_W + 1.0))
            else:
                places = (("f", self.f_bus, x1 - DAC_BUS_W), ("e", self.e_bus, x1 - 2 * DAC_BUS_W - 1.0))
            for net, bus, px in places:
                # 64 Via3 for 4.2 mA
                c.vias(3, px, bus[0], px + DAC_BUS_W, bus[1])
                self.pin(net + side, "Metal4", px, bus[0], px + DAC_BUS_W, self.height)

    def _bias_stack(self):
        """Reference mirror, pmos mirror and cascode bias on the array's left."""
        c, array = self.canvas, self.array
        tie = array.pair_y(0)
        ya = dac_snap(tie + 0.6)
        mbs = c.mos("nmosHV", 9.42, 1.0, 3, 1.2, ya)
        mbd = c.mos("nmosHV", 9.42, 1.0, 3, 6.6, ya)
        mbc = c.mos("nmosHV", 10.0, 0.5, 1, 12.4, ya)
        c.ptap(0.6, tie - 0.15, 16.4, tie + 0.15)
        c.box("Metal1", 0.6, tie - 0.13, self.x0, tie + 0.13)
        for device in (mbs, mbd):
            for index in (0, 2):
                strip = device.strips[index]
                c.box("Metal1", strip.left, tie, strip.right, strip.bottom)

        # diodes joined in Metal1: the drain strips run into the gate bar
        for device, drains in ((mbd, (1, 3)), (mbc, (1,))):
            bar = device.gate_contacts("top")
            for index in drains:
                strip = device.strips[index]
                c.box("Metal1", strip.left, strip.top, strip.right, bar.top)
                c.box("Metal1", min(bar.left, strip.left), bar.bottom, max(bar.right, strip.right), bar.top)

        # pmos mirror in its own vcc well
        well = dac_snap(ya + 11.2)
        yp = dac_snap(well + 1.8)
        mbp = c.mos("pmosHV", 10.0, 1.0, 1, 1.2, yp)
        mbq = c.mos("pmosHV", 10.0, 1.0, 1, 6.6, yp)
        top = dac_snap(yp + 10.0 + 1.0)
        c.box("NWell", 0.2, well, 16.8, top + 1.0)
        c.box("ThickGateOx", 0.1, tie - 0.5, 17.0, top + 1.1)
        c.ntap(0.9, top - 0.15, 16.1, top + 0.15)
        for device in (mbp, mbq):
            strip = device.strips[0]
            c.box("Metal1", strip.left, strip.top, strip.right, top)
        pbar = mbp.gate_contacts("bottom")
        strip = mbp.strips[1]
        c.box("Metal1", strip.left, pbar.bottom, strip.right, strip.bottom)
        other = mbq.gate_contacts("bottom")
        c.box("Metal1", 0.3, pbar.bottom, other.right, pbar.top)

        # idac down from the reference mirror's gate
        gx, gy = c.gate_via(mbs, "top")
        idac = self.s_tracks.y["idac"]
        c.box("Metal2", gx - 0.15, idac - 0.15, gx + 0.15, gy + 0.145)
        c.via(2, gx, idac)
        self.track_ends["idac"].append(gx)

        # nbm: the cascode's source strap on the diode's gate bar
        strip = mbc.strips[0]
        cx = c.strip_metal(mbc, 0, top=2, width=0.30, y0=ya + 3.0, y1=ya + 10.0)
        bar = mbd.gate_contacts("top")
        hy = dac_snap(bar.top + 1.0)
        c.box("Metal3", (bar.left + bar.right) / 2 - 0.3, hy - 0.15, cx + 0.15, hy + 0.15)
        c.via(2, cx, hy)
        bx = (bar.left + bar.right) / 2
        c.box("Metal2", bx - 0.15, bar.bottom, bx + 0.15, hy + 0.15)
        c.box("Metal1", bx - 0.145, bar.bottom, bx + 0.145, bar.top + 0.3)
        c.via(1, bx, bar.top + 0.15)
        c.via(2, bx, hy)

        # ncd: cascode diode down to its track and up to the pmos drain
        cx = c.strip_metal(mbc, 1, top=2, width=0.30)
        ncd = self.s_tracks.y["ncd"]
        nh = dac_snap(yp - 1.3)
        c.box("Metal2", cx - 0.15, ncd - 0.15, cx + 0.15, nh + 0.15)
        c.via(2, cx, ncd)
        c.via(2, cx, nh)
        self.track_ends["ncd"].append(cx)
        qx = c.strip_metal(mbq, 1, top=2, width=0.30, y0=nh - 0.15)
        c.via(2, qx, nh)
        c.box("Metal3", qx - 0.15, nh - 0.15, cx + 0.15, nh + 0.15)

        # nbp: reference drains and the pmos gates, down the left edge
        self.nbp_x = 0.55
        c.box("Metal1", 0.3, pbar.bottom - 0.4, 0.8, pbar.top)
        c.via(1, self.nbp_x, pbar.bottom - 0.15)
        ph = dac_snap(ya + 5.6)
        for index in (1, 3):
            dx = c.strip_metal(mbs, index, top=2, width=0.30, y1=ph + 0.15)
            c.via(2, dx, ph)
        c.box("Metal3", self.nbp_x - 0.15, ph - 0.15, dx + 0.15, ph + 0.15)
        c.via(2, self.nbp_x, ph)
        c.box("Metal2", self.nbp_x - 0.15, self.nbp_y - 0.15, self.nbp_x + 0.15, pbar.top)

        # vcc down the right edge of the stack
        self.vcc_x = 16.3
        c.box("Metal1", 15.9, top - 0.15, 16.6, top + 0.15)
        c.via(1, self.vcc_x, top)
        c.box("Metal2", self.vcc_x - 0.15, self.vcc_rail[0], self.vcc_x + 0.15, top + 0.15)
        c.vias(2, self.vcc_x - 0.15, self.vcc_rail[0], self.vcc_x + 0.15, self.vcc_rail[1])

    def _logic_group(self, group, gx0):
        c = self.canvas
        tracks = {"ns": "ns", "nsb": "nsb"}
        if group == "s":
            tracks["sign"] = "a"
        else:
            tracks.update({"b" + group: "a", "nab": "b", "nt": "c", "nc": "d"})
        points = {}
        self.logic_out = getattr(self, "logic_out", {})
        y_pt, y_nb = self.y_pt, self.y_nb

        def bar(x, net, contact_y):
            c.box("Metal1", x - 0.13, y_pt + 0.25, x + 0.13, y_nb - 0.25)
            c.box("Cont", x - 0.08, contact_y - 0.08, x + 0.08, contact_y + 0.08)
            points.setdefault(net, []).append(x)

        def jog(x, gate, y):
            c.box("GatPoly", x - 0.15, y - 0.15, gate.right, y + 0.15)

        for kind, dx, nw, pw, nets in dac_logic_cells(group):
            xa = gx0 + dx
            nmos = c.mos_at("nmos", nw, 0.13, 1, xa + 0.34, y_nb, "bottom")
            pmos = c.mos_at("pmos", pw, 0.13, 1, xa + 0.34, y_pt, "top")
            ngate, pgate = nmos.gates[0], pmos.gates[0]
            (ns_, nd), (ps_, pd) = nmos.strips, pmos.strips
            right = (min(nd.left, pd.left), max(nd.right, pd.right))
            if kind == "inv":
                gate, out = nets
                c.box("GatPoly", ngate.left, pgate.top, ngate.right, ngate.bottom)
                mid = y_pt + DAC_LOGIC_MIDDLE / 2
                jog(xa - 0.45, ngate, mid)
                bar(xa - 0.45, gate, mid)
                c.box("Metal1", ns_.left, ns_.top, ns_.right, self.vss_low[0] + 0.1)
                c.box("Metal1", ps_.left, 0.6, ps_.right, ps_.bottom)
                centre = (right[0] + right[1]) / 2
                c.box("Metal1", right[0], pd.bottom, right[1], nd.top)
                c.box("Metal1", centre - 0.13, pd.top, centre + 0.13, nd.bottom)
                points.setdefault(out, []).append(centre)
                if out in ("nl", "nlb") or out.startswith("nx"):
                    ox = (right[0] + right[1]) / 2
                    oy = dac_snap(y_nb + min(nw, 0.6) / 2)
                    c.box("Metal1", ox - 0.13, min(oy - 0.15, nd.bottom), ox + 0.13, max(oy + 0.15, nd.top))
                    c.via(1, ox, oy)
                    c.box("Metal2", ox - 0.15, oy - 0.25, ox + 0.15, oy + 0.25)
                    c.via(2, ox, oy)
                    self.logic_out[out] = (ox, oy)
            else:
                ngate_net, pgate_net, left_net, right_net = nets
                c.box("GatPoly", ngate.left, y_nb - 0.7, ngate.right, ngate.bottom)
                c.box("GatPoly", pgate.left, pgate.top, pgate.right, y_pt + 0.7)
                jog(xa - 0.45, ngate, y_nb - 0.55)
                jog(xa - 0.95, pgate, y_pt + 0.55)
                bar(xa - 0.45, ngate_net, y_nb - 0.55)
                bar(xa - 0.95, pgate_net, y_pt + 0.55)
                left = (ps_.left + ps_.right) / 2
                centre = (right[0] + right[1]) / 2
                c.box("Metal1", ps_.left, ps_.bottom, ps_.right, ns_.top)
                c.box("Metal1", right[0], pd.bottom, right[1], nd.top)
                c.box("Metal1", left - 0.13, pd.top, left + 0.13, nd.bottom)
                c.box("Metal1", centre - 0.13, pd.top, centre + 0.13, nd.bottom)
                points.setdefault(left_net, []).append(left)
                points.setdefault(right_net, []).append(centre)

        # middle tracks: local ones within the group, ns and nsb across all groups
        for net, xs in points.items():
            if net not in tracks:
                continue
            y = y_pt + DAC_LOGIC_TRACKS[tracks[net]]
            for x in xs:
                c.via(1, x, y)
            if net in ("ns", "nsb"):
                self.logic_global = getattr(self, "logic_global", {})
                self.logic_global.setdefault(net, []).extend(xs)
            else:
                c.box("Metal2", min(xs) - 0.3, y - 0.15, max(xs) + 0.3, y + 0.15)

        # input from the bottom edge to its track
        net = "sign" if group == "s" else "b" + group
        x = points[net][0]
        y = y_pt + DAC_LOGIC_TRACKS["a"]
        c.box("Metal3", x - 0.2, 0.0, x + 0.2, y + 0.15)
        c.via(2, x, y)
        self.pin(net, "Metal3", x - 0.2, 0.0, x + 0.2, 1.0)

    def _shifter(self, group, gx0, nw, nng, pw, png):
        c = self.canvas
        nets = DAC_SHIFTER_NETS[group]
        (vb, yb), (va, ya) = self.logic_out[nets["b"][0]], self.logic_out[nets["a"][0]]
        nwidth = nng * 0.83 + 0.30
        pwidth = png * 1.38 + 0.30
        pulls = ((c.mos("nmosHV", nw, 0.45, nng, dac_snap(vb - 0.55 - nwidth), self.y_ln), vb, yb, nets["b"]),
                 (c.mos("nmosHV", nw, 0.45, nng, dac_snap(va + 0.55), self.y_ln), va, ya, nets["a"]))
        for device, vx, vy, (gate, drain) in pulls:
            bar = device.gate_contacts("bottom")
            cy = (bar.bottom + bar.top) / 2
            c.box("Metal1", min(bar.left, vx - 0.145), bar.bottom, max(bar.right, vx + 0.145), bar.top)
            c.box("Metal1", vx - 0.145, cy - 0.145, vx + 0.145, cy + 0.145)
            c.via(1, vx, cy)
            c.box("Metal2", vx - 0.15, cy - 0.25, vx + 0.15, cy + 0.25)
            c.via(2, vx, cy)
            c.box("Metal3", vx - 0.15, vy - 0.15, vx + 0.15, cy + 0.15)
            track = self.ls_tracks.y[drain]
            for index, strip in enumerate(device.strips):
                if index % 2 == 0:
                    cx = c.strip_metal(device, index, top=2, width=0.30,
                                       y0=self.vss_low[0], y1=strip.bottom + 1.5)
                    c.vias(1, cx - 0.15, self.vss_low[0], cx + 0.15, self.vss_low[1])
                else:
                    cx = c.strip_metal(device, index, top=2, width=0.30,
                                       y0=strip.top - 1.5, y1=track + 0.15)
                    c.via(2, cx, track)
                    self.ls_ends[drain].append(cx)

        sources = ((c.mos("pmosHV", pw, 1.0, png, dac_snap(gx0 + 0.5), self.y_lp), nets["b"]),
                   (c.mos("pmosHV", pw, 1.0, png, dac_snap(gx0 + 1.5 + pwidth), self.y_lp), nets["a"]))
        tie = self.vcc_tie
        for device, (gate, drain) in sources:
            bar = device.gate_contacts("bottom")
            c.box("Metal1", 0.3, bar.bottom, bar.right, bar.top)
            self.nbp_line = (bar.bottom, bar.top)
            lo, hi = self.ls_tracks.span(drain)
            for index, strip in enumerate(device.strips):
                if index % 2 == 0:
                    c.box("Metal1", strip.left, strip.top, strip.right, tie)
                else:
                    cx = c.strip_metal(device, index, top=4, width=0.30, y1=strip.bottom + 1.5)
                    c.box("Metal4", cx - 0.15, lo, cx + 0.15, strip.bottom + 1.5)
                    c.vias(3, cx - 0.15, lo, cx + 0.15, hi)
                    self.ls_ends[drain].append(cx)

    def _switch(self, group, w, ng, target, gate, side, x, y):
        c = self.canvas
        device = c.mos("nmosHV", w, 0.45, ng, x, y)
        current = DAC_GROUP_UNITS[group] * DAC_UNIT_CURRENT
        gx, gy = c.gate_via(device)
        h = self.h_tracks.y[gate]
        c.box("Metal2", gx - 0.15, h - 0.15, gx + 0.15, gy + 0.145)
        c.via(2, gx, h)
        self.track_ends.setdefault(gate, []).append(gx)
        bus = self.f_bus if target == "f" else self.e_bus
        k = "k" + group + side
        for index, strip in enumerate(device.strips):
            share = (1 if index in (0, ng) else 2) / (2 * ng)
            width = dac_strip_width(current * 2 * share)
            if index % 2:
                cx = c.strip_metal(device, index, top=2, width=width, y1=bus[1] - 0.1)
                c.vias(2, cx - width / 2, bus[0] + 0.1, cx + width / 2, bus[1] - 0.1)
            else:
                cx = c.strip_metal(device, index, top=4, width=width)
                lo, hi = self.k_tracks.span(k)
                c.box("Metal4", cx - width / 2, lo, cx + width / 2, strip.top)
                c.vias(3, cx - width / 2, lo, cx + width / 2, hi)
                self.track_ends.setdefault(k, []).append(cx)


def draw_dac(layout):
    part = DacPart(layout).draw()
    box = part.cell.dbbox()
    size = (round(box.right, 3), round(box.top, 3))
    if (round(box.left, 3), round(box.bottom, 3)) != (0.0, 0.0) or size != DAC_SIZE or part.pins != DAC_PINS:
        raise RuntimeError(f"threshold_dac moved: size {size}, pins {part.pins}")
    return part.cell, part.pins


# ---------------------------------------------------------------------------
# Top cell
# ---------------------------------------------------------------------------

DAC_GAP     = 10.0           # routing channel between the DAC part and the core
VSS_LINK_Y  = 6.0            # core vss link, under the tails' ties
CODE_PORTS  = ["sign", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "idac", "vdd"]


def pin_of(pins, name):
    """(x, y, metal, width) of one of the DAC part's pins, from its
    (metal, box) entry."""
    metal, box = pins[name]
    if not isinstance(box, pya.DBox):
        box = pya.DBox(*box)
    return box.center().x, box.center().y, metal, box.width()


def dac_links(canvas, pins, dx, dy):
    """E and F wires, rails and port labels between the DAC part and the core.

    E and F each carry up to 2 I0 = 4.2 mA at full code, on 4 um of Metal4
    and Metal3: 1.05 mA/um against 2."""
    top = -DAC_GAP
    for side_sign, e_name, f_name in ((-1, "ep", "fp"), (1, "en", "fn")):
        hub = side_sign * (SHIFT_U + 3.0)

        # F: a Metal4 stub off the pin, then Metal3 across and into the F hub
        x, y, metal, _ = pin_of(pins, f_name)
        x, y = x + dx, y + dy
        canvas.vwire("Metal4", x, y, top + 2.5, 4.0)
        canvas.via(x, top + 1.3, "Metal3", "Metal4", 8, 3)
        canvas.vwire("Metal3", x, top + 0.4, top + 5.0, 4.0)
        canvas.hwire("Metal3", min(x, hub) - 2.0, max(x, hub) + 2.0, top + 3.0, 4.0)
        canvas.vwire("Metal3", hub, top + 1.0, SHIFT_Y - 0.5, 4.0)

        # E: Metal4 up from the pin, across, and into the shift capacitor's
        # bottom plate, which is E; 4 x 4 Via4 at 0.26 mA each
        x, y, metal, _ = pin_of(pins, e_name)
        x, y = x + dx, y + dy
        plate_x = side_sign * (SHIFT_U - 10.0)
        canvas.vwire("Metal4", x, y, top + 10.0, 4.0)
        canvas.hwire("Metal4", min(x, plate_x) - 2.0, max(x, plate_x) + 2.0, top + 8.0, 4.0)
        canvas.vwire("Metal4", plate_x, top + 6.0, SHIFT_Y + 11.0, 4.0)
        canvas.via(plate_x, SHIFT_Y + 10.0, "Metal4", "Metal5", 4, 4)

    # vss: the DAC part's Metal3 rail, out at its left edge and up on Metal2
    # to the tails' source rail; the core's 3.25 mA on 4 um, 0.81 mA/um
    metal, (x1, y1, x2, y2) = pins["vss"]
    left, rail_y = x1 + dx, (y1 + y2) / 2 + dy
    canvas.rect("Metal3", left - 8.0, y1 + dy, left, y2 + dy)
    canvas.via(left - 5.0, rail_y, "Metal2", "Metal3", 6, 6)
    canvas.rect("Metal2", left - 7.0, rail_y - 2.0, left - 3.0, VSS_LINK_Y + 1.0)
    canvas.rect("Metal2", left - 7.0, VSS_LINK_Y - 1.0, -TAIL_U - 41.0, VSS_LINK_Y + 1.0)
    canvas.rect("Metal2", -TAIL_U - 43.0, VSS_LINK_Y - 1.0, -TAIL_U - 41.0, TAIL_Y - 2.0)
    canvas.label("Metal3", "vss", left + 3.0, rail_y)

    # vcc: the DAC part's Metal3 rail, out at its right edge and up on
    # TopMetal2 to the top rail
    metal, (x1, y1, x2, y2) = pins["vcc"]
    right, rail_y = x2 + dx, (y1 + y2) / 2 + dy
    canvas.rect("Metal3", right, y1 + dy, right + 8.0, y2 + dy)
    canvas.rect("Metal3", right + 3.0, rail_y - 2.0, right + 7.0, rail_y + 2.0)
    canvas.via(right + 5.0, rail_y, "Metal3", "TopMetal2", 6, 6)
    canvas.rect("TopMetal2", right + 3.0, rail_y - 2.0, right + 7.0, RAIL_Y + 1.0)

    # port labels on the DAC part's own pins
    for name in CODE_PORTS:
        x, y, metal, _ = pin_of(pins, name)
        canvas.label(metal, name, x + dx, y + dy)


def draw(layout):
    canvas = Canvas(layout, "threshold_stage")

    # The followers and shift resistors are mirrored about the centre line,
    # and the input pair and cascodes stand side by side on it, so both
    # sides see the same wiring and gradients.
    for sign in (-1, 1):
        half(Side(canvas, sign))
    centre(canvas)

    # DAC part below, signal pins up, code pins and vdd at the far edge
    dac, pins = draw_dac(layout)
    box = dac.dbbox()
    # centred on the sink array; the rail channel on its right widens the part
    dx, dy = -DAC_CENTRE_X, -DAC_GAP - box.top
    canvas.place(dac, dx, dy)
    dac_links(canvas, pins, dx, dy)
    return canvas.cell


def main():
    layout = new_layout()
    draw(layout)
    write(layout, OUTPUT)


if __name__ == "__main__":
    main()
