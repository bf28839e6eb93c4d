# ===========================================================================
# dac_part.py              Threshold stage DAC part, one drawn cell
# ===========================================================================

import os
import sys

import pya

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

VIA_SIZE  = 0.19
VIA_SPACE = 0.29        # array spacing (V1.b1), used everywhere
CONT_SIZE = 0.16


def snap(value):
    return round(value / 0.005) * 0.005


# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

class Device:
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
        self.local_strips = boxes(metal1)
        self.local_gates = boxes(poly)
        self.strips = [trans * b for b in self.local_strips]
        self.gates = [trans * b for b in self.local_gates]
        self.active = trans * self.local_active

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


class Canvas:
    """Shapes, vias, kit devices and labels of one cell."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*pair) for name, pair in DAC_LAYERS.items()}
        self.text_index = {name: layout.layer(*pair) for name, pair in DAC_TEXT.items()}
        self.masters = {}

    def box(self, layer, x0, y0, x1, y1):
        box = pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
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
        return Device(self, master, trans)

    def mos(self, kind, w, l, ng, x, y, rotation=0, mirror=False):
        return self.device(kind, x, y, rotation, mirror,
                           w=f"{w:g}u", l=f"{l:g}u", ng=ng)

    def ptap(self, x0, y0, x1, y1):
        """Substrate tie strip, drawn as the kit's ptap1 PCell."""
        return self.device("ptap1", x0, y0, w=f"{snap(x1 - x0):g}u", l=f"{snap(y1 - y0):g}u")

    def ntap(self, x0, y0, x1, y1):
        """Well tie strip inside an NWell that the caller draws."""
        self.box("Activ", x0, y0, x1, y1)
        self.contacts(x0, y0, x1, y1)
        self.box("Metal1", x0 + 0.02, y0 + 0.02, x1 - 0.02, y1 - 0.02)

    def contacts(self, x0, y0, x1, y1, margin=0.07):
        """A row or array of contacts inside a diffusion or poly box."""
        pitch = CONT_SIZE + 0.20
        for cx in self._fill(x0 + margin, x1 - margin, CONT_SIZE, pitch):
            for cy in self._fill(y0 + margin, y1 - margin, CONT_SIZE, pitch):
                self.box("Cont", cx, cy, cx + CONT_SIZE, cy + CONT_SIZE)

    def vias(self, level, x0, y0, x1, y1):
        """Via array of Via<level> filling a box that both metals enclose by 0.05."""
        name = f"Via{level}"
        pitch = VIA_SIZE + VIA_SPACE
        xs = self._fill(x0 + 0.05, x1 - 0.05, VIA_SIZE, pitch)
        ys = self._fill(y0 + 0.05, y1 - 0.05, VIA_SIZE, pitch)
        if not xs or not ys:
            raise ValueError(f"no room for {name} in {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f}")
        for vx in xs:
            for vy in ys:
                self.box(name, vx, vy, vx + VIA_SIZE, vy + VIA_SIZE)
        return len(xs) * len(ys)

    def via(self, level, x, y):
        """One via centred on (x, y)."""
        half = VIA_SIZE / 2
        self.box(f"Via{level}", x - half, y - half, x + half, y + half)

    def stack(self, bottom, top, x0, y0, x1, y1):
        """Vias and landing metal from Metal<bottom> to Metal<top> over one box."""
        for level in range(bottom, top):
            self.vias(level, x0, y0, x1, y1)
            if level + 1 < top:
                self.box(f"Metal{level + 1}", x0, y0, x1, y1)

    @staticmethod
    def _fill(start, stop, size, pitch):
        span = stop - start
        if span < size - 1e-6:
            return []
        count = int((span - size) / pitch + 1e-6) + 1
        used = size + (count - 1) * pitch
        first = start + (span - used) / 2
        return [snap(first + i * pitch) for i in range(count)]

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
UNIT_W      = 3.14
UNIT_GAP    = 0.60
COLUMN      = UNIT_W + UNIT_GAP
CASCODE_AT  = 1.38      # cascode source on the mirror's drain contacts
UNIT_H      = 2.56
TIE_SPACE   = 0.21      # tie diffusion below the unit (pSD.d with 0.03 of pSD)
TIE_H       = 0.30
PAIR_GAP    = 0.60
PAIR        = 2 * (UNIT_H + TIE_SPACE) + TIE_H + PAIR_GAP

MIRROR_GATE  = (0.34, 1.34)
CASCODE_GATE = (1.72, 2.22)
VSS_STRIP    = (0.07, 0.23)
IDAC_STRAP   = (0.72, 0.96)
NCD_STRAP    = (1.89, 2.05)
S_PAD        = (1.40, 1.66)
K_PAD        = (2.28, 2.54)

STRAP_SLOTS = [0.32 + 0.5 * i for i in range(6)]
STRAP_W     = 0.28
GAP_LINE_W  = 0.30


class SinkArray:
    """Columns of stacked mirror and cascode units, two rows to a tie."""

    def __init__(self, canvas, x0, y0, columns, gap_nets):
        self.canvas = canvas
        self.x0 = x0
        self.y0 = y0
        self.columns = columns
        self.gap_nets = gap_nets
        self.rows = max(len(c["rows"]) for c in columns if c["kind"] == "active")
        self.pairs = (self.rows + 2) // 2
        self.width = UNIT_GAP + len(columns) * COLUMN
        self.height = self.pairs * PAIR - PAIR_GAP
        self.straps = {}

    # rows: 0 and the last are dummies, active row a is row a + 1
    def column_x(self, index):
        return self.x0 + UNIT_GAP + index * COLUMN

    def gap_x(self, index):
        """Centre of the gap on the right of column index (-1: left edge)."""
        return self.column_x(index) + UNIT_W + UNIT_GAP / 2

    def pair_y(self, pair):
        return self.y0 + UNIT_H + TIE_SPACE + TIE_H / 2 + pair * PAIR

    def span(self, row, offsets):
        centre = self.pair_y(row // 2)
        base = TIE_H / 2 + TIE_SPACE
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
            canvas.ptap(self.x0 + 0.2, centre - TIE_H / 2, right - 0.2, centre + TIE_H / 2)
            rail = self.span(2 * pair + 1, VSS_STRIP)[1]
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
        column = self.columns[index]
        if column["kind"] == "dummy" or row in (0, self.pairs * 2 - 1):
            return "vss"
        return column["rows"][row - 1]

    def _unit(self, row, index):
        x = self.column_x(index) + UNIT_W
        centre = self.pair_y(row // 2)
        base = TIE_H / 2 + TIE_SPACE
        if row % 2:
            rotation, mirror, y, step = 1, False, centre + base, CASCODE_AT
        else:
            rotation, mirror, y, step = 3, True, centre - base, -CASCODE_AT
        self.canvas.mos("nmosHV", UNIT_W, 1.0, 1, x, y, rotation, mirror)
        self.canvas.mos("nmosHV", UNIT_W, 0.5, 1, x, y + step, rotation, mirror)

    def _dummy_row(self, row):
        # every terminal of a dummy row on vss
        canvas = self.canvas
        left, right = self.x0, self.x0 + self.width
        for gate in (MIRROR_GATE, CASCODE_GATE):
            y0, y1 = self.span(row, gate)
            canvas.box("GatPoly", self.x0 + 0.07, y0, right - 0.07, y1)
        for index in range(-1, len(self.columns)):
            self._gap_contacts(row, self.gap_x(index))
        y0, y1 = self.span(row, (VSS_STRIP[0], K_PAD[1]))
        canvas.box("Metal1", left, y0, right, y1)

    def _active_row(self, row):
        canvas = self.canvas
        active = [i for i, c in enumerate(self.columns) if c["kind"] == "active"]
        first, last = active[0], active[-1]
        for gate in (MIRROR_GATE, CASCODE_GATE):
            y0, y1 = self.span(row, gate)
            canvas.box("GatPoly", self.column_x(first), y0, self.column_x(last) + UNIT_W, y1)
        for index in active[:-1]:
            self._gap_contacts(row, self.gap_x(index))
        for strap in (IDAC_STRAP, NCD_STRAP):
            y0, y1 = self.span(row, strap)
            canvas.box("Metal1", self.column_x(first), y0, self.column_x(last) + UNIT_W, y1)

        for index, column in enumerate(self.columns):
            x = self.column_x(index)
            if column["kind"] == "dummy":
                outer = self.gap_x(index - 1) if index == 0 else self.gap_x(index)
                self._gap_contacts(row, outer, dummy=True)
                for gate in (MIRROR_GATE, CASCODE_GATE):
                    y0, y1 = self.span(row, gate)
                    canvas.box("GatPoly", min(x, outer), y0, max(x + UNIT_W, outer), y1)
                y0, y1 = self.span(row, (VSS_STRIP[0], K_PAD[1]))
                canvas.box("Metal1", min(x, outer - 0.2), y0, max(x + UNIT_W, outer + 0.2), y1)
                continue
            net = column["rows"][row - 1]
            if net is None:
                continue
            for pad, kind in ((S_PAD, "s"), (K_PAD, "k")):
                y0, y1 = self.span(row, pad)
                canvas.box("Metal1", x, y0, x + UNIT_W, y1)
                slot = x + STRAP_SLOTS[column["slots"][net][kind]]
                canvas.via(1, slot, (y0 + y1) / 2)
                self.straps.setdefault((net, kind), []).append(slot)

    def _gap_contacts(self, row, gx, dummy=False):
        canvas = self.canvas
        for gate, strap in ((MIRROR_GATE, IDAC_STRAP), (CASCODE_GATE, NCD_STRAP)):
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
            canvas.box("Metal2", gx - GAP_LINE_W / 2, bottom, gx + GAP_LINE_W / 2, top)
            self.straps.setdefault((net, "gap"), []).append(gx)
            for row in range(self.pairs * 2):
                if net == "vss" and row % 2:
                    rail = self.span(row, VSS_STRIP)[1]
                    centre = self.pair_y(row // 2)
                    canvas.vias(1, gx - 0.15, 2 * centre - rail, gx + 0.15, rail)
                    canvas.vias(2, gx - 0.15, 2 * centre - rail, gx + 0.15, rail)
                elif net in ("idac", "ncd") and 0 < row < self.pairs * 2 - 1:
                    y0, y1 = self.span(row, IDAC_STRAP if net == "idac" else NCD_STRAP)
                    cy = (y0 + y1) / 2
                    # the ncd strap is 0.16 high, so it widens under the via
                    canvas.box("Metal1", gx - 0.145, cy - 0.12, gx + 0.145, cy + 0.12)
                    canvas.via(1, gx, cy)

    def draw_straps(self, bottom, top):
        """Column straps from the s-channel (bottom) to the k-channel (top)."""
        for (net, kind), xs in self.straps.items():
            if kind == "gap":
                continue
            for x in set(xs):
                self.canvas.box("Metal2", x - STRAP_W / 2, bottom if kind == "s" else self.y0,
                                x + STRAP_W / 2, top if kind == "k" else self.y0 + self.height)
