# -----------------------------------------------------------------------------
# rules.py: latch-up tie distance and wide-line spacing on a GDS
# -----------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db

from tsuru.cpu import print_own_cpu

# Layer numbers are read from the kit's layer properties,
# ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp under $PDK_ROOT.
LAYER_FILE = Path("ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

LAYERS = {
    "activ":       "Activ.drawing",
    "nwell":       "NWell.drawing",
    "pwell_block": "PWell.block",
    "psd":         "pSD.drawing",
    "nsd_block":   "nSD.block",
    "metal1":      "Metal1.drawing",
    "metal2":      "Metal2.drawing",
    "metal3":      "Metal3.drawing",
    "metal4":      "Metal4.drawing",
    "metal5":      "Metal5.drawing",
    "topmetal2":   "TopMetal2.drawing",
}

# LU.b, um
TIE_REACH = 20.0
CIRCLE_POINTS = 64

# Wide-line spacing, um: (layer, wider than, space, parallel run above)
WIDE_RULES = [
    ("metal1",    0.30, 0.22,  1.0),
    ("metal1",   10.0,  0.60, 10.0),
    ("metal2",    0.39, 0.24,  1.0),
    ("metal2",   10.0,  0.60, 10.0),
    ("metal3",    0.39, 0.24,  1.0),
    ("metal3",   10.0,  0.60, 10.0),
    ("metal4",    0.39, 0.24,  1.0),
    ("metal4",   10.0,  0.60, 10.0),
    ("metal5",    0.39, 0.24,  1.0),
    ("metal5",   10.0,  0.60, 10.0),
    ("topmetal2", 5.0,  5.00, 50.0),
]


class RuleError(RuntimeError):
    """A layout or layer file that cannot be checked."""


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

def layer_numbers(path):
    """Map each name of LAYERS to its (layer, datatype) in the kit's .lyp."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no layer file")
    text = path.read_text()
    found = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>\s*([^<]*?)\s*</name>", block)
        source = re.search(r"<source>\s*(\d+)/(\d+)", block)
        if name and source:
            found[name.group(1)] = (int(source.group(1)), int(source.group(2)))
    numbers = {}
    for key, name in LAYERS.items():
        if name not in found:
            raise RuleError(f"{path}: no layer {name}")
        numbers[key] = found[name]
    return numbers


def read_layout(path, numbers):
    """Flattened regions of the top cell of a GDS, one for each layer key."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, one expected")
    top = tops[0]
    regions = {}
    for key, (number, datatype) in numbers.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        regions[key] = region.merged()
    if regions["activ"].is_empty() and all(
            regions[key].is_empty() for key in regions if key.startswith(("metal", "top"))):
        raise RuleError(f"{path}: no active area and no metal in {top.name}")
    return layout.dbu, regions


def top_cell_name(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout.top_cells()[0].name


# -----------------------------------------------------------------------------
# LU.b
# -----------------------------------------------------------------------------

def latchup(regions, dbu, reach=TIE_REACH):
    """Parts of N+ areas outside an n-well further than reach from a tie.

    N+ and the substrate tie are derived as in the kit's DRC deck: N+ is
    Activ outside pSD and nSD block, and a tie is Activ in pSD, both in
    p-substrate (not n-well, not PWell block). The reach is a polygon inside
    the circle, so a point near the limit on a diagonal counts as too far.
    """
    extent = db.Region(
        (regions["activ"] + regions["nwell"] + regions["pwell_block"]).bbox().enlarged(1, 1))
    substrate = extent - regions["pwell_block"] - regions["nwell"]
    activ = regions["activ"]
    n_plus = (activ - regions["psd"] - regions["nsd_block"]) & substrate
    ties = activ & regions["psd"] & substrate

    radius = reach / dbu
    circle = db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)])
    covered = db.Region()
    for polygon in ties.each():
        covered.insert(db.Region(polygon).minkowski_sum(circle))
    return (n_plus - covered.merged()).merged()


# -----------------------------------------------------------------------------
# Wide-line spacing
# -----------------------------------------------------------------------------

def wide_parts(region, width, dbu):
    """Parts of a region wider than width, to one database unit."""
    half = int(round(width / dbu)) // 2 + 1
    return region.sized(-half).sized(half) & region


def wide_spacing(region, dbu, wider, space, run):
    """Edge pairs closer than space beside a part wider than `wider`.

    Pairs are measured edge to edge in projection and kept where the run
    of one edge along the other is above `run` and one edge lies on the
    wide part.
    """
    if region.is_empty():
        return []
    wide = wide_parts(region, wider, dbu)
    if wide.is_empty():
        return []
    wide_edges = wide.edges()
    pairs = region.space_check(
        int(round(space / dbu)), False, db.Metrics.Projection, None,
        int(round(run / dbu)) + 1, None)
    found = []
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            if not (db.Edges([edge]) & wide_edges).is_empty():
                found.append(pair)
                break
    return found


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def kit_layer_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set")
    return Path(root) / LAYER_FILE


def netlist_cells(path):
    """Names of the subcircuits of a SPICE netlist."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no netlist")
    return re.findall(r"^\s*\.subckt\s+(\S+)", path.read_text(), re.M | re.I)


def check(gds, layer_file=None, netlist=None):
    numbers = layer_numbers(layer_file or kit_layer_file())
    dbu, regions = read_layout(gds, numbers)
    if netlist is not None:
        top = top_cell_name(gds)
        if top not in netlist_cells(netlist):
            raise RuleError(f"{netlist}: no subcircuit {top}, the top cell of {gds}")
    far = latchup(regions, dbu)
    spacing = []
    for key, wider, space, run in WIDE_RULES:
        for pair in wide_spacing(regions[key], dbu, wider, space, run):
            spacing.append((key, space, pair))
    return dbu, far, spacing


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing of a GDS")
    parser.add_argument("gds")
    parser.add_argument("--layers", help="layer properties file (default: the kit's)")
    parser.add_argument("--netlist",
                        help="extracted netlist that must hold the GDS's top cell")
    parser.add_argument("--count-only", action="store_true",
                        help="exit 0 when the counts were made, whatever they are")
    args = parser.parse_args(argv)

    try:
        dbu, far, spacing = check(args.gds, args.layers, args.netlist)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    for polygon in far.each():
        box = polygon.bbox()
        print(f"LU.b: N+ beyond {TIE_REACH:g} um of a tie at "
              f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to "
              f"({box.right * dbu:.3f}, {box.top * dbu:.3f})")
    for key, space, pair in spacing:
        box = pair.bbox()
        print(f"wide space: {key} under {space:g} um at "
              f"({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f})")
    print(f"lu_b_violations = {far.count()}")
    print(f"wide_space_violations = {len(spacing)}")
    if args.count_only:
        return 0
    return 1 if far.count() or spacing else 0


if __name__ == "__main__":
    status = main()
    print_own_cpu()
    sys.exit(status)
