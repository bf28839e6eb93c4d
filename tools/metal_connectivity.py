#!/usr/bin/env python3
# ===========================================================================
# metal_connectivity.py    Named nets joined in metal alone
# ===========================================================================

import argparse
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

LAYER_TABLE = Path("ihp-sg13g2") / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS   = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

SHOWN_TIES = 3


class ConnectivityError(Exception):
    """A layout that fails the check or cannot be read."""


# ---------------------------------------------------------------------------
# Kit layers
# ---------------------------------------------------------------------------

def kit_layers():
    """Layer and datatype of every "Name.purpose" in the kit's layer table."""
    if "PDK_ROOT" not in os.environ:
        raise ConnectivityError("PDK_ROOT is not set, so the kit's layer table cannot be found")
    path = Path(os.environ["PDK_ROOT"]) / LAYER_TABLE
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise ConnectivityError(f"cannot read the kit's layer table {path}: {error}") from error
    layers = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and "/" in source:
            number, datatype = source.split("@")[0].split("/")
            layers[name.strip()] = (int(number), int(datatype))
    return layers


# ---------------------------------------------------------------------------
# Extraction
# ---------------------------------------------------------------------------

class Stack:
    """Metal-only connectivity of a layout's flattened top cell."""

    def __init__(self, path, layers):
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise ConnectivityError(f"cannot read {path}: {error}") from error
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise ConnectivityError(f"{path} holds {len(tops)} top cells, not one")
        self.top = tops[0]
        self.top.flatten(-1, True)
        self.dbu = self.layout.dbu
        self.layers = layers
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))

        # conductors as the kit's LVS deck takes them
        self.metal = {}
        for name in METALS:
            conductor = (self.region(f"{name}.drawing") + self.region(f"{name}.filler")
                         - self.region(f"{name}.slit") - self.region(f"{name}.res"))
            self.l2n.register(conductor, name)
            self.metal[name] = conductor

        # A TopVia1 inside MIM lands on the capacitor's top plate, not on Metal5.
        vias = {name: self.region(f"{name}.drawing") for name in VIAS}
        vias["TopVia1"] -= self.region("MIM.drawing")
        for name, via in vias.items():
            self.l2n.register(via, name)

        for lower, via, upper in zip(METALS, VIAS, METALS[1:]):
            self.l2n.connect(self.metal[lower], vias[via])
            self.l2n.connect(vias[via], self.metal[upper])
        for name in METALS:
            self.l2n.connect(self.metal[name])
        self.l2n.extract_netlist()

    def region(self, layer_name):
        if layer_name not in self.layers:
            raise ConnectivityError(f"the kit's layer table has no {layer_name}")
        index = self.layout.find_layer(*self.layers[layer_name])
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index))

    def texts(self, metal):
        index = self.layout.find_layer(*self.layers[f"{metal}.text"])
        if index is None:
            return []
        return [shape.text for shape in self.top.shapes(index).each() if shape.is_text()]

    def substrate_ties(self):
        """One point on each Metal1 island that holds a p+ substrate tie's contact."""
        tap = (self.region("Activ.drawing") & self.region("pSD.drawing")) \
            - self.region("NWell.drawing") - self.region("GatPoly.drawing")
        contacts = self.region("Cont.drawing").interacting(tap) & self.metal["Metal1"]
        points = []
        for island in self.metal["Metal1"].interacting(contacts).each_merged():
            landing = contacts & db.Region(island)
            points.append(next(landing.each()).bbox().center())
        return points

    def piece(self, metal, point):
        return self.l2n.probe_net(self.metal[metal], point)

    def where(self, point):
        return f"({point.x * self.dbu:.3f}, {point.y * self.dbu:.3f})"


# ---------------------------------------------------------------------------
# Check
# ---------------------------------------------------------------------------

def check_net(stack, net, ties=()):
    """Summary line of a net on one piece; raises ConnectivityError naming the pieces otherwise."""
    pieces = {}
    for metal in METALS:
        for text in stack.texts(metal):
            if text.string != net:
                continue
            point = db.Point(text.x, text.y)
            site = f"text {net} on {metal} at {stack.where(point)}"
            found = stack.piece(metal, point)
            if found is None:
                raise ConnectivityError(f"{site} sits on no {metal}")
            pieces.setdefault(found.cluster_id, ([], []))[0].append(site)
    if not pieces:
        raise ConnectivityError(f"no text {net} on any metal")

    for point in ties:
        found = stack.piece("Metal1", point)
        if found is None:
            raise ConnectivityError(f"substrate tie at {stack.where(point)} found no Metal1")
        pieces.setdefault(found.cluster_id, ([], []))[1].append(stack.where(point))

    if len(pieces) > 1:
        lines = [f"{net} lies on {len(pieces)} pieces of metal"]
        for number, (sites, tie_sites) in enumerate(pieces.values(), 1):
            parts = sites[:]
            if tie_sites:
                shown = ", ".join(tie_sites[:SHOWN_TIES])
                more = len(tie_sites) - SHOWN_TIES
                parts.append(f"substrate ties on {len(tie_sites)} Metal1 islands at {shown}"
                             + (f" and {more} more" if more > 0 else ""))
            lines.append(f"  piece {number}: " + "; ".join(parts))
        raise ConnectivityError("\n".join(lines))
    sites, tie_sites = next(iter(pieces.values()))
    islands = len(tie_sites)
    return f"{net}: one piece, {len(sites)} texts, substrate ties on {islands} Metal1 islands"


def check(path, nets, tie_net=None):
    """Summary lines of a passing layout; raises ConnectivityError otherwise."""
    if not Path(path).is_file():
        raise ConnectivityError(f"{path} does not exist")
    stack = Stack(path, kit_layers())
    ties = stack.substrate_ties() if tie_net else []
    return [check_net(stack, net, ties if net == tie_net else ()) for net in nets]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Named nets joined in metal alone.")
    parser.add_argument("gds")
    parser.add_argument("--net", action="append", help="net name (default vss and vcc)")
    parser.add_argument("--ties", default="vss", metavar="NET",
                        help="net that holds every p+ substrate tie (default vss, '' for none)")
    args = parser.parse_args(argv)
    try:
        lines = check(args.gds, args.net or ["vss", "vcc"], args.ties or None)
    except ConnectivityError as error:
        print(f"metal connectivity of {args.gds}: FAIL\n{error}", file=sys.stderr)
        return 1
    print(f"metal connectivity of {args.gds}: pass")
    for line in lines:
        print(f"  {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
