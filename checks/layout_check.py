#!/usr/bin/env python3
"""Layout check of the fanloop primitives (docs/layout-check.md)."""
import os
import re
import sys

import klayout.db as db

# Limits, um.
CENTROID_TOL_UM = 0.01     # side centroid match, whole cell (x, y) and per row (x)
FLOAT_EPS_UM = 1e-9        # float noise, not a tolerance
# An end dummy sits at its row's finger pitch and has the row's gate size;
# one moved further out no longer gives the end finger a neighbour's edge.
DUMMY_PITCH_TOL_UM = 0.05  # dummy to its neighbour against the row's pitch
DUMMY_SIZE_TOL_UM = 0.005  # dummy gate width and length against the row's (one grid step)
# Every point of a tap lies within this of a contact on the same tap, in x and
# in y (KLayout's sizing of the contacts); the clean cells reach 0.18 um.
CONTACT_REACH_UM = 0.5

# GDS layers (layer, datatype) written by Magic for IHP SG13G2.
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_TEXT = (30, 25)
METALS = (METAL1, VIA1, METAL2, VIA2, METAL3)
POLYRES = (128, 0)          # rppd body
EXTBLOCK = (111, 0)         # added by magic/lib/extblock.py, not by Magic
MIM = (36, 0)
VMIM = (129, 0)             # MIM top plate to TopMetal1
METAL5 = (67, 0)            # MIM bottom plate
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPMETAL1_TEXT = (126, 25)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
TOPMETAL2_TEXT = (134, 25)
CAP_STACK = (METAL5, TOPVIA1, TOPMETAL1, TOPVIA2, TOPMETAL2)
USAGE = "python3 checks/layout_check.py GDS [GDS ...]"
RING_NET = "B"
SHEET_NET = "BOT"
LIST_AT_MOST = 4            # grid positions named in one message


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


# ---- rule sets ----------------------------------------------------------------

def by_gate(a, b):
    """Side from the gate net: a, b, 'short' (both) or None."""
    def side(f):
        return pick(f["gate"], a, b)
    return side


def by_diffusion(a, b):
    """Side from the source/drain nets: a finger touching a, b, both or none."""
    def side(f):
        return pick(set().union(*f["sd"]) if f["sd"] else set(), a, b)
    return side


def pick(names, a, b):
    hit = [n for n in (a, b) if n in names]
    if len(hit) == 2:
        return "short"
    return hit[0] if hit else None


class Rules:
    def __init__(self, a, b, side, equal_area, every_row):
        self.a, self.b = a, b
        self.side = side
        self.equal_area = equal_area
        self.every_row = every_row  # False: only rows with a side finger are sided


RULES = {
    "diffpair_cc_": Rules("G1", "G2", by_gate("G1", "G2"), True, True),
    "mirror_cas_": Rules("XR", "XO", by_diffusion("XR", "XO"), False, True),
    "dac_unit_": Rules("SWP", "SWN", by_gate("SWP", "SWN"), True, False),
}


def rules_for(name):
    """The check of a cell kind: check(cell) -> defect messages."""
    checks = {prefix: (lambda cell, r=rules: check_rows(cell, r))
              for prefix, rules in RULES.items()}
    checks.update({"res_array_": check_res, "cap_array_": check_cap})
    for prefix, check in checks.items():
        if name.startswith(prefix):
            return check
    raise Unusable(f"unknown cell kind '{name}': no rules for it "
                   f"(prefixes {', '.join(checks)})")


# ---- geometry -------------------------------------------------------------

def gates_of(cell):
    """Gate areas: GatPoly over Activ, one polygon per finger."""
    return cell.region(GATPOLY) & cell.region(ACTIV)


def tap_of(cell):
    """Tap diffusion: Activ polygons that touch no GatPoly."""
    return cell.region(ACTIV).not_interacting(cell.region(GATPOLY))


def diffusion_of(cell):
    """Source/drain (and tap) diffusion: Activ not under GatPoly."""
    return cell.region(ACTIV) - cell.region(GATPOLY)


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
    raise Unusable("empty polygon")


def hole_regions(poly):
    return db.Region([db.Polygon(list(poly.each_point_hole(h)))
                      for h in range(poly.holes())])


# ---- nets -----------------------------------------------------------------

def net_prober(cell):
    """Functions gate polygon -> label set and diffusion polygon -> label set,
    and the set of every net name.

    Connectivity: diffusion (Activ not under GatPoly) and GatPoly through Cont
    to Metal1, then up to Metal3; labels on Metal1 and Metal3 name the nets.
    """
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(cell.layout, cell.top, []))

    def layer(ld):
        i = cell.index(ld)
        if i is None:
            i = cell.layout.layer(*ld)  # absent layer: empty, still connected
        return l2n.make_layer(i, f"l{ld[0]}_{ld[1]}")
    activ, poly, cont = layer(ACTIV), layer(GATPOLY), layer(CONT)
    sd = activ - poly
    l2n.register(sd, "sd")
    metals = [layer(ld) for ld in METALS]
    for lay in [sd, poly, cont] + metals:
        l2n.connect(lay)
    l2n.connect(sd, cont)
    l2n.connect(poly, cont)
    l2n.connect(cont, metals[0])
    for a, b in zip(metals, metals[1:]):
        l2n.connect(a, b)
    for ld, metal in ((METAL1_TEXT, metals[0]), (METAL3_TEXT, metals[-1])):
        i = cell.index(ld)
        if i is not None:
            l2n.connect(metal, l2n.make_text_layer(i, f"t{ld[0]}_{ld[1]}"))
    l2n.extract_netlist()

    def names_on(lay):
        def names(p):
            net = l2n.probe_net(lay, inner_point(p))
            if net is None or not net.name:
                return set()
            return set(net.name.split(","))
        return names
    named = {n for c in l2n.netlist().each_circuit() for net in c.each_net()
             if net.name for n in net.name.split(",")}
    return names_on(poly), names_on(sd), named


def fingers_of(cell, gates):
    """Each gate as a finger (polygon, gate net names, its diffusions' net
    names), and the set of every net name."""
    gate_names, sd_names, named = net_prober(cell)
    sd = diffusion_of(cell)
    out = []
    for p in gates.each():
        pieces = sd.interacting(db.Region(p))
        out.append({"poly": p, "gate": gate_names(p),
                    "sd": [sd_names(q) for q in pieces.each()]})
    return out, named


def is_dummy(finger):
    return RING_NET in finger["gate"]


# ---- rows -----------------------------------------------------------------

def rows_of(fingers):
    """Fingers grouped by overlapping y span, top row first, each left to right."""
    rows = []
    for f in sorted(fingers, key=lambda f: -f["poly"].bbox().top):
        b = f["poly"].bbox()
        if rows and b.top > rows[-1]["bottom"]:
            rows[-1]["fingers"].append(f)
            rows[-1]["bottom"] = min(rows[-1]["bottom"], b.bottom)
        else:
            rows.append({"top": b.top, "bottom": b.bottom, "fingers": [f]})
    for r in rows:
        r["fingers"].sort(key=lambda f: f["poly"].bbox().center().x)
    return rows


def row_label(cell, i, row):
    return f"row {i + 1} (y {cell.um(row['bottom']):.3f}..{cell.um(row['top']):.3f} um)"


def x_of(cell, finger):
    return f"{cell.um(finger['poly'].bbox().center().x):.3f}"


def with_sides(rows, rules):
    """Each finger gets 'side' (rules.side, None for dummies); rows get 'sided'."""
    for r in rows:
        for f in r["fingers"]:
            f["side"] = None if is_dummy(f) else rules.side(f)
        r["sided"] = rules.every_row or any(f["side"] for f in r["fingers"])
    return rows


def of_side(fingers, which):
    return [f["poly"] for f in fingers if f["side"] == which]


# ---- checks: each returns a list of defect messages ------------------------

def gate_kind(cell, gates):
    """'pmos' (gates in pSD), 'nmos' (none in pSD) or 'mixed'."""
    psd = cell.region(PSD)
    if (gates & psd).is_empty():
        return "nmos"
    if (gates - psd).is_empty():
        return "pmos"
    return "mixed"


def tap_kind(cell, tap):
    """'ptap' (all pSD, no NWell), 'ntap' (all NWell, no pSD) or 'mixed'."""
    psd, nwell = cell.region(PSD), cell.region(NWELL)
    if (tap - psd).is_empty() and (tap & nwell).is_empty():
        return "ptap"
    if (tap - nwell).is_empty() and (tap & psd).is_empty():
        return "ntap"
    return "mixed"


def tap_need_of_gates(cell, gates):
    """(tap kind the gates need, how to name them); None: gates of both kinds."""
    # The implant, not the well, tells the gates' type: an ntap ring paints
    # NWell over nmos gates too, and a ptap ring leaves pmos gates without one.
    kind = gate_kind(cell, gates)
    return {"nmos": "ptap", "pmos": "ntap"}.get(kind), f"{kind} gates"


def check_tap_type(cell, tap, need, what):
    if need is None:
        return ["guard ring wrong tap type: gates both in and out of pSD"]
    have = tap_kind(cell, tap)
    if have != need:
        return [f"guard ring wrong tap type: {have} around {what}"]
    return []


def check_guard_ring(cell, inside, need, what):
    """The ring around the region inside: closed, of tap kind need, strapped."""
    tap = tap_of(cell)
    if tap.is_empty():
        return ["guard ring missing"]
    out = []
    closed = [p for p in tap.each()
              if p.holes() > 0 and (inside - hole_regions(p)).is_empty()]
    if not closed:
        out.append("guard ring open")
    out += check_tap_type(cell, tap, need, what)
    bare = tap - cell.region(METAL1)
    no_cont = tap.not_interacting(cell.region(CONT))
    if not bare.is_empty():
        out.append(f"guard ring not strapped: {cell.um(cell.um(bare.area())):.4f} um2 "
                   f"of tap without Metal1")
    if not no_cont.is_empty():
        out.append(f"guard ring not strapped: {no_cont.count()} tap piece(s) without Cont")
    return out + check_contact_reach(cell, tap)


def reach_of(piece, cuts, start):
    """Least sizing of the cuts, in dbu and not under start, that covers the
    tap piece, and a point of the piece that the next smaller one leaves bare."""
    covered = lambda d: (piece - cuts.sized(d)).is_empty()  # noqa: E731
    # A cut inside the piece, sized by the piece's larger side, covers it.
    box = piece.bbox()
    lo, hi = start - 1, max(box.width(), box.height(), start)
    while hi - lo > 1:
        mid = (lo + hi) // 2
        lo, hi = (lo, mid) if covered(mid) else (mid, hi)
    bare = piece - cuts.sized(hi - 1)
    return hi, bare.bbox().center()


def check_contact_reach(cell, tap):
    """Every tap piece with contacts: its farthest point from them within the limit."""
    cont = cell.region(CONT)
    limit = int(round(CONTACT_REACH_UM / cell.dbu))
    out = []
    for poly in tap.each():
        piece = db.Region(poly)
        cuts = cont & piece
        if cuts.is_empty() or (piece - cuts.sized(limit)).is_empty():
            continue
        reach, at = reach_of(piece, cuts, limit + 1)
        out.append(f"guard ring contact reach: tap {cell.um(reach):.3f} um from a contact "
                   f"at x {cell.um(at.x):.3f} y {cell.um(at.y):.3f} um "
                   f"(limit {CONTACT_REACH_UM:.3f} um)")
    return out


def check_dummies(cell, rows):
    out = []
    for i, row in enumerate(rows):
        f = row["fingers"]
        label = row_label(cell, i, row)
        for end, finger in (("left", f[0]), ("right", f[-1])):
            if is_dummy(finger):
                continue
            if finger["gate"]:
                out.append(f"dummy finger missing: {label} {end}")
            else:  # an end finger tied to no labelled net: its tie to B is broken
                out.append(f"dummy finger off net {RING_NET}: {label} {end} "
                           f"(gate on no labelled net)")
        for finger in f[1:-1]:
            if is_dummy(finger):
                out.append(f"dummy finger inside {label} at x {x_of(cell, finger)} um")
        out += check_dummy_place(cell, label, f)
    return out


def median(values):
    v = sorted(values)
    n = len(v)
    return v[n // 2] if n % 2 else (v[n // 2 - 1] + v[n // 2]) / 2


def check_dummy_place(cell, label, f):
    """End dummies at the row's pitch and with its gate size (inner fingers' medians)."""
    inner = f[1:-1]
    if len(inner) < 1:
        return []
    out = []
    x = [cell.um(g["poly"].bbox().center().x) for g in f]
    size = lambda g: (cell.um(g["poly"].bbox().width()), cell.um(g["poly"].bbox().height()))
    gaps = {"left": x[1] - x[0], "right": x[-1] - x[-2]}
    if len(inner) >= 2:
        pitch = median([b - a for a, b in zip(x[1:-2], x[2:-1])])
    elif is_dummy(f[0]) and is_dummy(f[-1]) and abs(gaps["left"] - gaps["right"]) > DUMMY_PITCH_TOL_UM + FLOAT_EPS_UM:
        # one inner finger: no pitch to hold the dummies to, but their gaps must agree
        out.append(f"dummy finger off pitch: {label} (gaps {gaps['left']:.3f} and {gaps['right']:.3f} um)")
        pitch = None
    else:
        pitch = None
    length = median([size(g)[0] for g in inner])
    width = median([size(g)[1] for g in inner])
    for end, k in (("left", 0), ("right", -1)):
        finger, gap = f[k], gaps[end]
        if not is_dummy(finger):
            continue
        if pitch is not None and abs(gap - pitch) > DUMMY_PITCH_TOL_UM + FLOAT_EPS_UM:
            out.append(f"dummy finger off pitch: {label} {end} "
                       f"({gap:.3f} um from its neighbour, pitch {pitch:.3f} um)")
        dl, dw = size(finger)
        if abs(dl - length) > DUMMY_SIZE_TOL_UM + FLOAT_EPS_UM or abs(dw - width) > DUMMY_SIZE_TOL_UM + FLOAT_EPS_UM:
            out.append(f"dummy finger size differs: {label} {end} "
                       f"({dw:.3f} x {dl:.3f} um against {width:.3f} x {length:.3f} um)")
    return out


def check_sides(cell, rows):
    """Every inner finger of a sided row has a side (shorts: check_centroid)."""
    out = []
    for i, row in enumerate(rows):
        if not row["sided"]:
            continue
        for f in row["fingers"][1:-1]:
            if not is_dummy(f) and f["side"] is None:
                gate = ",".join(sorted(f["gate"])) or "no net"
                out.append(f"finger on no side: {row_label(cell, i, row)} "
                           f"at x {x_of(cell, f)} um (gate {gate})")
    return out


def off(cell, a, b):
    return abs(cell.um(a - b)) > CENTROID_TOL_UM + FLOAT_EPS_UM


def check_centroid(cell, rows, rules):
    a, b = rules.a, rules.b
    out = []
    every = [f for r in rows if r["sided"] for f in r["fingers"]]
    shorts = of_side(every, "short")
    if shorts:
        out.append(f"centroid broken: {a} and {b} shorted on {len(shorts)} gate(s)")
    fa, fb = of_side(every, a), of_side(every, b)
    area_a, xa, ya = centroid(fa)
    area_b, xb, yb = centroid(fb)
    if rules.equal_area:
        if len(fa) != len(fb):
            out.append(f"centroid broken: {len(fa)} {a} gates vs {len(fb)} {b} gates")
        if area_a != area_b:
            out.append(f"centroid broken: gate area {a} {cell.um(cell.um(area_a)):.4f} um2 "
                       f"vs {b} {cell.um(cell.um(area_b)):.4f} um2")
    if xa is None or xb is None:
        out.append(f"centroid broken: no {a if xa is None else b} gate")
        return out
    if off(cell, xa, xb) or off(cell, ya, yb):
        out.append(f"centroid broken: {a} - {b} dx {cell.um4(xa - xb)} um, "
                   f"dy {cell.um4(ya - yb)} um")
    for i, row in enumerate(rows):
        if not row["sided"]:
            continue
        _, rxa, _ = centroid(of_side(row["fingers"], a))
        _, rxb, _ = centroid(of_side(row["fingers"], b))
        if rxa is None and rxb is None:
            continue
        if rxa is None or rxb is None:
            out.append(f"centroid broken: {row_label(cell, i, row)} has one side only")
        elif off(cell, rxa, rxb):
            out.append(f"centroid broken: {row_label(cell, i, row)} {a} - {b} "
                       f"dx {cell.um4(rxa - rxb)} um")
    return out


def ring_and_dummies(ring, named, labels, what, check):
    """Ring defects and check() of the dummies, which needs a net B: without
    one the cell says why, or cannot be checked."""
    if RING_NET in named:
        return ring + check()
    if RING_NET in labels:
        return ring + [f"dummy {what} not checked: label {RING_NET} is on no net"]
    if ring == ["guard ring missing"]:
        return [f"guard ring missing (no net {RING_NET}: dummies not checked)"]
    raise Unusable(f"no {RING_NET} label: dummies cannot be told")


def check_rows(cell, rules):
    """Transistor cells: ring, dummy fingers, sides and centroids."""
    labels = set(cell.texts(METAL1_TEXT)) | set(cell.texts(METAL3_TEXT))
    missing = [n for n in (rules.a, rules.b) if n not in labels]
    if missing:
        raise Unusable(f"no {'/'.join(missing)} label")
    gates = gates_of(cell)
    if gates.is_empty():
        raise Unusable("no gates (GatPoly over Activ)")
    ring = check_guard_ring(cell, gates, *tap_need_of_gates(cell, gates))
    fingers, named = fingers_of(cell, gates)
    rows = with_sides(rows_of(fingers), rules)
    return (ring_and_dummies(ring, named, labels, "fingers", lambda: check_dummies(cell, rows))
            + check_sides(cell, rows) + check_centroid(cell, rows, rules))


# ---- nets of a layer stack (res_array, cap_array) ------------------------------

def stack_nets(cell, chain, texts):
    """Connectivity of a layer chain (each layer joins the next) with texts
    [(text layer, conductor)] naming nets: (extracted l2n, {layer: l2n layer})."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(cell.layout, cell.top, []))
    lays = {}
    for ld in chain:
        i = cell.index(ld)
        if i is None:
            i = cell.layout.layer(*ld)  # absent layer: empty, still connected
        lays[ld] = l2n.make_layer(i, f"l{ld[0]}_{ld[1]}")
        l2n.connect(lays[ld])
    for a, b in zip(chain, chain[1:]):
        l2n.connect(lays[a], lays[b])
    for tld, ld in texts:
        i = cell.index(tld)
        if i is not None:
            l2n.connect(lays[ld], l2n.make_text_layer(i, f"t{tld[0]}_{tld[1]}"))
    l2n.extract_netlist()
    return l2n, lays


def net_at(l2n, lay, point):
    """(net id, net names) of the layer at a point; (None, set()) off any net."""
    net = l2n.probe_net(lay, point)
    if net is None:
        return None, set()
    return net.cluster_id, set(net.name.split(",")) if net.name else set()


def all_names(l2n):
    return {n for c in l2n.netlist().each_circuit() for net in c.each_net()
            if net.name for n in net.name.split(",")}


# ---- res_array: rppd bodies in rows -----------------------------------------

def resistors_of(cell, bodies, l2n, lays):
    """Each body (PolyRes polygon) with the net names of its two GatPoly ends,
    the lower (else the left) first."""
    poly = cell.region(GATPOLY)
    out = []
    for b in bodies.each():
        ends = poly.interacting(db.Region(b))
        if ends.count() != 2:
            raise Unusable(f"resistor body at x {cell.um(b.bbox().center().x):.3f} um "
                           f"touches {ends.count()} GatPoly end(s), not 2")
        ends = sorted(ends.each(), key=lambda e: (e.bbox().bottom, e.bbox().left))
        names = [net_at(l2n, lays[GATPOLY], inner_point(e))[1] for e in ends]
        out.append({"poly": b, "ends": names})
    return out


def is_dummy_unit(res):
    return all(RING_NET in names for names in res["ends"])


def ends_of(res):
    return " / ".join(",".join(sorted(n)) or "no net" for n in res["ends"])


def check_res_dummies(cell, rows):
    out = []
    for i, row in enumerate(rows):
        units = row["fingers"]
        label = row_label(cell, i, row)
        for end, res in (("left", units[0]), ("right", units[-1])):
            if not is_dummy_unit(res):
                out.append(f"dummy unit missing: {label} {end} (ends on {ends_of(res)})")
        for res in units[1:-1]:
            if is_dummy_unit(res):
                out.append(f"dummy unit inside {label} at x {x_of(cell, res)} um")
    return out


def check_extblock(cell, bodies):
    """Every body wholly under EXTBlock."""
    ext = cell.region(EXTBLOCK)
    bare = [b for b in bodies.each() if not (db.Region(b) - ext).is_empty()]
    if not bare:
        return []
    xs = ", ".join(f"{cell.um(b.bbox().center().x):.3f}" for b in bare)
    return [f"EXTBlock missing: {len(bare)} of {bodies.count()} resistor bodies "
            f"not covered (x {xs} um)"]


def check_res(cell):
    labels = set(cell.texts(METAL1_TEXT)) | set(cell.texts(METAL3_TEXT))
    bodies = cell.region(POLYRES)
    if bodies.is_empty():
        raise Unusable("no resistor bodies (PolyRes 128/0)")
    ring = check_guard_ring(cell, bodies, "ptap", "resistors")
    l2n, lays = stack_nets(cell, (GATPOLY, CONT) + METALS,
                           ((METAL1_TEXT, METAL1), (METAL3_TEXT, METAL3)))
    rows = rows_of(resistors_of(cell, bodies, l2n, lays))
    return (ring_and_dummies(ring, all_names(l2n), labels, "units",
                             lambda: check_res_dummies(cell, rows))
            + check_extblock(cell, bodies))


# ---- cap_array: MIM units on a grid ------------------------------------------

def is_group(name):
    """A group port: T and one character of A-Z, 0-9."""
    return re.fullmatch(r"T[A-Z0-9]", name) is not None


def pitch_of(values):
    """The commonest step between neighbouring distinct values (the smaller on a
    tie); None for a single value."""
    steps = [b - a for a, b in zip(sorted(set(values)), sorted(set(values))[1:])]
    if not steps:
        return None
    return min(set(steps), key=lambda d: (-steps.count(d), d))


def on_lattice(values, pitch):
    """Flags: each value on the residue (modulo the pitch) that most values share."""
    if pitch is None:
        return [True] * len(values)
    residues = [v % pitch for v in values]
    common = min(set(residues), key=lambda r: (-residues.count(r), r))
    return [r == common for r in residues]


def unit_grid(cell):
    """MIM units on the array's grid by position {(row, col): polygon}, row 0
    at the top, the grid's size (rows, cols), its pitch (x, y) in dbu and the
    units off it.  The pitch is the commonest step between unit centres; a
    unit off that lattice, or in an outermost column or row that holds units
    at fewer than half of its positions, is off the grid."""
    mims = cell.region(MIM)
    if mims.is_empty():
        raise Unusable("no MIM units (36/0)")
    units = list(mims.each())
    centres = [p.bbox().center() for p in units]
    px, py = pitch_of([c.x for c in centres]), pitch_of([c.y for c in centres])
    good = [a and b for a, b in zip(on_lattice([c.x for c in centres], px),
                                    on_lattice([c.y for c in centres], py))]
    kept = [i for i in range(len(units)) if good[i]]
    x0 = min(centres[i].x for i in kept)
    y1 = max(centres[i].y for i in kept)
    col = {i: (centres[i].x - x0) // px if px else 0 for i in kept}
    row = {i: (y1 - centres[i].y) // py if py else 0 for i in kept}
    while True:
        cols, rows = {col[i] for i in kept}, {row[i] for i in kept}
        height, width = max(rows) - min(rows) + 1, max(cols) - min(cols) + 1
        sparse = None
        for index, line, span in ((col, min(cols), height), (col, max(cols), height),
                                  (row, min(rows), width), (row, max(rows), width)):
            members = [i for i in kept if index[i] == line]
            if 2 * len(members) < span:
                sparse = members
                break
        if sparse is None:
            break
        kept = [i for i in kept if i not in sparse]
    c0, r0 = min(col[i] for i in kept), min(row[i] for i in kept)
    grid = {(row[i] - r0, col[i] - c0): units[i] for i in kept}
    off = [units[i] for i in range(len(units)) if i not in kept]
    size = (max(r for r, _ in grid) + 1, max(c for _, c in grid) + 1)
    return grid, size, (px, py), off


def unit_kind(l2n, lays, tm1, vmim, unit):
    """('dummy' | 'active' | 'short' | 'open', the top plate's nets in words).

    Top plate: the TopMetal1 over the unit's Vmim; sheet: the Metal5 under
    the unit's centre.  Dummy: top plate on the sheet's net, named BOT."""
    plates = tm1.interacting(vmim & db.Region(unit))
    tops = [net_at(l2n, lays[TOPMETAL1], inner_point(p)) for p in plates.each()]
    ids = {i for i, _ in tops}
    names = set().union(*(n for _, n in tops)) if tops else set()
    sheet, sheet_names = net_at(l2n, lays[METAL5], unit.bbox().center())
    on_sheet = sheet is not None and ids == {sheet} and SHEET_NET in sheet_names
    group = any(is_group(n) for n in names)
    words = "+".join(sorted(names)) or "no net"
    if SHEET_NET in names and not on_sheet:
        words += " off the Metal5 sheet"
    if group and (on_sheet or SHEET_NET in names):
        return "short", words
    if group:
        return "active", words
    return ("dummy" if on_sheet else "open"), words


def where(nets, positions):
    """'row r col c [on NETS], ...' (1-based), at most LIST_AT_MOST of them."""
    out = [f"row {r + 1} col {c + 1}" + (f" on {nets[(r, c)]}" if (r, c) in nets else "")
           for r, c in positions[:LIST_AT_MOST]]
    if len(positions) > LIST_AT_MOST:
        out.append(f"{len(positions) - LIST_AT_MOST} more")
    return ", ".join(out)


def check_cap(cell):
    labels = set(cell.texts(TOPMETAL1_TEXT)) | set(cell.texts(TOPMETAL2_TEXT))
    if not any(is_group(n) for n in labels):
        raise Unusable("no T<char> label: active units cannot be told")
    if SHEET_NET not in labels:
        raise Unusable(f"no {SHEET_NET} label: dummies cannot be told")
    grid, (ny, nx), (px, py), strays = unit_grid(cell)
    l2n, lays = stack_nets(cell, CAP_STACK,
                           ((TOPMETAL1_TEXT, TOPMETAL1), (TOPMETAL2_TEXT, TOPMETAL2)))
    tm1, vmim = cell.region(TOPMETAL1), cell.region(VMIM)
    kinds, nets = {}, {}
    for pos, unit in grid.items():
        kinds[pos], nets[pos] = unit_kind(l2n, lays, tm1, vmim, unit)
    every = [(r, c) for r in range(ny) for c in range(nx)]
    ring = [(r, c) for r, c in every if r in (0, ny - 1) or c in (0, nx - 1)]
    inner = [p for p in every if p not in ring]
    out = []
    if strays:
        pitch = " x ".join(f"{cell.um(p):.3f}" for p in (px, py) if p)
        at = [f"x {cell.um(u.bbox().center().x):.3f} y {cell.um(u.bbox().center().y):.3f} um"
              for u in strays[:LIST_AT_MOST]]
        if len(strays) > LIST_AT_MOST:
            at.append(f"{len(strays) - LIST_AT_MOST} more")
        out.append(f"unit off the grid: {len(strays)} unit(s) not on the array's {pitch} um "
                   f"grid ({', '.join(at)})")
    absent = [p for p in ring if p not in grid]
    if absent:
        out.append(f"dummy ring missing: {len(absent)} ring position(s) without a unit "
                   f"({where({}, absent)})")
    live = [p for p in ring if p in grid and kinds[p] != "dummy"]
    if live:
        out.append(f"dummy ring missing: {len(live)} of {len(ring)} ring units not dummies "
                   f"({where(nets, live)})")
    holes = [p for p in inner if p not in grid]
    if holes:
        out.append(f"unit missing: {len(holes)} inner grid position(s) without a unit "
                   f"({where({}, holes)})")
    for kind, msg in (("short", f"top plate shorted to {SHEET_NET}"),
                      ("open", "top plate on no T<char> net nor BOT")):
        bad = [p for p in every if kinds.get(p) == kind and (kind == "short" or p in inner)]
        if bad:
            out.append(f"{msg}: {len(bad)} unit(s) ({where(nets, bad)})")
    if "active" not in kinds.values():
        out.append("no active unit: no top plate on a T<char> net alone")
    return out


def check_cell(path):
    """(cell name, list of defects); raises Unusable if undecidable."""
    cell = Cell(path)
    return cell.name, rules_for(cell.name)(cell)


def main(argv):
    if not argv:
        print(USAGE, file=sys.stderr)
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
