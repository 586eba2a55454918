"""Parameter checks and the centroid pattern of the primitive procs (tclsh, no Magic)."""
import pytest
from tclrun import tcl as run_tcl

SOURCES = ["magic/lib/rules.tcl", "magic/lib/draw.tcl", "magic/lib/guard_ring.tcl", "magic/prim/diffpair_cc.tcl"]


def tcl(body):
    return run_tcl(SOURCES, body)


def check(params):
    return tcl(f"puts [fl::diffpair_cc_check {{{params}}}]\n")


def test_default_cell_name():
    rc, out, _ = tcl("puts [fl::diffpair_cc_name [fl::diffpair_cc_check {type pmos w 8 l 2 nf 8 rows 2}]]\n")
    assert rc == 0 and out == "diffpair_cc_p_w8_l2_nf8"


@pytest.mark.parametrize("params,message", [
    ("type nfet", "type is nmos or pmos"),
    ("rows 3", "rows is 1 or 2"),
    ("nf 1", "nf must be an integer >= 2"),
    ("nf 6 rows 2", "no multiple of 2 x rows"),
    ("nf 2 rows 2", "no multiple of 2 x rows"),
    ("l 0.125", "under Gat.a1"),
    ("w 0.295", "under 0.3 um"),
])
def test_bad_parameters_fail(params, message):
    rc, _, err = check(params)
    assert rc != 0 and message in err


@pytest.mark.parametrize("params", ["l 0.13", "w 0.3", "nf 2 rows 1", "nf 4 rows 2"])
def test_limits_themselves_pass(params):
    rc, _, err = check(params)
    assert rc == 0, err


def test_patterns():
    rc, out, _ = tcl("puts [fl::cc_pattern 2 1]\nputs [fl::cc_pattern 4 1]\nputs [fl::cc_pattern 8 2]\n")
    assert rc == 0 and out.split("\n") == ["ABBA", "ABBAABBA", "ABBAABBA BAABBAAB"]


@pytest.mark.parametrize("params,message", [
    ("kind ptap", "parameter 'box' is missing"),
    ("box {0 0 1 1} kind nwell", "kind is ptap or ntap"),
    ("box {1 0 0 1} kind ptap", "is empty"),
    ("box {0 0 1 1} kind ptap width 0.295", "width under 0.300 um"),
])
def test_guard_ring_bad_parameters_fail(params, message):
    rc, _, err = tcl(f"fl::guard_ring_check {{{params}}}\n")
    assert rc != 0 and message in err


def test_guard_ring_minimum_width_passes():
    rc, _, err = tcl("fl::guard_ring_check {box {0 0 1 1} kind ntap width 0.3}\n")
    assert rc == 0, err


def test_unknown_rule_fails():
    rc, _, err = tcl("fl::r M9.z\n")
    assert rc != 0 and "no rule named M9.z" in err
