"""The logic cells' device lists and the strip layout's pure-Tcl pieces (tclsh, no Magic)."""
from tclrun import tcl as run_tcl

SOURCES = ["magic/lib/rules.tcl", "magic/lib/block.tcl", "magic/lib/strip.tcl", "magic/cells/logic.tcl"]


def tcl(body):
    return run_tcl(SOURCES, body)


def devices(name):
    rc, out, err = tcl(f"foreach d [fl::logic_devices {name}] {{ puts [join $d |] }}")
    assert rc == 0, err
    rows = []
    for line in out.splitlines():
        name_, model, nets, params = line.split("|")
        rows.append((name_, model, nets.split(), params.split()))
    return rows


def test_inverter_and_nand_devices():
    assert [(d[0], d[2][:3]) for d in devices("inv_x1")] == [("XP", ["Y", "A", "VDD"]), ("XN", ["Y", "A", "VSS"])]
    assert {d[3][2] for d in devices("inv_x4")} == {"4"}
    nand = {d[0]: d[2] for d in devices("nand2")}
    # pull-down in series through X, pull-ups in parallel
    assert nand["XNA"][:3] == ["Y", "A", "X"] and nand["XNB"][:3] == ["X", "B", "VSS"]
    assert nand["XPA"][:3] == ["Y", "A", "VDD"] and nand["XPB"][:3] == ["Y", "B", "VDD"]


def test_every_port_is_used_and_bulks_are_the_rails():
    for cell, ports in [("inv_x1", "A Y"), ("nand2", "A B Y"), ("dff_r", "D CK R Q QB"),
                        ("dac_drive", "D CK SWP SWN"), ("adcsf_clk", "CLK2X RST CKQ CKD")]:
        rows = devices(cell)
        used = {net for d in rows for net in d[2][:3]}
        assert set(ports.split()) <= used, cell
        for d in rows:
            assert d[2][3] == ("VDD" if d[1] == "sg13_lv_pmos" else "VSS"), (cell, d)


def test_flip_flop_slave_nodes_are_written_together():
    # S1 and S2 each take a clocked inverter from the master, on the same clock phase.
    rows = {d[0]: d[2] for d in devices("dff_r")}
    assert rows["XNS2"][:2] == ["S1", "CKP"] and rows["XNT2"][:2] == ["S2", "CKP"]
    assert rows["XNS1"][1] == "M2" and rows["XNT1"][1] == "M1"
    # R reaches the master NOR and both slave keepers
    gated = {name for name, nets in rows.items() if nets[1] in ("R", "RB")}
    assert {"XNR2", "XPR1", "XNH2", "XPH1", "XPG2", "XNG2"} <= gated


def test_adcsf_clk_wiring():
    rows = {d[0]: d[2] for d in devices("adcsf_clk")}
    # the divider takes its own QB and RST
    assert rows["XDIV_PM1"][1] == "QBD" and rows["XDIV_NR2"][1] == "RST"
    # two copies, held open by HI, pass CQ to CKQ
    copies = sorted({name.split("_")[0] for name in rows if name.startswith("XCP")})
    assert copies == ["XCP1", "XCP2"]
    for k in range(1, 3):
        assert rows[f"XCP{k}_PD"][1] == "CQ" and rows[f"XCP{k}_PC"][1] == "HI"
        assert rows[f"XCP{k}_PN"][0] == "CKQ"
    assert rows["XPTIE"][:3] == ["HI", "TL", "VDD"]


def test_logic_use_renames_inner_nets_only():
    rc, out, err = tcl("foreach d [fl::logic_use U nand2 {A IN Y OUT}] { puts [lrange $d 0 2] }")
    assert rc == 0, err
    assert "XU_NA sg13_lv_nmos {OUT IN U_X VSS}" in out.splitlines()
    assert "XU_PB sg13_lv_pmos {OUT U_B VDD VDD}" in out.splitlines()


def test_unknown_cell_fails():
    rc, out, err = tcl("fl::logic_check {name nocell}")
    assert rc != 0 and "no cell named 'nocell'" in err


def test_gate_on_a_rail_fails():
    rc, out, err = tcl("fl::strip_fingers [list [fl::nfet XT Y VDD VSS 1]] nmos")
    assert rc != 0 and "gate on VDD" in err


def test_orient_shares_with_the_left_neighbour_in_both_orders():
    # a stack VDD-p-y: the second finger turns so that p faces the first
    rc, out, err = tcl("""
puts [fl::strip_orient {{XA a VDD p} {XB b p y}} VDD]
puts [fl::strip_orient {{XA a VDD p} {XB b y p}} VDD]
puts [fl::strip_orient {{XA a p VDD} {XB b p y}} VDD]
""")
    assert rc == 0, err
    first, second, third = out.splitlines()
    assert first == "{VDD p} {p y}"
    assert second == "{VDD p} {p y}"
    # the rail goes left when no neighbour shares a net
    assert third == "{VDD p} {p y}"


def test_orient_without_a_shared_net_keeps_the_rail_left():
    rc, out, err = tcl("puts [fl::strip_orient {{XA a y VSS} {XB b z VSS}} VSS]")
    assert rc == 0, err
    assert out == "{VSS y} {VSS z}"
