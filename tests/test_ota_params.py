"""Parameter checks of the OTA generator (tclsh, no Magic)."""
import pytest
from tclrun import tcl as run_tcl

SOURCES = ["magic/lib/rules.tcl", "magic/lib/block.tcl", "magic/blocks/ota.tcl"]


def tcl(body):
    return run_tcl(SOURCES, body)


@pytest.mark.parametrize("params, message", [
    ("input_fingers 0", "input_fingers must be an integer >= 1"),
    ("tail_fingers 2.5", "tail_fingers must be an integer >= 1"),
    ("input_length 0.125", "input_length = 0.125 um is under Gat.a1"),
    ("cmfb_load_length 0.125", "cmfb_load_length = 0.125 um is under Gat.a1"),
    ("reference_ua 0", "reference_ua must be positive"),
    ("compensation {10}", "compensation is {unit_um count}"),
    ("compensation {30.005 1}", "compensation unit of 30.005 um is outside cap_cmim's 2 to 30 um"),
    ("coupling {1.995 4}", "coupling unit of 1.995 um is outside cap_cmim's 2 to 30 um"),
    ("sense_res {1 48}", "sense_res is {w_um l_um units}"),
    ("pfc {} ", "pfc and pfc_res come together"),
])
def test_bad_parameters_fail(params, message):
    rc, _, err = tcl(f"fl::ota_check {{{params}}}\n")
    assert rc != 0 and message in err, err


@pytest.mark.parametrize("params", ["input_fingers 1", "input_length 0.13", "cmfb_load_length 0.13",
                                    "compensation {30 1}", "coupling {2 4}",
                                    "reference_ua 0.001", "pfc {} pfc_res {}"])
def test_limits_themselves_pass(params):
    rc, _, err = tcl(f"fl::ota_check {{{params}}}\n")
    assert rc == 0, err


def test_cells_and_ports():
    rc, out, err = tcl("foreach p $fl::ota_sizes { puts [fl::ota_name [fl::ota_check $p]] }\n")
    assert rc == 0 and out.split() == ["ota1", "ota2", "ota5"], err


def test_resistor_units_chain_in_series():
    rc, out, err = tcl("foreach d [fl::res_units XRX A B {1 2 3}] { puts [lindex $d 2] }\n")
    assert rc == 0, err
    assert out.splitlines() == ["A XRX_2 VSS", "XRX_2 XRX_3 VSS", "XRX_3 B VSS"]


def test_pfc_only_in_ota1(tmp_path):
    rc, _, err = tcl(f"foreach p $fl::ota_sizes {{ fl::ota_spice $p {tmp_path} }}\n")
    assert rc == 0, err
    spice = {c: (tmp_path / "spice" / f"{c}.spice").read_text() for c in ("ota1", "ota2", "ota5")}
    assert "XCPA XB PA cap_cmim" in spice["ota1"] and "XCPB XA PB cap_cmim" in spice["ota1"]
    assert "XCPA " not in spice["ota2"] and "XCPA " not in spice["ota5"]
    for text in spice.values():
        assert text.splitlines()[1].split()[2:] == ["INP", "INN", "OUTP", "OUTN", "SENSEP", "SENSEN", "VCM", "IREF", "VDD", "VSS"]
