import sys

import klayout.db as db

POLY = (5, 0)
RPPD = (128, 0)
EXTBLOCK = (111, 0)
SURROUND_UM = 0.18  # over the resistor's poly, heads included, as the kit's PCell draws it


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: extblock.py LAYOUT.gds")
    path = sys.argv[1]
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(*POLY)))
    body = db.Region(top.begin_shapes_rec(layout.layer(*RPPD)))
    if body.is_empty():
        sys.exit(f"{path}: no rppd body on {RPPD}")
    # Magic writes rppd without EXTBlock, which the kit's DRC and LVS need.
    resistors = (poly.interacting(body) + body).merged()
    block = db.Region()
    for polygon in resistors.each():
        block.insert(polygon.bbox())
    block = block.sized(round(SURROUND_UM / layout.dbu))
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(path)
    print(f"{path}: EXTBlock over {block.count()} resistor(s)")


if __name__ == "__main__":
    main()
