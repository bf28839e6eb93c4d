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
    """Nx=2 npn13G2 with Metal1 grown below its base strip and above its
    collector strip for via arrays; returns the emitter centre."""
    side.place(side.device("npn13G2", Nx=2), u, y)
    return u + NPN_CENTRE, y


def half(side):
    """One side of the signal path; the other side is its mirror."""
    p = side.sign < 0

    # ----- follower, Nx=2, with its collector feed above and shift below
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
    side.label("Metal3", "inp" if p else "inn", fu + 5.25, fy - 1.7)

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

    # ----- shift bypass over the shift resistor, bottom plate on E
    # Both plates sit over their own resistor's nets, so the overlap adds
    # nothing between unrelated nodes.
    cap_u, cap_y = SHIFT_U - 14.0, SHIFT_Y + 8.0
    side.place(side.device("cmim", w="44.7u", l="44.7u"), cap_u, cap_y)
    side.rect("Metal5", SHIFT_U, cap_y + 44.0, SHIFT_U + 6.0, head + 1.6)
    side.via(centre, cap_y + 1.5, "TopMetal1", "TopMetal2", 1, 1)
    side.rect("TopMetal2", centre - 1.0, SHIFT_Y - 1.8, centre + 1.0, cap_y + 2.5)
    side.via(centre, SHIFT_Y - 0.9, "Metal3", "TopMetal2", 2, 2)

    # ----- collector bypass over the feed resistor, bottom plate on the collector
    bypass_y = FEED_Y + 6.0
    side.place(side.device("cmim", w="25.8u", l="25.8u"), SHIFT_U - 10.0, bypass_y)
    side.rect("Metal5", SHIFT_U, fy + 2.5, SHIFT_U + 6.0, bypass_y + 1.0)
    side.via(SHIFT_U - 10.0 + 12.9, bypass_y + 24.0, "TopMetal1", "TopMetal2", 1, 1)
    side.rect("TopMetal2", SHIFT_U - 1.0, bypass_y + 22.5, SHIFT_U + 6.0, top)

    # ----- F to the pair base, Metal3
    side.vwire("Metal3", centre, SHIFT_Y - 1.6, DEGEN_Y + 3.5, 2.0)
    bu = PAIR_U + NPN_CENTRE
    side.hwire("Metal3", bu + 2.5, centre + 1.0, DEGEN_Y + 3.5, 2.0)

    # ----- input pair and cascode, one over the other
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
    side.label("Metal3", "outn" if p else "outp", bu, LOAD_Y - 1.8)

    # load to the vcc rail through a TopMetal2 strap
    side.rect("Metal1", load_u + 0.02, LOAD_Y + 56.07, load_u + 2.98, LOAD_Y + 57.4)
    side.via(bu, LOAD_Y + 56.8, "Metal1", "TopMetal2", 6, 2)
    side.rect("TopMetal2", bu - 2.0, LOAD_Y + 55.5, bu + 2.0, RAIL_Y)

    # ----- tail, 30 fingers of 10 um; drain bus 2 um: 0.75 mA/um at the tap
    drain, source, gate = mos(side, TAIL_U, TAIL_Y, 300, 1, 30, bus=2.0)
    side.rect("Metal2", bu - 1.85, drain[1], bu + 1.85, PAIR_Y - 0.785)
    side.via(bu, (drain[1] + drain[3]) / 2, "Metal1", "Metal2", 8, 3)
    side.via(gate[0], gate[1], "Metal1", "Metal2", 1, 1)
    side.via((source[0] + source[2]) / 2, (source[1] + source[3]) / 2, "Metal1", "Metal2", 40, 2)
    ptap(side, source[0], source[1] - 1.8, source[2], source[1] - 0.6)
    side.rect("Metal1", source[0], source[1] - 1.0, source[2], source[1])
    return drain, source, gate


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
    sys.path.insert(0, str(Path(__file__).parent))
    from dac_part import draw_dac
    dac, pins = draw_dac(layout)
    box = dac.dbbox()
    dx, dy = -box.center().x, -DAC_GAP - box.top
    canvas.place(dac, dx, dy)
    dac_links(canvas, pins, dx, dy)
    return canvas.cell


def main():
    layout = new_layout()
    draw(layout)
    write(layout, OUTPUT)


if __name__ == "__main__":
    main()
