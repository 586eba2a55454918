"""The comparator's and the flash's layout plans and parameter checks (tclsh, no Magic)."""
import pytest
from tclrun import tcl as run_tcl

SOURCES = ["magic/lib/rules.tcl", "magic/lib/block.tcl", "magic/blocks/comparator.tcl", "magic/blocks/flash.tcl"]


def tcl(body):
    return run_tcl(SOURCES, body)


def test_plan_and_latch_draw_every_transistor_finger():
    # The preamp's block, side A's two strips and their mirror image.
    rc, out, err = tcl("""
set p [fl::comparator_check {}]
set n [dict create]
dict for {blk plan} [fl::comparator_plan $p] {
    foreach row [lrange $plan 1 end] {
        foreach d [fl::row_order {*}$row] { dict incr n $d }
    }
}
set mirror [fl::comparator_mirror]
foreach strip [fl::comparator_halves $p] {
    foreach dev $strip {
        lassign $dev name model nets params
        dict incr n $name [lindex $params 2]
        dict incr n [dict get $mirror $name] [lindex $params 2]
    }
}
foreach dev [fl::comparator_devices $p] {
    lassign $dev name model nets params
    if {![string match sg13_lv_* $model]} continue
    set got [expr {[dict exists $n $name] ? [dict get $n $name] : 0}]
    puts "$name [lindex $params 2] $got"
}
""")
    assert rc == 0, err
    rows = [line.split() for line in out.splitlines()]
    assert len(rows) == 28
    assert [r for r in rows if r[1] != r[2]] == []


def test_side_b_is_side_a_mirrored():
    # Each device of side A's strips has a counterpart whose nets are its
    # own with the mirror's net map; only the clock device is shared.
    rc, out, err = tcl("""
set p [fl::comparator_check {}]
set mirror [fl::comparator_mirror]
set all [fl::device_dict [fl::comparator_devices $p]]
foreach strip [fl::comparator_halves $p] {
    foreach dev $strip {
        lassign $dev name model nets params
        set b [dict get $mirror $name]
        set want [lmap net $nets {expr {[dict exists $mirror $net] ? [dict get $mirror $net] : $net}}]
        puts "$name $b [expr {[lindex [dict get $all $b] 1] eq $want}]"
    }
}
""")
    assert rc == 0, err
    rows = [line.split() for line in out.splitlines()]
    assert len(rows) == 12
    assert [r for r in rows if r[2] != "1"] == []
    assert [r[0] for r in rows if r[0] == r[1]] == ["XCK"]


def test_mirror_pairs_are_counterparts():
    # The nets of each B device are its A counterpart's with A and B swapped.
    rc, out, err = tcl("""
foreach dev [fl::comparator_devices [fl::comparator_check {}]] {
    puts "[lindex $dev 0] [lindex $dev 2]"
}
""")
    assert rc == 0, err
    nets = {line.split()[0]: line.split()[1:] for line in out.splitlines()}
    swap = {"PA": "PB", "PB": "PA", "OA": "OB", "OB": "OA", "DA": "DB", "DB": "DA", "SA": "SB", "SB": "SA",
            "Q": "QB", "QB": "Q", "M1": "M2", "M2": "M1", "INP": "INN", "INN": "INP", "REFN": "REFP", "REFP": "REFN"}
    for a, b in [("XNA", "XNB"), ("XXA", "XXB"), ("XPA", "XPB"), ("XSA", "XSB"), ("XSC", "XSD"),
                 ("XUPA", "XUPB"), ("XUNA", "XUNB"), ("XQ1", "XQ5"), ("XQ2", "XQ6"), ("XQ3", "XQ7"),
                 ("XQ4", "XQ8"), ("XIA", "XIB"), ("XRA", "XRB")]:
        assert [swap.get(n, n) for n in nets[a]] == nets[b], (a, b)


@pytest.mark.parametrize("k, taps, threshold", [
    (0, "R13 R1", -6), (1, "R11 R3", -4), (2, "R9 R5", -2), (3, "R7 R7", 0),
    (4, "R5 R9", 2), (5, "R3 R11", 4), (6, "R1 R13", 6),
])
def test_flash_taps(k, taps, threshold):
    # Joint j sits at VREFP - j/14 (VREFP - VREFN): REFP - REFN is (jn - jp)/14 of it.
    rc, out, err = tcl(f"puts [fl::flash_taps {k}]\n")
    assert rc == 0, err
    assert out == taps
    jp, jn = (int(t[1:]) for t in out.split())
    assert jn - jp == 2 * threshold


def test_ladder_runs_vrefp_to_vrefn_in_14_units():
    rc, out, err = tcl("foreach d [fl::flash_devices {}] { puts [concat [lrange $d 0 1] [lindex $d 2]] }\n")
    assert rc == 0, err
    units = [line.split() for line in out.splitlines() if line.startswith("XL")]
    assert len(units) == 14
    assert units[0][2] == "VREFP" and units[-1][3] == "VREFN"
    assert all(units[k][3] == units[k + 1][2] for k in range(13))


@pytest.mark.parametrize("change, message", [
    ("input {2 0.5 0}", "input fingers must be an integer >= 1"),
    ("input {2 0.12 4}", "input length 0.12 um is under Gat.a1"),
    ("input {0.2 0.5 4}", "input width 0.2 um is under 0.3 um"),
    ("clock {2 0.15 2}", "latch_input and clock share a row"),
    ("reset {2 0.13 1}", "cross_p and reset share a row"),
    ("nor_p {1 0.13 4}", "inv_p and nor_p share a row"),
    ("nor_n {2 0.13 1}", "inv_n and nor_n share a row"),
    ("clock {2 0.13 3}", "clock fingers must be even"),
    ("load {1 26}", "load is {w_um l_um units}"),
])
def test_check_rejects(change, message):
    rc, out, err = tcl(f"fl::comparator_check {{{change}}}\n")
    assert rc != 0 and message in err, err
