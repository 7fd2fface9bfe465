#!/usr/bin/env python3
"""Largest distance from any part of N+ active outside an N-well to its nearest substrate tie (LU.b)."""
import argparse
import math
import os
import re
import sys
from pathlib import Path

import klayout.db as kdb

# GDS layers, as the kit's KLayout deck reads them (rule_decks/layers_def.drc)
LAYERS = {
    "activ": (1, 0),
    "psd": (14, 0),
    "nsd_block": (7, 21),
    "nwell": (31, 0),
    "pwell_block": (46, 21),
    "digisub": (60, 0),
}

# The circle is a polygon with its corners on the radius, so it lies inside the true circle and the
# distance found is never below the true one; 256 corners keep it within 0.01 % above.
SIDES = 256


class LayoutError(RuntimeError):
    pass


def read_layers(path, cell_name=None):
    """The cell's name, its merged shapes on each layer, flattened, and its bounding box."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no layout at {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path} cannot be read: {str(error).splitlines()[0]}") from None

    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            raise LayoutError(f"{path} has no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise LayoutError(f"{path} has top cells {names}: name one")
        top = tops[0]

    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index))
        region.merge()
        regions[name] = region
    return top.name, layout.dbu, top.bbox(), regions


def netlist_cell(path):
    """The first subcircuit of a netlist: under sign-off, the extracted cell whose layout is measured."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no netlist at {path}")
    found = re.search(r"^\s*\.subckt\s+(\S+)", path.read_text(errors="replace"), re.M | re.I)
    if not found:
        raise LayoutError(f"{path} holds no subcircuit")
    return found.group(1)


def derive(dbu, bbox, layers):
    """N+ active in the P-well and the substrate ties, as the deck derives nact_fet and ptap."""
    chip = kdb.Region(bbox)
    digisub = layers["digisub"]
    digisub_gap = digisub - digisub.sized(-max(1, round(0.001 / dbu)))
    pwell = chip - layers["pwell_block"] - layers["nwell"] - digisub_gap

    nactiv = layers["activ"] - (layers["psd"] + layers["nsd_block"])
    pactiv = layers["activ"] & layers["psd"]
    return nactiv & pwell, pactiv & pwell


def reach(ties, radius):
    """Every point within radius (database units) of a tie, with the circle drawn inside."""
    corners = [kdb.Point(round(radius * math.cos(2 * math.pi * k / SIDES)),
                         round(radius * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)]
    circle = kdb.Polygon(corners)

    # The edges are swept one at a time, because a tie ring's hole must shrink, not fill.
    covered = ties.dup()
    for edge in ties.edges().each():
        covered.insert(circle.minkowski_sum(edge, False))
    covered.merge()
    return covered


def farthest(nplus, ties):
    """Largest distance (database units) from nplus to ties, and a box near where it is reached."""
    if nplus.is_empty():
        raise LayoutError("no N+ active outside an N-well")
    if ties.is_empty():
        raise LayoutError("no substrate tie")

    # The radius stays a whole number of units, and a polygon's corners round by half a unit at
    # most, so the circle is drawn one unit short to stay inside.
    span = (nplus + ties).bbox()
    low = 0
    high = math.ceil(math.hypot(span.width(), span.height()) / math.cos(math.pi / SIDES)) + 2
    if not (nplus - reach(ties, high - 1)).is_empty():
        raise LayoutError("the search does not cover the layout")
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - reach(ties, middle - 1)).is_empty():
            high = middle
        else:
            low = middle
    left = nplus - reach(ties, low - 1) if low > 0 else nplus
    return high, next(left.each()).bbox()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to measure (default: the only top cell)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="measure the cell of this netlist's first subcircuit "
                             "(default: $SIGNOFF_NETLIST when set)")
    args = parser.parse_args(argv)

    try:
        cell = args.cell or (netlist_cell(args.netlist) if args.netlist else None)
        name, dbu, bbox, layers = read_layers(args.gds, cell)
        nplus, ties = derive(dbu, bbox, layers)
        distance, where = farthest(nplus, ties)
    except LayoutError as error:
        print(f"tie_distance: {error}", file=sys.stderr)
        return 1

    centre = where.center()
    print(f"cell {name}: farthest N+ near x {centre.x * dbu:.3f} um, y {centre.y * dbu:.3f} um")
    print(f"max_um = {distance * dbu:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
