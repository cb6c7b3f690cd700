# ------------------------------------------------------------------------------
# resistor_marks.py: EXTBlock and nSD over Magic's poly resistors
# ------------------------------------------------------------------------------

import argparse
import sys

import klayout.db as db

# GDS numbers from the kit's layer map, libs.tech/klayout/tech/sg13g2.lyp
GATPOLY  = (5, 0)
NSD      = (7, 0)
EXTBLOCK = (111, 0)
POLYRES  = (128, 0)

# The marks cover the resistor's whole poly, grown as Magic's own GDS rules
# for these layers would grow it.
GROW_NM = 180


def mark(path):
    layout = db.Layout()
    layout.read(path)
    dbu = layout.dbu
    poly = layout.layer(*GATPOLY)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    nsd = layout.layer(*NSD)
    count = 0
    for cell in layout.each_cell():
        body = db.Region(cell.shapes(polyres))
        if body.is_empty():
            continue
        heads = db.Region(cell.shapes(poly)).interacting(body)
        region = (heads + body).merged().sized(round(GROW_NM * 1e-3 / dbu))
        cell.shapes(extblock).insert(region)
        if cell.name.startswith("rhigh"):
            cell.shapes(nsd).insert(region)
        count += 1
    layout.write(path)
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description="add resistor marks to GDS files")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    for path in args.gds:
        print(f"{path}: {mark(path)} resistor cells marked")
    return 0


if __name__ == "__main__":
    sys.exit(main())
