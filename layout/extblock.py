"""Add EXTBlock (111/0) over the rppd resistors of a flat GDS written by Magic."""
import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    poly = layout.find_layer(*POLY)
    body = layout.find_layer(*POLYRES)
    if poly is None or body is None:
        raise SystemExit(f"{path}: no poly resistor found")
    bodies = db.Region(top.begin_shapes_rec(body)).merged()
    heads = db.Region(top.begin_shapes_rec(poly)).interacting(bodies)
    resistors = (bodies + heads).merged()
    top.shapes(layout.layer(*EXTBLOCK)).insert(resistors.sized(int(round(GROW_UM / layout.dbu))))
    layout.write(path)
    return resistors.count()


if __name__ == "__main__":
    print(f"EXTBlock added over {add_extblock(sys.argv[1])} resistor(s)")
