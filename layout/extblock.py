# ---------------------------------------------------------------------------
# extblock.py  EXTBlock over the rppd units of Magic's GDS
# ---------------------------------------------------------------------------
# Run as: klayout -zz -r layout/extblock.py -rd source=IN.gds -rd target=OUT.gds
# Magic writes rppd without EXTBlock (111/0). The kit's PCell covers the
# resistor poly, heads included, with EXTBlock 0.18 um beyond it.

import sys

import klayout.db as db

POLY     = (5, 0)
POLY_RES = (128, 0)
EXTBLOCK = (111, 0)
MARGIN   = 0.18


def main():
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    if top is None or top.name != "pelta_array":
        sys.exit(f"extblock: {source} has no top cell pelta_array")

    poly = db.Region(top.begin_shapes_rec(layout.layer(*POLY)))
    body = db.Region(top.begin_shapes_rec(layout.layer(*POLY_RES)))
    if body.is_empty():
        sys.exit(f"extblock: {source} holds no rppd body")

    # body and its two heads, grown by the margin
    resistors = (body + poly.interacting(body)).merged()
    margin = int(round(MARGIN / layout.dbu))
    block = resistors.sized(margin)
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(target)
    print(f"extblock: {body.count()} rppd bodies covered")


main()
