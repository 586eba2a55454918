#!/usr/bin/env python3
"""Layout check of common-centroid differential pairs (GDS, IHP SG13G2).

    python3 checks/layout_check.py GDS [GDS ...]

One line per file: CELL: PASS, or CELL: FAIL: <message>[; <message> ...].
Exit 0 all pass, 1 any cell fails, 2 any file cannot be checked (missing,
unreadable, garbled, no G1/G2 labels, no gates).
"""
import os
import sys

import klayout.db as db

# Limits, um.
CENTROID_TOL_UM = 0.01     # G1/G2 centroid match, whole cell (x, y) and per row (x)
FLOAT_EPS_UM = 1e-9        # float noise, not a tolerance

# GDS layers (layer, datatype) written by Magic for IHP SG13G2.
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_TEXT = (30, 25)
# GatPoly up to Metal3: enough to tell a gate's net (diffusion left out).
GATE_STACK = (GATPOLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3)
GATE_NETS = ("G1", "G2")


class Unusable(Exception):
    """The file lacks what the check needs: the verdict is undecided."""


class Cell:
    """One flat cell: its layout, top cell and the layers the check reads."""

    def __init__(self, path):
        if not os.path.isfile(path):
            raise Unusable(f"no such file: {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except Exception as e:  # KLayout raises RuntimeError on garbage
            raise Unusable(f"unreadable GDS: {str(e).splitlines()[0]}")
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise Unusable(f"{len(tops)} top cells, expected 1")
        self.top = tops[0]
        self.name = self.top.name
        self.dbu = self.layout.dbu

    def index(self, ld):
        return self.layout.find_layer(*ld)

    def region(self, ld):
        i = self.index(ld)
        if i is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(i)).merged()

    def texts(self, ld):
        i = self.index(ld)
        if i is None:
            return []
        it = self.top.begin_shapes_rec(i)
        return [t.string for t in db.Texts(it).each()]

    def um(self, dbu_value):
        return dbu_value * self.dbu

    def um4(self, dbu_value):
        """Length in um, 4 decimals, no '-0.0000'."""
        return f"{round(self.um(dbu_value), 4) + 0.0:.4f}"


# ---- geometry -------------------------------------------------------------

def gates_of(cell):
    """Gate areas: GatPoly over Activ, one polygon per finger."""
    return cell.region(GATPOLY) & cell.region(ACTIV)


def tap_of(cell):
    """Tap diffusion: Activ polygons that touch no GatPoly."""
    return cell.region(ACTIV).not_interacting(cell.region(GATPOLY))


def moment(poly):
    """(area, area * cx, area * cy) of a polygon with holes, in dbu."""
    def ring(pts):
        a = mx = my = 0.0
        for p, q in zip(pts, pts[1:] + pts[:1]):
            c = p.x * q.y - q.x * p.y
            a += c / 2.0
            mx += (p.x + q.x) * c / 6.0
            my += (p.y + q.y) * c / 6.0
        return (a, mx, my) if a >= 0 else (-a, -mx, -my)
    a, mx, my = ring(list(poly.each_point_hull()))
    for h in range(poly.holes()):
        ha, hx, hy = ring(list(poly.each_point_hole(h)))
        a, mx, my = a - ha, mx - hx, my - hy
    return a, mx, my


def centroid(polys):
    """Total area (dbu^2) and area-weighted centroid (dbu) of polygons."""
    a = mx = my = 0.0
    for p in polys:
        pa, px, py = moment(p)
        a, mx, my = a + pa, mx + px, my + py
    if a == 0:
        return 0.0, None, None
    return a, mx / a, my / a


def inner_point(poly):
    """A point inside the polygon (bbox centre, else a trapezoid's centre)."""
    c = poly.bbox().center()
    if poly.inside(c):
        return c
    for t in db.Region(poly).decompose_trapezoids_to_region().each():
        return t.bbox().center()
    raise Unusable("empty gate polygon")


def hole_regions(poly):
    return db.Region([db.Polygon(list(poly.each_point_hole(h)))
                      for h in range(poly.holes())])


# ---- nets -----------------------------------------------------------------

def gate_net_prober(cell):
    """A function gate polygon -> set of label names on its GatPoly net."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(cell.layout, cell.top, []))
    layers = []
    for ld in GATE_STACK:
        i = cell.index(ld)
        if i is None:
            i = cell.layout.layer(*ld)  # absent layer: empty, still connected
        layers.append(l2n.make_layer(i, f"l{ld[0]}_{ld[1]}"))
    for lay in layers:
        l2n.connect(lay)
    for a, b in zip(layers, layers[1:]):
        l2n.connect(a, b)
    for ld, metal in ((METAL1_TEXT, layers[2]), (METAL3_TEXT, layers[6])):
        i = cell.index(ld)
        if i is not None:
            l2n.connect(metal, l2n.make_text_layer(i, f"t{ld[0]}_{ld[1]}"))
    l2n.extract_netlist()
    poly = layers[0]

    def names(gate):
        net = l2n.probe_net(poly, inner_point(gate))
        if net is None or not net.name:
            return set()
        return set(net.name.split(","))
    return names


def gate_side(names):
    """'G1', 'G2', None (dummy) or 'short' (G1 and G2 on one net)."""
    hit = [n for n in GATE_NETS if n in names]
    if len(hit) == 2:
        return "short"
    return hit[0] if hit else None


# ---- rows -----------------------------------------------------------------

def rows_of(gates):
    """Gates grouped by overlapping y span, top row first, each left to right."""
    polys = sorted(gates.each(), key=lambda p: -p.bbox().top)
    rows = []
    for p in polys:
        b = p.bbox()
        if rows and b.top > rows[-1]["bottom"]:
            rows[-1]["gates"].append(p)
            rows[-1]["bottom"] = min(rows[-1]["bottom"], b.bottom)
        else:
            rows.append({"top": b.top, "bottom": b.bottom, "gates": [p]})
    for r in rows:
        r["gates"].sort(key=lambda p: p.bbox().center().x)
    return rows


def row_label(cell, i, row):
    return f"row {i + 1} (y {cell.um(row['bottom']):.3f}..{cell.um(row['top']):.3f} um)"


def with_sides(rows, names):
    """Each row's gates as (polygon, side) pairs, side as gate_side gives."""
    return [dict(r, gates=[(p, gate_side(names(p))) for p in r["gates"]]) for r in rows]


def of_side(gates, which):
    return [p for p, s in gates if s == which]


# ---- checks: each returns a list of defect messages ------------------------

def check_guard_ring(cell, gates):
    tap = tap_of(cell)
    if tap.is_empty():
        return ["guard ring missing"]
    out = []
    closed = [p for p in tap.each()
              if p.holes() > 0 and (gates - hole_regions(p)).is_empty()]
    if not closed:
        out.append("guard ring open")
    bare = tap - cell.region(METAL1)
    no_cont = tap.not_interacting(cell.region(CONT))
    if not bare.is_empty():
        out.append(f"guard ring not strapped: {cell.um(cell.um(bare.area())):.4f} um2 "
                   f"of tap without Metal1")
    if not no_cont.is_empty():
        out.append(f"guard ring not strapped: {no_cont.count()} tap piece(s) without Cont")
    return out


def check_dummies(cell, rows):
    out = []
    for i, row in enumerate(rows):
        g = row["gates"]
        label = row_label(cell, i, row)
        for end, (_, side) in (("left", g[0]), ("right", g[-1])):
            if side is not None:
                out.append(f"dummy finger missing: {label} {end}")
        for p, side in g[1:-1]:
            if side is None:
                x = cell.um(p.bbox().center().x)
                out.append(f"dummy finger inside {label} at x {x:.3f} um")
    return out


def off(cell, a, b):
    return abs(cell.um(a - b)) > CENTROID_TOL_UM + FLOAT_EPS_UM


def check_centroid(cell, rows):
    out = []
    every = [pair for r in rows for pair in r["gates"]]
    shorts = of_side(every, "short")
    if shorts:
        out.append(f"centroid broken: G1 and G2 shorted on {len(shorts)} gate(s)")
    g1, g2 = of_side(every, "G1"), of_side(every, "G2")
    if len(g1) != len(g2):
        out.append(f"centroid broken: {len(g1)} G1 gates vs {len(g2)} G2 gates")
    a1, x1, y1 = centroid(g1)
    a2, x2, y2 = centroid(g2)
    if a1 != a2:
        out.append(f"centroid broken: gate area G1 {cell.um(cell.um(a1)):.4f} um2 "
                   f"vs G2 {cell.um(cell.um(a2)):.4f} um2")
    if x1 is None or x2 is None:
        out.append(f"centroid broken: no {'G1' if x1 is None else 'G2'} gate")
        return out
    if off(cell, x1, x2) or off(cell, y1, y2):
        out.append(f"centroid broken: G1 - G2 dx {cell.um4(x1 - x2)} um, "
                   f"dy {cell.um4(y1 - y2)} um")
    for i, row in enumerate(rows):
        _, rx1, _ = centroid(of_side(row["gates"], "G1"))
        _, rx2, _ = centroid(of_side(row["gates"], "G2"))
        if rx1 is None and rx2 is None:
            continue
        if rx1 is None or rx2 is None:
            out.append(f"centroid broken: {row_label(cell, i, row)} has one side only")
        elif off(cell, rx1, rx2):
            out.append(f"centroid broken: {row_label(cell, i, row)} G1 - G2 "
                       f"dx {cell.um4(rx1 - rx2)} um")
    return out


def check_cell(path):
    """(cell name, list of defects); raises Unusable if undecidable."""
    cell = Cell(path)
    labels = set(cell.texts(METAL1_TEXT)) | set(cell.texts(METAL3_TEXT))
    missing = [n for n in GATE_NETS if n not in labels]
    if missing:
        raise Unusable(f"no {'/'.join(missing)} label")
    gates = gates_of(cell)
    if gates.is_empty():
        raise Unusable("no gates (GatPoly over Activ)")
    rows = with_sides(rows_of(gates), gate_net_prober(cell))
    return cell.name, (check_guard_ring(cell, gates) + check_dummies(cell, rows)
                       + check_centroid(cell, rows))


def main(argv):
    if not argv:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    status = 0
    for path in argv:
        stem = os.path.splitext(os.path.basename(path))[0]
        try:
            name, defects = check_cell(path)
        except Unusable as e:
            print(f"{stem}: FAIL: cannot check: {e}")
            status = 2
            continue
        except Exception as e:  # a crash is an undecided result, never a pass
            print(f"{stem}: FAIL: cannot check: {type(e).__name__}: {e}")
            status = 2
            continue
        if defects:
            print(f"{name}: FAIL: {'; '.join(defects)}")
            status = max(status, 1)
        else:
            print(f"{name}: PASS")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
