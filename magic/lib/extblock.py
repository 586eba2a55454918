"""Adds EXTBlock (111/0) over every rppd resistor of a GDS that Magic wrote.

    python3 magic/lib/extblock.py GDS [GDS ...]     (rewrites each file in place)

Magic's IHP SG13G2 output has no EXTBlock (signoff help drawn, IHP traps).
The kit's own rppd PCell draws it as the resistor's poly box (body and both
GatPoly ends) grown by 0.20 um across the body and 0.18 um along it; this
does the same for each PolyRes (128/0) shape.  A file without PolyRes fails: nothing to mend is an
error here, not a pass.
"""
import sys

import klayout.db as db

POLYRES = (128, 0)
GATPOLY = (5, 0)
EXTBLOCK = (111, 0)
GROW_ACROSS_UM = 0.20
GROW_ALONG_UM = 0.18


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, expected 1")
    top = tops[0]
    res_index = layout.find_layer(*POLYRES)
    poly_index = layout.find_layer(*GATPOLY)
    if res_index is None or poly_index is None:
        raise ValueError(f"{path}: no PolyRes or GatPoly: no rppd to mend")
    bodies = db.Region(top.begin_shapes_rec(res_index)).merged()
    poly = db.Region(top.begin_shapes_rec(poly_index)).merged()
    if bodies.is_empty():
        raise ValueError(f"{path}: no PolyRes shape")
    out = db.Region()
    for body in bodies.each():
        ends = poly.interacting(db.Region(body))
        if ends.count() != 2:
            raise ValueError(f"{path}: resistor at {body.bbox()} touches {ends.count()} GatPoly ends, not 2")
        box = (ends + db.Region(body)).bbox()
        vertical = body.bbox().height() >= body.bbox().width()
        across = round(GROW_ACROSS_UM / layout.dbu)
        along = round(GROW_ALONG_UM / layout.dbu)
        dx, dy = (across, along) if vertical else (along, across)
        out.insert(box.enlarged(dx, dy))
    top.shapes(layout.layer(*EXTBLOCK)).insert(out.merged())
    layout.write(path)
    return bodies.count()


def main(argv):
    if not argv:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    status = 0
    for path in argv:
        try:
            print(f"{path}: EXTBlock over {add_extblock(path)} resistor(s)")
        except Exception as error:  # a file that can't be mended fails the build
            print(f"{path}: FAIL: {error}")
            status = 2
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
