"""checks/layout_check.py: the sweep passes; defect cells fail.

Defect cells come from the product's Tcl with one proc redefined (a planted
test bug in a temporary Tcl file) or from an edited copy of a built GDS,
never from a switch in the product.
"""
import os
import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

REPO = Path(__file__).resolve().parents[1]
CHECK = REPO / "checks" / "layout_check.py"
FAULTS = REPO / "tests" / "faults"
SWEEP = ["diffpair_cc_n_w2_l0p5_nf4", "diffpair_cc_n_w4_l1_nf8", "diffpair_cc_n_w8_l2_nf8",
         "diffpair_cc_p_w2_l0p5_nf4", "diffpair_cc_p_w4_l1_nf8", "diffpair_cc_p_w8_l2_nf8"]
MIRRORS = ["mirror_cas_n_w1_l4_r1", "mirror_cas_n_w1_l4_r2", "mirror_cas_n_w1_l4_r4",
           "mirror_cas_p_w2_l2_r1", "mirror_cas_p_w2_l2_r2", "mirror_cas_p_w2_l2_r4"]
DACS = ["dac_unit_17p14u", "dac_unit_8p57u", "dac_unit_4p29u"]
RES = ["res_array_s_w1_l5_n4", "res_array_p_w1_l5_n4", "res_array_s_w2_l20_n8"]
CAPS = ["cap_array_u5_1x2_AB", "cap_array_u10_3x3_A", "cap_array_u5_10x8_bank5"]
ALL = SWEEP + MIRRORS + DACS + RES + CAPS
ONE_ROW = "type nmos w 2 l 0.5 nf 4 rows 1"   # ABBAABBA
TWO_ROWS = "type nmos w 4 l 1 nf 8 rows 2"    # ABBAABBA over BAABBAAB
MIRROR_1_2 = "type nmos w 1 l 4 wc 2 lc 1 ratio 2"   # BABBAB in both rows
DAC = "iu 4.29 w 2 l 5 srows 1 wc 4 lc 0.5 nfc 2 ws 2 ls 0.13 nfs 2"  # switch row ABBA
RES_4 = "w 1 l 5 units 4 join series"   # dummy, PLUS/n1, n1/n2, n2/n3, n3/MINUS, dummy
CAP_AB = "u 5 map {AB}"                 # grid 3 x 4: the ring and A, B
GATPOLY, ACTIV, CONT = (5, 0), (1, 0), (6, 0)
METAL1, POLYRES, EXTBLOCK = (8, 0), (128, 0), (111, 0)
MIM, VMIM, TOPMETAL1, TOPMETAL1_TEXT = (36, 0), (129, 0), (126, 0), (126, 25)

BUG_HEAD = "# Deliberate test bug (tests/test_layout_check.py): {what}\n"

# Redefine fl::place to record placements; draw all but each row's end
# finger or resistor unit (leftmost or rightmost) just before the cell is
# written.
DROP_DUMMY = """
rename fl::place fl::place_drawn
rename fl::write_cell fl::write_cell_real
set ::placed {}
proc fl::place {g x y flip} { lappend ::placed [list $g $x $y $flip] }
proc fl::write_cell {name build} {
    foreach y [lsort -unique [lmap p $::placed {lindex $p 2}]] {
        set row [lsearch -all -inline -exact -index 2 $::placed $y]
        set drop [lindex [lsort -real [lmap p $row {lindex $p 1}]] %s]
        foreach p $row {
            if {[lindex $p 1] != $drop} { fl::place_drawn {*}$p }
        }
    }
    fl::write_cell_real $name $build
}
"""

# Draw the ring, then run an erase command in a box: GAP is 1 um across the
# middle of the ring's top side, RING the ring's whole outer box.
EDIT_RING = """
rename fl::guard_ring fl::guard_ring_real
proc fl::guard_ring {p} {
    set outer [fl::guard_ring_real $p]
    lassign [dict get $p box] x0 y0 x1 y1
    set xm [expr {($x0 + $x1) / 2.0}]
    %s
    %s
    return $outer
}
"""
GAP = """box values [fl::snap [expr {$xm - 0.5}]]um [fl::snap $y1]um \\
        [fl::snap [expr {$xm + 0.5}]]um [fl::snap [lindex $outer 3]]um"""
RING = "box values {*}[lmap v $outer {string cat $v um}]"


# The ring drawn as the other tap kind (ptap <-> ntap) than the cell asks for.
SWAP_TAP = """
rename fl::guard_ring fl::guard_ring_real
proc fl::guard_ring {p} {
    dict set p kind [expr {[dict get $p kind] eq "ptap" ? "ntap" : "ptap"}]
    return [fl::guard_ring_real $p]
}
"""


def pattern(rows):
    return "proc fl::cc_pattern {nf rows} { return {%s} }" % " ".join(rows)


def ratio_pattern(order):
    return "proc fl::ratio_pattern {n} { return %s }" % order


DIFFPAIR, MIRROR, DAC_UNIT = "diffpair_cc", "mirror_cas", "dac_unit"
RES_ARRAY, CAP_ARRAY = "res_array", "cap_array"

# name: (what the bug does, primitive, cell parameters, Tcl redefinition)
BUGS = {
    "ring_removed": ("no guard ring", DIFFPAIR, ONE_ROW, "proc fl::guard_ring {p} { return {} }"),
    "ring_opened": ("1 um gap cut in the ring's top side", DIFFPAIR, ONE_ROW,
                    EDIT_RING % (GAP, "erase")),
    "ring_bare": ("ring Metal1 cut for 1 um on the top side", DIFFPAIR, ONE_ROW,
                  EDIT_RING % (GAP, "erase metal1")),
    "ring_no_cont": ("ring contacts erased", DIFFPAIR, ONE_ROW, EDIT_RING % (RING, "erase psc")),
    "left_dummy_removed": ("no left dummy", DIFFPAIR, TWO_ROWS, DROP_DUMMY % "0"),
    "right_dummy_removed": ("no right dummy", DIFFPAIR, TWO_ROWS, DROP_DUMMY % "end"),
    "abab": ("ABAB in every row", DIFFPAIR, TWO_ROWS, pattern(["ABABABAB", "ABABABAB"])),
    "split_rows": ("all A in the top row, all B in the bottom row", DIFFPAIR, TWO_ROWS,
                   pattern(["AAAAAAAA", "BBBBBBBB"])),
    "a_left": ("A heavier left", DIFFPAIR, ONE_ROW, pattern(["AAAABBBB"])),
    "a_right": ("A heavier right", DIFFPAIR, ONE_ROW, pattern(["BBBBAAAA"])),
    # Rows balanced in x, 8 A and 8 B in all, but A mostly in one row.
    "a_top": ("A heavier in the top row", DIFFPAIR, TWO_ROWS, pattern(["ABAAAABA", "BABBBBAB"])),
    "a_bottom": ("A heavier in the bottom row", DIFFPAIR, TWO_ROWS,
                 pattern(["BABBBBAB", "ABAAAABA"])),
    # 1:2 mirror, A = reference: both reference fingers at one end of each row.
    "ref_left": ("reference fingers both at the left", MIRROR, MIRROR_1_2, ratio_pattern("AABBBB")),
    "ref_right": ("reference fingers both at the right", MIRROR, MIRROR_1_2,
                  ratio_pattern("BBBBAA")),
    "mirror_left_dummy_removed": ("no left dummy", MIRROR, MIRROR_1_2, DROP_DUMMY % "0"),
    "mirror_right_dummy_removed": ("no right dummy", MIRROR, MIRROR_1_2, DROP_DUMMY % "end"),
    "ntap_on_nmos": ("ntap ring around an nmos mirror", MIRROR, MIRROR_1_2, SWAP_TAP),
    "swp_swn": ("switch row ABAB", DAC_UNIT, DAC, pattern(["ABAB"])),
    "swn_swp": ("switch row BABA", DAC_UNIT, DAC, pattern(["BABA"])),
    "ptap_on_pmos": ("ptap ring around a pmos DAC unit", DAC_UNIT, DAC, SWAP_TAP),
    "res_left_dummy_removed": ("no left dummy unit", RES_ARRAY, RES_4, DROP_DUMMY % "0"),
    "res_right_dummy_removed": ("no right dummy unit", RES_ARRAY, RES_4, DROP_DUMMY % "end"),
    "res_ring_removed": ("no guard ring", RES_ARRAY, RES_4, "proc fl::guard_ring {p} { return {} }"),
    "res_ring_opened": ("1 um gap cut in the ring's top side", RES_ARRAY, RES_4,
                        EDIT_RING % (GAP, "erase")),
    "ntap_on_res": ("ntap ring around the resistors", RES_ARRAY, RES_4, SWAP_TAP),
    # The map without the ring: the ring's TopMetal1 band then lies over the
    # outer (active) plates and the active plates one pitch off their units.
    "cap_grid_no_ring": ("fl::cap_grid adds no ring", CAP_ARRAY, CAP_AB,
                         "proc fl::cap_grid {map} { return $map }"),
}


def bug_cell(bug):
    """The defect cell's name: its primitive's prefix picks the check's rules."""
    return f"{BUGS[bug][1]}_bug_{bug}"


def bug_gds(built, bug):
    return built / f"{bug_cell(bug)}.gds"


def magic_cmd(script):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set: Magic cannot build the cells")
    rc = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not rc.is_file():
        pytest.fail(f"no magicrc at {rc}")
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)]


def gen_pieces(magic_dir):
    """The files magic/gen.tcl sources, in its order."""
    m = re.search(r"foreach f \{([^}]*)\}", (magic_dir / "gen.tcl").read_text())
    if not m:
        pytest.fail("cannot find the sourced pieces in magic/gen.tcl")
    return m.group(1).split()


def bug_script(magic_dir, name, what, kind, params, tcl, build):
    return (BUG_HEAD.format(what=what)
            + f"set here {{{magic_dir}}}\n"
            + f"foreach f {{{' '.join(gen_pieces(magic_dir))}}} {{ source $here/$f }}\n"
            + tcl + "\n"
            + f"if {{[catch {{fl::{kind} {{{params} name {name}}} {{{build}}}}} err]}} {{\n"
            + "    puts stderr \"bug build: $err\"\n    exit 1\n}\nquit -noprompt\n")


def run_all(jobs, cwd):
    """Run Magic jobs [(cmd, env)] in parallel; fail on any non-zero exit."""
    procs = [subprocess.Popen(cmd, cwd=cwd, env=env, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
             for cmd, env in jobs]
    for p, (cmd, _) in zip(procs, jobs):
        out, _ = p.communicate(timeout=120)
        if p.returncode != 0:
            pytest.fail(f"{' '.join(cmd)} exited {p.returncode}:\n{out[-2000:]}")


def run_check(*paths):
    r = subprocess.run([sys.executable, str(CHECK), *map(str, paths)],
                       capture_output=True, text=True, timeout=120)
    return r.returncode, r.stdout


def messages(stdout):
    """Defect messages of a one-file run; [] for PASS."""
    line = stdout.strip()
    assert "\n" not in line, stdout
    _, verdict = line.split(": ", 1)
    if verdict == "PASS":
        return []
    assert verdict.startswith("FAIL: "), line
    return verdict[len("FAIL: "):].split("; ")


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """The sweep (magic/gen.tcl) and every defect cell, all built by Magic."""
    tmp = tmp_path_factory.mktemp("fl")
    build = tmp / "build"
    # The primitives alone: the blocks take Magic about 30 s more and are not checked here.
    env = dict(os.environ, FL_BUILD=str(build), FL_CELLS=" ".join(ALL))
    jobs = [(magic_cmd(REPO / "magic" / "gen.tcl"), env)]
    for bug, (what, kind, params, tcl) in BUGS.items():
        script = tmp / f"bug_{bug}.tcl"
        script.write_text(bug_script(REPO / "magic", bug_cell(bug), what, kind, params, tcl, build))
        jobs.append((magic_cmd(script), os.environ.copy()))
    run_all(jobs, tmp)
    gds = build / "gds"
    for name in ALL + [bug_cell(b) for b in BUGS]:
        if not (gds / f"{name}.gds").is_file():
            pytest.fail(f"Magic wrote no {name}.gds")
    # One res cell as Magic wrote it, before the build adds EXTBlock.
    (tmp / "raw").mkdir()
    shutil.copy(gds / f"{RES[0]}.gds", tmp / "raw")
    add_extblock(REPO / "magic", gds)
    return gds


def add_extblock(magic_dir, gds):
    """The build's second step (Makefile gen): EXTBlock over every rppd body."""
    res = sorted(map(str, gds.glob("res_array_*.gds")))
    r = subprocess.run([sys.executable, str(magic_dir / "lib" / "extblock.py"), *res],
                       capture_output=True, text=True, timeout=120)
    if not res or r.returncode != 0:
        pytest.fail(f"extblock.py on {len(res)} file(s) exited {r.returncode}:\n{r.stdout}{r.stderr}")


def raw_gds(built, cell):
    """A res cell without the EXTBlock the build adds."""
    return built.parents[1] / "raw" / f"{cell}.gds"


def edited(src, dst, edit):
    """Copy of a flat GDS after edit(layout, top cell)."""
    ly = db.Layout()
    ly.read(str(src))
    edit(ly, ly.top_cell())
    ly.write(str(dst))
    return dst


def first_gate(ly, top, k=1):
    """The top row's k-th gate from the left (0: the dummy, 1: first A)."""
    rec = lambda ld: db.Region(top.begin_shapes_rec(ly.find_layer(*ld))).merged()
    gates = list((rec(GATPOLY) & rec(ACTIV)).each())
    y = max(g.bbox().top for g in gates)
    row = sorted((g for g in gates if g.bbox().top == y), key=lambda g: g.bbox().left)
    return db.Region(row[k])


def shift_piece(layer, dx, dy, k=1):
    """Edit: move the layer's piece under the top row's k-th gate by (dx, dy) dbu."""
    def edit(ly, top):
        li = ly.find_layer(*layer)
        r = db.Region(top.begin_shapes_rec(li)).merged()
        piece = r.interacting(first_gate(ly, top, k))
        assert piece.count() == 1
        moved = (r - piece) + piece.moved(dx, dy)
        top.shapes(li).clear()
        top.shapes(li).insert(moved)
    return edit


def trim_top(k, d):
    """Edit: lower the top edge of the k-th gate's Activ by d dbu."""
    def edit(ly, top):
        li = ly.find_layer(*ACTIV)
        r = db.Region(top.begin_shapes_rec(li)).merged()
        piece = r.interacting(first_gate(ly, top, k))
        b = piece.bbox()
        trimmed = (r - piece) + (piece & db.Region(db.Box(b.left, b.bottom, b.right, b.top - d)))
        top.shapes(li).clear()
        top.shapes(li).insert(trimmed)
    return edit


def float_first_gate(ly, top):
    """Edit: drop the Cont on the first gate's poly, leaving it on no net."""
    rec = lambda ld: db.Region(top.begin_shapes_rec(ly.find_layer(*ld)))
    poly = rec(GATPOLY).merged().interacting(first_gate(ly, top))
    cont = rec(CONT)
    on_gate = cont.interacting(poly).not_interacting(rec(ACTIV))
    assert on_gate.count() > 0
    keep = cont - on_gate  # before the clear: the region reads the layer lazily
    top.shapes(ly.find_layer(*CONT)).clear()
    top.shapes(ly.find_layer(*CONT)).insert(keep)


def tie_first_gate_to_dummy(ly, top):
    """Edit: float the first gate, then join its poly to the left dummy's poly
    (net B) by a 0.1 um GatPoly bar along the top of the gate contact pads,
    above the diffusion: the first finger becomes an inner dummy."""
    float_first_gate(ly, top)
    poly = db.Region(top.begin_shapes_rec(ly.find_layer(*GATPOLY))).merged()
    dummy = poly.interacting(first_gate(ly, top, 0)).bbox()
    first = poly.interacting(first_gate(ly, top, 1)).bbox()
    y = min(dummy.top, first.top)
    top.shapes(ly.find_layer(*GATPOLY)).insert(
        db.Box(dummy.center().x, y - 100, first.center().x, y))


def move_text(layer, dx, dy):
    """Edit: move every text of the layer by (dx, dy) dbu."""
    def edit(ly, top):
        shapes = top.shapes(ly.find_layer(*layer))
        texts = [s.text.moved(dx, dy) for s in shapes.each() if s.is_text()]
        shapes.clear()
        for t in texts:
            shapes.insert(t)
    return edit


def rename_top(name):
    def edit(ly, top):
        top.name = name
    return edit


def short_g1_g2(ly, top):
    """Edit: a Metal3 box over the G1 and G2 labels, joining the two nets."""
    it = top.begin_shapes_rec(ly.find_layer(30, 25))
    at = {t.string: t.bbox() for t in db.Texts(it).each()}
    top.shapes(ly.find_layer(30, 0)).insert((at["G1"] + at["G2"]).enlarged(100))


def clear_layer(layer):
    def edit(ly, top):
        top.shapes(ly.find_layer(*layer)).clear()
    return edit


# ---- the sweep --------------------------------------------------------------

@pytest.mark.parametrize("cell", ALL)
def test_sweep_cell_passes(built, cell):
    rc, out = run_check(built / f"{cell}.gds")
    assert (rc, out.strip()) == (0, f"{cell}: PASS")


# ---- defects built by Magic ------------------------------------------------

@pytest.mark.parametrize("bug, expected", [
    # No ring, no net B: the dummy rule cannot run and the message says so.
    ("ring_removed", ["guard ring missing (no net B: dummies not checked)"]),
    ("ring_opened", ["guard ring open"]),
    # Magic's erase of Metal1 takes the contacts under it: the 1 um stretch has
    # none, and its middle lies 0.56 um from the nearest.
    ("ring_bare", ["guard ring not strapped: 0.3600 um2 of tap without Metal1",
                   "guard ring contact reach: tap 0.560 um from a contact at x 7.830 y 3.335 um "
                   "(limit 0.500 um)"]),
    # Magic takes the contact strip's diffusion and Metal1 with the contacts: two
    # bare loops stay; the B label sits on the outer one, the dummies' ties on
    # the inner one.
    ("ring_no_cont", ["guard ring not strapped: 2 tap piece(s) without Cont",
                      "dummy finger off net B: row 1 (y -1.095..0.905 um) left "
                      "(gate on no labelled net)",
                      "dummy finger off net B: row 1 (y -1.095..0.905 um) right "
                      "(gate on no labelled net)"]),
    # Both swaps: the well alone cannot tell them (an ntap ring paints NWell over
    # the nmos fingers, a ptap ring leaves the pmos fingers without one).
    ("ntap_on_nmos", ["guard ring wrong tap type: ntap around nmos gates"]),
    ("ptap_on_pmos", ["guard ring wrong tap type: ptap around pmos gates"]),
])
def test_ring_defect_fails(built, bug, expected):
    rc, out = run_check(bug_gds(built, bug))
    assert rc == 1 and messages(out) == expected, out


# ---- contact reach: every tap point within 0.5 um of a contact (x and y) ------
# Four cuts of the ring's top leg are replaced by one, leaving gaps of g1 and
# g2 dbu to its neighbours: the reach is the larger gap over 2.

def recontact(g1):
    """Edit: four middle cuts of the ring's top leg replaced by one, g1 dbu
    right of the cut before them."""
    def edit(ly, top):
        li = ly.find_layer(*CONT)
        cont = db.Region(top.begin_shapes_rec(li))
        tap = db.Region(top.begin_shapes_rec(ly.find_layer(*ACTIV))).merged().not_interacting(
            db.Region(top.begin_shapes_rec(ly.find_layer(*GATPOLY))))
        y = max(c.bbox().top for c in (cont & tap).each())
        leg = sorted((c.bbox() for c in cont.each() if c.bbox().top == y), key=lambda b: b.left)
        k = len(leg) // 2
        gone, before = leg[k:k + 4], leg[k - 1]
        kept = cont - db.Region(gone)
        x = before.right + g1
        kept.insert(db.Box(x, before.bottom, x + before.width(), before.top))
        top.shapes(li).clear()
        top.shapes(li).insert(kept)
        return leg[k + 4].left - before.right - before.width()
    return edit


REACH = re.compile(r"guard ring contact reach: tap (\S+) um from a contact at x (\S+) y \S+ um "
                   r"\(limit 0\.500 um\)")


def test_recontact_edit_leaves_the_gaps_it_names(built, tmp_path):
    gaps = []
    edited(built / f"{SWEEP[0]}.gds", tmp_path / "r.gds", lambda ly, top: gaps.append(recontact(0)(ly, top)))
    assert gaps == [1380], gaps  # the edits below rely on g1 + g2 = 1380 dbu


@pytest.mark.parametrize("g1, reach", [(1000, None), (380, None), (1010, "0.505"), (370, "0.505")])
def test_contact_reach_limit(built, tmp_path, g1, reach):
    gds = edited(built / f"{SWEEP[0]}.gds", tmp_path / "reach.gds", recontact(g1))
    rc, out = run_check(gds)
    msgs = messages(out)
    if reach is None:
        assert (rc, msgs) == (0, []), out
        return
    assert rc == 1 and len(msgs) == 1, out
    match = REACH.fullmatch(msgs[0])
    assert match and match[1] == reach, out


def test_contact_reach_names_the_larger_gap_both_orders(built, tmp_path):
    # g1 1010 and g2 370 dbu, then the other way round: the same reach, each
    # at the middle of its larger gap, so the far point moves right by
    # 370 + 160 dbu (the short gap and the new cut).
    found = []
    for g1 in (1010, 370):
        gds = edited(built / f"{SWEEP[0]}.gds", tmp_path / f"reach{g1}.gds", recontact(g1))
        match = REACH.fullmatch(messages(run_check(gds)[1])[0])
        found.append((match[1], float(match[2])))
    assert found[0][0] == found[1][0] == "0.505", found
    assert abs(found[1][1] - found[0][1] - 0.530) < 0.0015, found


@pytest.mark.parametrize("bug, end", [("left_dummy_removed", "left"),
                                      ("right_dummy_removed", "right"),
                                      ("mirror_left_dummy_removed", "left"),
                                      ("mirror_right_dummy_removed", "right")])
def test_dummy_removed_fails_in_each_row(built, bug, end):
    rc, out = run_check(bug_gds(built, bug))
    msgs = messages(out)
    assert rc == 1 and len(msgs) == 2, out
    for row, m in zip(("row 1", "row 2"), msgs):
        assert m.startswith(f"dummy finger missing: {row} ") and m.endswith(f" {end}"), out


def test_dummy_inside_row_fails(built, tmp_path):
    gds = edited(built / f"{SWEEP[0]}.gds", tmp_path / "inner.gds", tie_first_gate_to_dummy)
    rc, out = run_check(gds)
    msgs = messages(out)
    assert rc == 1 and msgs[0].startswith("dummy finger inside row 1 "), out
    assert "centroid broken: 3 G1 gates vs 4 G2 gates" in msgs, out


def test_floating_gate_fails(built, tmp_path):
    gds = edited(built / f"{SWEEP[0]}.gds", tmp_path / "float.gds", float_first_gate)
    rc, out = run_check(gds)
    msgs = messages(out)
    assert rc == 1 and msgs[0].startswith("finger on no side: row 1 "), out
    assert msgs[0].endswith(" (gate no net)"), out
    assert "centroid broken: 3 G1 gates vs 4 G2 gates" in msgs, out


def test_shorted_gates_fail(built, tmp_path):
    gds = edited(built / f"{SWEEP[0]}.gds", tmp_path / "short.gds", short_g1_g2)
    rc, out = run_check(gds)
    assert rc == 1 and "centroid broken: G1 and G2 shorted on 8 gate(s)" in messages(out), out


@pytest.mark.parametrize("bug, sides, sign", [
    ("abab", "G1 - G2", "-"), ("a_left", "G1 - G2", "-"), ("a_right", "G1 - G2", ""),
    ("ref_left", "XR - XO", "-"), ("ref_right", "XR - XO", ""),
    ("swp_swn", "SWP - SWN", "-"), ("swn_swp", "SWP - SWN", ""),
])
def test_x_centroid_broken_fails(built, bug, sides, sign):
    rc, out = run_check(bug_gds(built, bug))
    msgs = messages(out)
    assert rc == 1 and msgs and all(m.startswith("centroid broken") for m in msgs), out
    assert re.search(rf"{sides} dx {sign}[1-9]", msgs[0]), out
    assert any(re.search(rf" row [1-4] .* {sides} dx {sign}[1-9]", m) for m in msgs), out


def test_row_with_one_side_fails(built):
    rc, out = run_check(bug_gds(built, "split_rows"))
    msgs = messages(out)
    assert rc == 1 and msgs[0].startswith("centroid broken: G1 - G2 dx 0.0000 um, dy "), out
    assert [m for m in msgs if m.endswith("has one side only")] == [
        "centroid broken: row 1 (y -2.095..1.905 um) has one side only",
        "centroid broken: row 2 (y -9.555..-5.555 um) has one side only"], out


@pytest.mark.parametrize("bug, sign", [("a_top", ""), ("a_bottom", "-")])
def test_y_centroid_broken_fails(built, bug, sign):
    rc, out = run_check(bug_gds(built, bug))
    msgs = messages(out)
    assert rc == 1 and len(msgs) == 1, out
    assert re.fullmatch(rf"centroid broken: G1 - G2 dx 0\.0000 um, dy {sign}[1-9][.0-9]* um",
                        msgs[0]), out


# ---- the 0.01 um centroid limit: at it passes, just past it fails ----------
# The moved gate is one of 4 G1 gates (one row, or one of two rows): its
# shift over 4 is the G1 centroid's shift.  40 nm -> 0.010 um, 44 nm -> 0.011 um.

ROW1 = "centroid broken: row 1 (y -1.095..0.905 um) G1 - G2"
ROW1_OF_2 = "centroid broken: row 1 (y -2.095..1.905 um) G1 - G2"
WHOLE = "centroid broken: G1 - G2"


@pytest.mark.parametrize("cell, layer, dx, dy, expected", [
    (SWEEP[0], GATPOLY, 40, 0, []),
    (SWEEP[0], GATPOLY, 44, 0, [f"{WHOLE} dx 0.0110 um, dy 0.0000 um", f"{ROW1} dx 0.0110 um"]),
    (SWEEP[0], GATPOLY, -44, 0, [f"{WHOLE} dx -0.0110 um, dy 0.0000 um", f"{ROW1} dx -0.0110 um"]),
    (SWEEP[0], ACTIV, 0, 40, []),
    (SWEEP[0], ACTIV, 0, 44, [f"{WHOLE} dx 0.0000 um, dy 0.0110 um"]),
    (SWEEP[0], ACTIV, 0, -44, [f"{WHOLE} dx 0.0000 um, dy -0.0110 um"]),
    # Two rows: 8 G1 gates in all, so only the row's centroid is past the limit.
    (SWEEP[1], GATPOLY, 40, 0, []),
    (SWEEP[1], GATPOLY, 44, 0, [f"{ROW1_OF_2} dx 0.0110 um"]),
    (SWEEP[1], GATPOLY, -44, 0, [f"{ROW1_OF_2} dx -0.0110 um"]),
])
def test_centroid_limit(built, tmp_path, cell, layer, dx, dy, expected):
    gds = edited(built / f"{cell}.gds", tmp_path / f"{cell}.gds", shift_piece(layer, dx, dy))
    rc, out = run_check(gds)
    assert (rc, messages(out)) == (1 if expected else 0, expected), out


# The 1:1 mirror's top row is BAAB: gate 2 is one of its 2 reference fingers,
# so the row's XR centroid moves by half the shift (20 nm -> 0.010 um,
# 22 nm -> 0.011 um); over the cell it is 1/3 of it (4 of 12 um2 of XR gate).
MIRROR_ROW1 = "centroid broken: row 1 (y -0.595..0.405 um) XR - XO"


@pytest.mark.parametrize("dx, expected", [
    (20, []), (-20, []),
    (22, [f"{MIRROR_ROW1} dx 0.0110 um"]),
    (-22, [f"{MIRROR_ROW1} dx -0.0110 um"]),
])
def test_mirror_centroid_limit(built, tmp_path, dx, expected):
    cell = MIRRORS[0]
    gds = edited(built / f"{cell}.gds", tmp_path / f"{cell}.gds", shift_piece(GATPOLY, dx, 0, k=2))
    rc, out = run_check(gds)
    assert (rc, messages(out)) == (1 if expected else 0, expected), out


# Equal area is exact: 1 nm off one gate's width (0.0005 um2) fails, either side.
@pytest.mark.parametrize("k, expected", [
    (1, "centroid broken: gate area G1 3.9995 um2 vs G2 4.0000 um2"),
    (2, "centroid broken: gate area G1 4.0000 um2 vs G2 3.9995 um2"),
])
def test_unequal_gate_area_fails(built, tmp_path, k, expected):
    gds = edited(built / f"{SWEEP[0]}.gds", tmp_path / "area.gds", trim_top(k, 1))
    rc, out = run_check(gds)
    assert (rc, messages(out)) == (1, [expected]), out


# ---- end dummies at the row's pitch and gate size ------------------------------
# The top row's left dummy (k = 0) moves in x: 50 nm off the pitch passes, 51 nm
# fails, outwards and inwards.  Its Activ loses 5 nm of height (passes) or 6 nm.

OFF_PITCH = re.compile(r"dummy finger off pitch: row 1 \(y \S+ um\) left "
                       r"\((\S+) um from its neighbour, pitch (\S+) um\)")


@pytest.mark.parametrize("dx, fails", [(-50, False), (50, False), (-51, True), (51, True)])
def test_dummy_pitch_limit(built, tmp_path, dx, fails):
    gds = edited(built / f"{SWEEP[0]}.gds", tmp_path / "pitch.gds", shift_piece(GATPOLY, dx, 0, k=0))
    rc, out = run_check(gds)
    msgs = messages(out)
    if not fails:
        assert (rc, msgs) == (0, []), out
        return
    assert rc == 1 and len(msgs) == 1, out
    match = OFF_PITCH.fullmatch(msgs[0])
    assert match, out
    assert abs(float(match[1]) - float(match[2]) + dx / 1000) < 0.0015, out


@pytest.mark.parametrize("d, fails", [(5, False), (6, True)])
def test_dummy_size_limit(built, tmp_path, d, fails):
    gds = edited(built / f"{SWEEP[0]}.gds", tmp_path / "size.gds", trim_top(0, d))
    rc, out = run_check(gds)
    msgs = messages(out)
    if not fails:
        assert (rc, msgs) == (0, []), out
        return
    assert rc == 1 and len(msgs) == 1 and msgs[0].startswith("dummy finger size differs: row 1 "), out
    assert msgs[0].endswith(" left (1.994 x 0.500 um against 2.000 x 0.500 um)"), out


# ---- res_array ---------------------------------------------------------------

RES_ROW = "row 1 (y -2.500..2.500 um)"   # RES_4 and RES[0]: units at x 0, 1.8 ... 9 um


@pytest.mark.parametrize("bug, expected", [
    ("res_left_dummy_removed", [f"dummy unit missing: {RES_ROW} left (ends on PLUS / n1)"]),
    ("res_right_dummy_removed", [f"dummy unit missing: {RES_ROW} right (ends on MINUS / n3)"]),
    ("res_ring_removed", ["guard ring missing (no net B: dummies not checked)"]),
    ("res_ring_opened", ["guard ring open"]),
    ("ntap_on_res", ["guard ring wrong tap type: ntap around resistors"]),
])
def test_res_defect_fails(built, bug, expected):
    rc, out = run_check(bug_gds(built, bug))
    assert (rc, messages(out)) == (1, expected), out


def res_bodies(ly, top):
    """PolyRes bodies left to right, each with its GatPoly ends (bottom, top)."""
    rec = lambda ld: db.Region(top.begin_shapes_rec(ly.find_layer(*ld))).merged()
    poly = rec(GATPOLY)
    bodies = sorted(rec(POLYRES).each(), key=lambda b: b.bbox().left)
    return [(b.bbox(), sorted((e.bbox() for e in poly.interacting(db.Region(b)).each()),
                              key=lambda e: e.bottom)) for b in bodies]


def tie_to_dummy(k, d):
    """Edit: 0.16 um Metal1 bars from body d's ends (a dummy, net B) to body
    k's ends, at the height of each GatPoly end's centre: body k becomes a dummy."""
    def edit(ly, top):
        bodies = res_bodies(ly, top)
        for a, b in zip(bodies[d][1], bodies[k][1]):
            y = a.center().y
            top.shapes(ly.find_layer(*METAL1)).insert(
                db.Box(min(a.center().x, b.center().x), y - 80, max(a.center().x, b.center().x), y + 80))
    return edit


@pytest.mark.parametrize("k, d, x", [(1, 0, "1.800"), (4, 5, "7.200")])
def test_res_dummy_inside_row_fails(built, tmp_path, k, d, x):
    gds = edited(built / f"{RES[0]}.gds", tmp_path / "inner.gds", tie_to_dummy(k, d))
    rc, out = run_check(gds)
    assert (rc, messages(out)) == (1, [f"dummy unit inside {RES_ROW} at x {x} um"]), out


def test_res_without_extblock_fails(built):
    rc, out = run_check(raw_gds(built, RES[0]))
    assert (rc, messages(out)) == (1, ["EXTBlock missing: 6 of 6 resistor bodies not covered "
                                       "(x 0.000, 1.800, 3.600, 5.400, 7.200, 9.000 um)"]), out


def extblock_edge(k, side, d):
    """Edit: the EXTBlock over body k ends d dbu past the body's top or bottom
    edge (d < 0: inside the body)."""
    def edit(ly, top):
        body = res_bodies(ly, top)[k][0]
        li = ly.find_layer(*EXTBLOCK)
        ext = db.Region(top.begin_shapes_rec(li)).merged()
        piece = ext.interacting(db.Region(body))
        b = piece.bbox()
        if side == "top":
            box = db.Box(b.left, b.bottom, b.right, body.top + d)
        else:
            box = db.Box(b.left, body.bottom - d, b.right, b.top)
        top.shapes(li).clear()
        top.shapes(li).insert((ext - piece) + db.Region(box))
    return edit


# EXTBlock must cover the whole body: flush passes, 1 nm short fails.
@pytest.mark.parametrize("k, side, d, expected", [
    (0, "top", 0, []),
    (0, "top", -1, ["EXTBlock missing: 1 of 6 resistor bodies not covered (x 0.000 um)"]),
    (5, "bottom", 0, []),
    (5, "bottom", -1, ["EXTBlock missing: 1 of 6 resistor bodies not covered (x 9.000 um)"]),
])
def test_res_extblock_limit(built, tmp_path, k, side, d, expected):
    gds = edited(built / f"{RES[0]}.gds", tmp_path / "ext.gds", extblock_edge(k, side, d))
    rc, out = run_check(gds)
    assert (rc, messages(out)) == (1 if expected else 0, expected), out


# ---- cap_array ---------------------------------------------------------------

def mim_grid(ly, top):
    """MIM unit boxes by (row, col), row 0 at the top."""
    units = [u.bbox() for u in db.Region(top.begin_shapes_rec(ly.find_layer(*MIM))).merged().each()]
    xs = sorted({u.center().x for u in units})
    ys = sorted({u.center().y for u in units}, reverse=True)
    return {(ys.index(u.center().y), xs.index(u.center().x)): u for u in units}


def ring_of(ny, nx):
    return [(r, c) for r in range(ny) for c in range(nx) if r in (0, ny - 1) or c in (0, nx - 1)]


def activate(*positions):
    """Edit: cut TopMetal1 from 0.2 um inside each unit's MIM (its plate's edge)
    out to 0.9 um past it (half the MIM gap), and label the plate TA: the
    unit's top plate leaves the dummy ring for net TA."""
    def edit(ly, top):
        grid = mim_grid(ly, top)
        li = ly.find_layer(*TOPMETAL1)
        tm1 = db.Region(top.begin_shapes_rec(li)).merged()
        texts = top.shapes(ly.find_layer(*TOPMETAL1_TEXT))
        for pos in positions:
            b = grid[pos]
            tm1 -= db.Region(b.enlarged(900)) - db.Region(b.enlarged(-200))
            texts.insert(db.Text("TA", b.center().x, b.center().y))
        top.shapes(li).clear()
        top.shapes(li).insert(tm1)
    return edit


def remove_units(*positions):
    """Edit: no MIM nor Vmim at these grid positions (TopMetal1 stays)."""
    def edit(ly, top):
        grid = mim_grid(ly, top)
        gone = db.Region([grid[p] for p in positions])
        for ld in (MIM, VMIM):
            li = ly.find_layer(*ld)
            kept = db.Region(top.begin_shapes_rec(li)) - gone
            top.shapes(li).clear()
            top.shapes(li).insert(kept)
    return edit


def remove_ring(ly, top):
    """Edit: no MIM nor Vmim on the grid's outer ring."""
    ny = 1 + max(r for r, _ in mim_grid(ly, top))
    nx = 1 + max(c for _, c in mim_grid(ly, top))
    remove_units(*ring_of(ny, nx))(ly, top)


RING_3X3 = "dummy ring missing: {n} of 16 ring units not dummies ({where})"   # grid 5 x 5


# Ring units made active on each side, and unequal counts on the left and
# right columns in both orders.  cap_array_u10_3x3_A: grid 5 x 5.
@pytest.mark.parametrize("positions, n, where", [
    ([(2, 0)], 1, "row 3 col 1 on TA"),
    ([(2, 4)], 1, "row 3 col 5 on TA"),
    ([(0, 2)], 1, "row 1 col 3 on TA"),
    ([(4, 2)], 1, "row 5 col 3 on TA"),
    ([(2, 0), (1, 4), (3, 4)], 3, "row 2 col 5 on TA, row 3 col 1 on TA, row 4 col 5 on TA"),
    ([(1, 0), (3, 0), (2, 4)], 3, "row 2 col 1 on TA, row 3 col 5 on TA, row 4 col 1 on TA"),
    # At most 4 positions named: 4 all, 5 the 4 first and '1 more'.
    ([(0, 0), (0, 2), (0, 4), (2, 0)], 4,
     "row 1 col 1 on TA, row 1 col 3 on TA, row 1 col 5 on TA, row 3 col 1 on TA"),
    ([(0, 0), (0, 2), (0, 4), (2, 0), (2, 4)], 5,
     "row 1 col 1 on TA, row 1 col 3 on TA, row 1 col 5 on TA, row 3 col 1 on TA, 1 more"),
])
def test_cap_ring_unit_active_fails(built, tmp_path, positions, n, where):
    gds = edited(built / f"{CAPS[1]}.gds", tmp_path / "active.gds", activate(*positions))
    rc, out = run_check(gds)
    assert (rc, messages(out)) == (1, [RING_3X3.format(n=n, where=where)]), out


@pytest.mark.parametrize("cell, expected", [
    (CAPS[0], "dummy ring missing: 2 of 2 ring units not dummies "
              "(row 1 col 1 on TA, row 1 col 2 on TB)"),
    (CAPS[1], "dummy ring missing: 8 of 8 ring units not dummies (row 1 col 1 on TA, "
              "row 1 col 2 on TA, row 1 col 3 on TA, row 2 col 1 on TA, 4 more)"),
])
def test_cap_ring_removed_fails(built, tmp_path, cell, expected):
    gds = edited(built / f"{cell}.gds", tmp_path / "noring.gds", remove_ring)
    rc, out = run_check(gds)
    assert (rc, messages(out)) == (1, [expected]), out


def test_cap_grid_without_ring_fails(built):
    rc, out = run_check(bug_gds(built, "cap_grid_no_ring"))
    msgs = messages(out)
    assert rc == 1 and msgs[0].startswith("dummy ring missing: 2 of 2 ring units not dummies "
                                          "(row 1 col 1 on BOT+TA+TB"), out
    assert msgs[1].startswith("top plate shorted to BOT: 2 unit(s) "), out


# A unit absent: from a corner and from the right column of the ring, or inside.
@pytest.mark.parametrize("pos, expected", [
    ((0, 0), "dummy ring missing: 1 ring position(s) without a unit (row 1 col 1)"),
    ((2, 4), "dummy ring missing: 1 ring position(s) without a unit (row 3 col 5)"),
    ((2, 2), "unit missing: 1 inner grid position(s) without a unit (row 3 col 3)"),
])
def test_cap_unit_absent_fails(built, tmp_path, pos, expected):
    gds = edited(built / f"{CAPS[1]}.gds", tmp_path / "absent.gds", remove_units(pos))
    rc, out = run_check(gds)
    assert (rc, messages(out)) == (1, [expected]), out


# Listed miss (signoff/pending, fanloop:test:cap_ring_column_thinned): a ring
# column that keeps fewer than half of its units reads like strays one pitch
# out, so the check names its last units as off the grid and the next column
# as a ring of active units.  It still fails the cell.
@pytest.mark.xfail(strict=True, reason="a thinned ring column reads as units off the grid")
def test_cap_ring_column_thinned_fails_as_missing(built, tmp_path):
    gds = edited(built / f"{CAPS[1]}.gds", tmp_path / "thin.gds", remove_units((0, 4), (1, 4), (2, 4)))
    rc, out = run_check(gds)
    assert (rc, messages(out)) == (1, ["dummy ring missing: 3 ring position(s) without a unit "
                                       "(row 1 col 5, row 2 col 5, row 3 col 5)"]), out


def test_cap_ring_off_sheet_fails(built, tmp_path):
    """No TopVia1: the ring's TopMetal1 (label BOT) leaves the Metal5 sheet."""
    gds = edited(built / f"{CAPS[0]}.gds", tmp_path / "nov1.gds", clear_layer((125, 0)))
    rc, out = run_check(gds)
    assert (rc, messages(out)) == (1, [
        "dummy ring missing: 10 of 10 ring units not dummies (row 1 col 1 on BOT off the "
        "Metal5 sheet, row 1 col 2 on BOT off the Metal5 sheet, row 1 col 3 on BOT off the "
        "Metal5 sheet, row 1 col 4 on BOT off the Metal5 sheet, 6 more)"]), out


def test_cap_plates_on_no_net_fail(built, tmp_path):
    gds = edited(built / f"{CAPS[0]}.gds", tmp_path / "open.gds", clear_layer((133, 0)))
    rc, out = run_check(gds)
    assert (rc, messages(out)) == (1, [
        "top plate on no T<char> net nor BOT: 2 unit(s) (row 2 col 2 on no net, row 2 col 3 on no net)",
        "no active unit: no top plate on a T<char> net alone"]), out


def copy_unit(pos, dx, dy, keep=True):
    """Edit: the MIM and Vmim of the unit at pos moved by (dx, dy) dbu, or a
    copy of them placed there (keep: the unit stays where it was)."""
    def edit(ly, top):
        unit = db.Region(mim_grid(ly, top)[pos])
        for ld in (MIM, VMIM):
            li = ly.find_layer(*ld)
            layer = db.Region(top.begin_shapes_rec(li))
            piece = layer & unit
            layer = (layer if keep else layer - piece) + piece.moved(dx, dy)
            top.shapes(li).clear()
            top.shapes(li).insert(layer)
    return edit


OFF_GRID_3X3 = "unit off the grid: 1 unit(s) not on the array's 11.800 x 11.800 um grid ({at})"


# cap_array_u10_3x3_A: pitch 11.8 um, unit (2, 2) at x 23.6 y -23.6 um.  One
# dbu off the pitch either way is off the grid and leaves its position empty.
@pytest.mark.parametrize("dx, at", [(1, "x 23.601 y -23.600 um"), (-1, "x 23.599 y -23.600 um")])
def test_cap_unit_off_pitch_fails(built, tmp_path, dx, at):
    gds = edited(built / f"{CAPS[1]}.gds", tmp_path / "moved.gds", copy_unit((2, 2), dx, 0, keep=False))
    rc, out = run_check(gds)
    assert (rc, messages(out)) == (1, [OFF_GRID_3X3.format(at=at),
                                       "unit missing: 1 inner grid position(s) without a unit (row 3 col 3)"]), out


# A unit one pitch outside the ring, left or right, or 11 um right of the
# ring (a step nearer than the pitch): off the grid, and the ring still whole.
@pytest.mark.parametrize("pos, dx, at", [
    ((2, 4), 11800, "x 59.000 y -23.600 um"),
    ((2, 0), -11800, "x -11.800 y -23.600 um"),
    ((2, 4), 11000, "x 58.200 y -23.600 um"),
])
def test_cap_stray_unit_fails(built, tmp_path, pos, dx, at):
    gds = edited(built / f"{CAPS[1]}.gds", tmp_path / "stray.gds", copy_unit(pos, dx, 0))
    rc, out = run_check(gds)
    assert (rc, messages(out)) == (1, [OFF_GRID_3X3.format(at=at)]), out


# ---- inputs the check cannot use: exit 2 -----------------------------------

def test_missing_gds_exits_2(tmp_path):
    rc, out = run_check(tmp_path / "absent.gds")
    assert rc == 2 and "cannot check" in out


def test_garbled_gds_exits_2(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(random.Random(1).randbytes(4096))
    rc, out = run_check(gds)
    assert rc == 2 and "cannot check" in out


@pytest.mark.parametrize("cell, layer, what", [
    (SWEEP[0], (30, 25), "no G1/G2 label"),
    (MIRRORS[0], (30, 25), "no XR/XO label"),
    (DACS[0], (30, 25), "no SWP/SWN label"),
    (SWEEP[0], (8, 25), "no B label: dummies cannot be told"),
    (SWEEP[0], GATPOLY, "no gates"),
    (RES[0], (8, 25), "no B label: dummies cannot be told"),
    (RES[0], POLYRES, "no resistor bodies"),
    (CAPS[0], (134, 25), "no T<char> label"),
    (CAPS[0], (126, 25), "no BOT label"),
    (CAPS[0], MIM, "no MIM units"),
])
def test_gds_lacking_labels_or_gates_exits_2(built, tmp_path, cell, layer, what):
    gds = edited(built / f"{cell}.gds", tmp_path / "stripped.gds", clear_layer(layer))
    rc, out = run_check(gds)
    assert rc == 2 and what in out, out


def test_b_label_on_no_net_fails(built, tmp_path):
    gds = edited(built / f"{SWEEP[0]}.gds", tmp_path / "b.gds", move_text((8, 25), 0, 100000))
    rc, out = run_check(gds)
    assert (rc, messages(out)) == (1, ["dummy fingers not checked: label B is on no net"]), out


def drop_one_end(ly, top):
    """Edit: the first body's top GatPoly end erased."""
    end = res_bodies(ly, top)[0][1][1]
    li = ly.find_layer(*GATPOLY)
    kept = db.Region(top.begin_shapes_rec(li)).merged() - db.Region(end)
    top.shapes(li).clear()
    top.shapes(li).insert(kept)


def test_res_body_with_one_end_exits_2(built, tmp_path):
    gds = edited(built / f"{RES[0]}.gds", tmp_path / "end.gds", drop_one_end)
    rc, out = run_check(gds)
    assert rc == 2 and "resistor body at x 0.000 um touches 1 GatPoly end(s), not 2" in out, out


def test_res_b_label_on_no_net_fails(built, tmp_path):
    gds = edited(built / f"{RES[0]}.gds", tmp_path / "b.gds", move_text((8, 25), 0, 100000))
    rc, out = run_check(gds)
    assert (rc, messages(out)) == (1, ["dummy units not checked: label B is on no net"]), out


def test_unknown_prefix_exits_2(built, tmp_path):
    gds = edited(built / f"{SWEEP[0]}.gds", tmp_path / "x.gds", rename_top("opamp_x"))
    rc, out = run_check(gds)
    assert rc == 2 and out.startswith("x: FAIL: cannot check: unknown cell kind 'opamp_x'"), out


def test_worst_file_sets_exit_code(built, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbage" * 8)
    good, bad = built / f"{SWEEP[0]}.gds", bug_gds(built, "ring_removed")
    assert run_check(good, bad)[0] == 1
    assert run_check(bad, good)[0] == 1
    assert run_check(bad, garbled)[0] == 2
    assert run_check(garbled, bad)[0] == 2
    rc, out = run_check(garbled, good)
    assert rc == 2 and f"{SWEEP[0]}: PASS" in out.splitlines()


# ---- the fault patches of tests/faults apply and are caught ----------------

def patched_build(tmp_path, patch, cells=None):
    """Magic's build of a patched copy of magic/: the gds folder."""
    shutil.copytree(REPO / "magic", tmp_path / "magic")
    r = subprocess.run(["patch", "-p1", "-i", str(FAULTS / f"{patch}.patch")],
                       cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    env = dict(os.environ, FL_BUILD=str(tmp_path / "build"), FL_CELLS=" ".join(cells or ALL))
    run_all([(magic_cmd(tmp_path / "magic" / "gen.tcl"), env)], tmp_path)
    gds = tmp_path / "build" / "gds"
    if any(gds.glob("res_array_*.gds")):
        add_extblock(tmp_path / "magic", gds)
    return gds


def verdicts(stdout):
    """{cell: defect messages} of a many-file run; [] for PASS."""
    return {line.split(": ", 1)[0]: messages(line) for line in stdout.strip().splitlines()}


@pytest.mark.parametrize("patch, expected", [
    ("ring_removed", "guard ring missing"),
    ("dummy_removed", "dummy finger missing"),
    ("centroid_broken", "centroid broken"),
    ("dummy_off_pitch", "dummy finger off pitch"),
])
def test_fault_patch_is_caught(tmp_path, patch, expected):
    gds = patched_build(tmp_path, patch, [SWEEP[1]])
    rc, out = run_check(gds / f"{SWEEP[1]}.gds")
    msgs = messages(out)
    assert rc == 1 and msgs and all(m.startswith(expected) for m in msgs), out


def test_mirror_dummy_patch_fails_mirrors_only(tmp_path):
    gds = patched_build(tmp_path, "mirror_dummy_removed")
    rc, out = run_check(*(gds / f"{cell}.gds" for cell in ALL))
    got = verdicts(out)
    assert rc == 1 and sorted(got) == sorted(ALL), out
    for cell in ALL:
        if cell in MIRRORS:
            assert len(got[cell]) == 4, out
            assert all(re.fullmatch(r"dummy finger missing: row [12] \(.*\) (left|right)", m)
                       for m in got[cell]), out
        else:
            assert got[cell] == [], out


# res: both ends of the row lose their dummy; cap: every ring position its unit.
@pytest.mark.parametrize("patch, kind, pattern, count", [
    ("res_dummy_removed", RES,
     r"dummy unit missing: row 1 \(y \S+ um\) (left|right) \(ends on \S+ / \S+\)", 2),
    ("cap_dummy_ring_removed", CAPS,
     r"dummy ring missing: (\d+) of \d+ ring units not dummies \(row 1 col 1 on T.*\)", 1),
    ("ring_leg_uncontacted", SWEEP + MIRRORS + DACS + RES,
     r"guard ring contact reach: tap \d+\.\d+ um from a contact at x \S+ y \S+ um \(limit 0\.500 um\)", 1),
    ("cap_unit_off_grid", CAPS,
     r"unit off the grid: 1 unit\(s\) not on the array's (\S+) x \1 um grid \(x \S+ y \S+ um\)", 1),
], ids=["res_dummy_removed", "cap_dummy_ring_removed", "ring_leg_uncontacted", "cap_unit_off_grid"])
def test_array_fault_patch_fails_its_kind_only(tmp_path, patch, kind, pattern, count):
    gds = patched_build(tmp_path, patch)
    rc, out = run_check(*(gds / f"{cell}.gds" for cell in ALL))
    got = verdicts(out)
    assert rc == 1 and sorted(got) == sorted(ALL), out
    for cell in ALL:
        if cell in kind:
            assert len(got[cell]) == count, out
            assert all(re.fullmatch(pattern, m) for m in got[cell]), out
        else:
            assert got[cell] == [], out


# The two probes of the issue's cells, with their figures: the ring's left leg
# of diffpair_cc_n_w2_l0p5_nf4 (7.15 um tall) and the bank's stray unit.
@pytest.mark.parametrize("patch, cell, expected", [
    ("ring_leg_uncontacted", SWEEP[0],
     "guard ring contact reach: tap 3.315 um from a contact at x -1.370 y -0.060 um (limit 0.500 um)"),
    ("cap_unit_off_grid", CAPS[2],
     "unit off the grid: 1 unit(s) not on the array's 6.800 x 6.800 um grid (x 71.000 y -40.800 um)"),
])
def test_probe_patch_figures(tmp_path, patch, cell, expected):
    gds = patched_build(tmp_path, patch, [cell])
    rc, out = run_check(gds / f"{cell}.gds")
    assert (rc, messages(out)) == (1, [expected]), out
