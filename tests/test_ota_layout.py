"""The OTA's layout plan, the channel's height picking and the count check."""
import subprocess

import pytest
from tclrun import ROOT, tcl as run_tcl

SOURCES = ["magic/lib/rules.tcl", "magic/lib/draw.tcl", "magic/lib/channel.tcl", "magic/lib/block.tcl",
           "magic/blocks/ota.tcl"]


def tcl(body):
    rc, out, err = run_tcl(SOURCES, body)
    assert rc == 0, err
    return out


@pytest.mark.parametrize("row, order", [
    ("{A B 4} {{X 2}}", "A B B A X X A B B A"),
    ("{A B 3} {}", "A B B A A B"),
    ("{} {{T 5} {C 2} {D 1}}", "T T C C D T T T"),
    ("{} {{T 2} {C 0}}", "T T"),
])
def test_row_order(row, order):
    assert tcl(f"puts [fl::row_order {row}]\n") == order


def test_halves():
    assert tcl("puts [fl::halves 5]; puts [fl::halves 1]\n").splitlines() == ["3 2", "1 0"]


def test_plan_draws_every_transistor_finger():
    out = tcl("""
foreach p $fl::ota_sizes {
    set p [fl::ota_check $p]
    set n [dict create]
    dict for {blk plan} [fl::ota_plan $p] {
        foreach row [lrange $plan 1 end] {
            foreach d [fl::row_order {*}$row] { dict incr n $d }
        }
    }
    foreach dev [fl::ota_devices $p] {
        lassign $dev name model nets params
        if {![string match sg13_lv_* $model]} continue
        set got [expr {[dict exists $n $name] ? [dict get $n $name] : 0}]
        puts "[dict get $p name] $name [lindex $params 2] $got"
    }
}
""")
    rows = [line.split() for line in out.splitlines()]
    assert len(rows) == 3 * 28
    assert [r for r in rows if r[2] != r[3]] == []


@pytest.mark.parametrize("y, hw, xa, xb, clash", [
    (0.59, 0.15, 0.0, 1.0, 1),     # under the bus pitch (0.6 um) and overlapping
    (0.60, 0.15, 0.0, 1.0, 0),     # at the pitch
    (-0.59, 0.15, 0.0, 1.0, 1),
    (1.04, 0.6, 0.0, 1.0, 1),      # a 1.2 um stub: 0.15 + 0.6 + 0.3 apart at least
    (1.05, 0.6, 0.0, 1.0, 0),
    (0.0, 0.15, 10.29, 11.0, 1),   # 0.29 um past the stub's end: under the spacing
    (0.0, 0.15, 10.30, 11.0, 0),   # at the spacing (0.3 um)
    (0.0, 0.15, -2.0, -0.30, 0),
    (0.0, 0.15, -2.0, -0.29, 1),
])
def test_stub_clash(y, hw, xa, xb, clash):
    out = tcl(f"set fl::ch_m4 {{{{0.0 0.15 0.0 10.0}}}}\nputs [fl::ch_clash m4 {y} {hw} {xa} {xb}]\n")
    assert out == str(clash)


@pytest.mark.parametrize("span, count", [(0.3, 1), (0.6, 1), (0.94, 2), (1.2, 2), (3.0, 6)])
def test_via_count_fits_the_span(span, count):
    assert len(tcl(f"puts [fl::ch_offsets {span}]\n").split()) == count


def test_heights_nearest_first_within_range():
    out = [float(v) for v in tcl("puts [fl::ch_heights {y 1.0 lo 0.9 hi 1.2}]\n").split()]
    assert out[0] == 1.0 and set(out[1:3]) == {0.995, 1.005} and len(out) == 61
    assert out[-1] == 1.2 and min(out) == 0.9


def test_heights_clamp_the_preferred_one():
    out = tcl("puts [lindex [fl::ch_heights {y 5.0 lo 0.0 hi 0.5}] 0]\n")
    assert float(out) == 0.5


# The generator's own count check, in Magic: each case changes the layout
# plan of ota2 in the script, never the generator's files.
MAGIC_HEAD = """set here {magic}
foreach f {{{pieces}}} {{ source $here/$f }}
rename fl::ota_plan fl::ota_plan_drawn
proc fl::ota_plan {{p}} {{
    set d [fl::ota_plan_drawn $p]
    {change}
    return $d
}}
set p [lindex $fl::ota_sizes 1]
if {{[catch {{fl::ota_layout $p {build}}} err]}} {{
    puts "LAYOUT ERROR: $err"
    exit 1
}}
quit -noprompt
"""


def draw_ota2(tmp_path, change):
    from test_layout_check import gen_pieces, magic_cmd
    magic = ROOT / "magic"
    script = tmp_path / "draw.tcl"
    script.write_text(MAGIC_HEAD.format(magic=magic, pieces=" ".join(gen_pieces(magic)),
                                        change=change, build=tmp_path / "build"))
    run = subprocess.run(magic_cmd(script), cwd=tmp_path, stdin=subprocess.DEVNULL,
                         capture_output=True, text=True, timeout=300)
    return run.returncode, run.stdout + run.stderr


@pytest.mark.parametrize("change, message", [
    ("dict set d nout [lrange [dict get $d nout] 0 1]", "XDC drawn 0 times, the schematic has 1"),
    ("dict lappend d nout {{} {{XB0 1}}}", "XB0 drawn 2 times, the schematic has 1"),
    ("dict set d cmfb [list nmos [lindex [dict get $d cmfb] 1] {{} {{XBC 1} {XR1 1}}}]",
     "XBC (sg13_lv_nmos 7 0.35) does not fit the nmos 10/0.35 row of ota2_cmfb"),
])
def test_layout_count_check_fails(tmp_path, change, message):
    rc, out = draw_ota2(tmp_path, change)
    assert rc != 0 and message in out, out[-1500:]


def test_layout_as_planned_draws(tmp_path):
    rc, out = draw_ota2(tmp_path, "")
    assert rc == 0, out[-1500:]
    assert (tmp_path / "build" / "blocks" / "ota2.gds").stat().st_size > 0
