"""Hand calculations of the rppd and cap_cmim units (analysis/passives.tcl) against signoff's runs."""
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))
import simrun  # noqa: E402
from tclrun import Procs  # noqa: E402

passives = Procs(["analysis/passives.tcl"], "passives")
kitvalues = Procs(["analysis/kitvalues.tcl"], "kitvalues")
MODELS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"

# Each corner of signoff/primitives.toml as (resistor or capacitor corner, temperature).
CORNERS = {"tt": ("typ", 27), "ss_hot": ("wcs", 85), "ss_cold": ("wcs", -40), "ff_cold": ("bcs", -40),
           "ff_hot": ("bcs", 85), "sf": ("typ", 27), "fs": ("typ", 27)}


def test_rppd_card_reads_the_kit():
    card = passives.rppd_card()
    assert card["rsh"] == {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
    assert (card["rzspec"], card["rqrc"], card["dw_sub"], card["xw"]) == pytest.approx((35e-6, 4.5e-6, 6e-9, 6e-9))
    assert (card["smm_rsh"], card["smm_w"], card["smm_l"]) == pytest.approx((1.5, 0.01, 0.01))


def test_rppd_hand_numbers():
    card = passives.rppd_card()
    # 260 x 5 / 1.012 + 2 x 35 = 1354.58 Ohm (a schematic ngspice run of one unit gave 1354.59 Ohm)
    assert passives.rppd_ohm(card, 1, 5, "typ", 27, False) == pytest.approx(1354.58, abs=0.01)
    # extracted 2/20 um: 260 x 20 / 2.012 + 2 x 30.5 / 2 = 2614.99 Ohm
    assert passives.rppd_ohm(card, 2, 20, "typ", 27) == pytest.approx(2614.99, abs=0.01)
    # 85 C, wcs: 286 x 9.9404 x 1.011226 + 30.5 x 0.9449 = 2903.62 Ohm
    assert passives.rppd_ohm(card, 2, 20, "wcs", 85) == pytest.approx(2903.62, abs=0.02)
    # sqrt(1.5^2 / 40 + (1 / (2 sqrt 20))^2 + (1 / (20 sqrt 2))^2) = 0.2646 %
    assert passives.rppd_sigma_pct(card, 2, 20) == pytest.approx(0.2646, abs=1e-4)


def test_cmim_hand_numbers():
    card = passives.cmim_card()
    # 1.5 fF/um2 x 25 + 0.04 fF/um x 20 = 38.3 fF
    assert passives.cmim_ff(card, 5, "typ", 27) == pytest.approx(38.3, abs=1e-3)
    assert passives.cmim_ff(card, 5, "bcs", -40) == pytest.approx(34.542, abs=1e-3)
    assert passives.cmim_sigma_pct(card, 5) == pytest.approx(0.2)


def test_larger_units_match_better_both_orders():
    r, c = passives.rppd_card(), passives.cmim_card()
    assert passives.rppd_sigma_pct(r, 2, 20) < passives.rppd_sigma_pct(r, 1, 5)
    assert not passives.rppd_sigma_pct(r, 1, 5) < passives.rppd_sigma_pct(r, 2, 20)
    assert passives.cmim_sigma_pct(c, 10) < passives.cmim_sigma_pct(c, 5)
    assert not passives.cmim_sigma_pct(c, 5) < passives.cmim_sigma_pct(c, 10)


def test_bad_sizes_fail():
    with pytest.raises(ValueError):
        passives.rppd_ohm(passives.rppd_card(), 0, 5, "typ", 27)
    with pytest.raises(ValueError):
        passives.cmim_ff(passives.cmim_card(), -1, "typ", 27)


def test_missing_model_files_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        passives.rppd_card(tmp_path)
    with pytest.raises(FileNotFoundError):
        passives.cmim_card(tmp_path)


def test_garbled_corner_file_fails(tmp_path):
    for name in ("resistors_mod.lib", "resistors_mod_mismatch.lib"):
        (tmp_path / name).write_text((MODELS / name).read_text())
    (tmp_path / "cornerRES.lib").write_text(".LIB res_typ\n.param rsh_rppd = 2x60\n.ENDL res_typ\n")
    with pytest.raises(ValueError):
        passives.rppd_card(tmp_path)


def resistor_kit(folder, sections):
    """The kit's rppd files with a cornerRES.lib of the given {section: body} in that order."""
    for name in ("resistors_mod.lib", "resistors_mod_mismatch.lib"):
        (folder / name).write_text((MODELS / name).read_text())
    (folder / "cornerRES.lib").write_text("".join(f".LIB res_{name}\n{body}\n.ENDL res_{name}\n"
                                                  for name, body in sections.items()))
    return folder


@pytest.mark.parametrize("order", [1, -1])
def test_corner_sections_picked_by_name_both_orders(tmp_path, order):
    sections = {"typ_mismatch": ".param rsh_rppd = 999", "typ": ".param xrsh_rppd = 998\n.param rsh_rppd = 260",
                "bcs": ".param rsh_rppd = 234\n.param xrsh_rppd = 997", "wcs": ".param rsh_rppd = 286"}
    card = passives.rppd_card(resistor_kit(tmp_path, dict(list(sections.items())[::order])))
    assert card["rsh"] == {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}


def test_section_without_its_value_fails(tmp_path):
    # res_typ ends at its own .ENDL: the next section's value is not res_typ's.
    sections = {"typ": "* none", "bcs": ".param rsh_rppd = 234", "wcs": ".param rsh_rppd = 286"}
    with pytest.raises(ValueError):
        passives.rppd_card(resistor_kit(tmp_path, sections))


def test_value_not_arithmetic_fails():
    with pytest.raises(ValueError):
        kitvalues.number("exp(1)")


@pytest.mark.parametrize("text,value", [
    ("0.9*1.5E-15", 1.35e-15), ("'260.0'", 260.0), ("-(2-5)", 3.0), ("--1", 1.0), ("2*-3", -6.0),
    ("8/2/2", 2.0), ("2-3-4", -5.0), ("1-2*3", -5.0), ("2*3-1", 5.0), ("007.5", 7.5), ("1.e5", 1e5),
    ("'2.5254e-08 -((1-0)*8.85e-09 ) '", 2.5254e-08 - 8.85e-09),
])
def test_value_arithmetic(text, value):
    assert kitvalues.number(text) == pytest.approx(value, rel=1e-15)


@pytest.mark.parametrize("text", ["2**3", "2//3", "1%2", "+-", "+1", "1-+2", "2x60", "1e", "010", "1.2.3",
                                  "1 2", "(1", "1)", "()", "", "' 2'"])
def test_value_just_past_arithmetic_fails(text):
    with pytest.raises(ValueError):
        kitvalues.number(text)


def test_value_dividing_by_zero_fails():
    with pytest.raises(ZeroDivisionError):
        kitvalues.number("1/(2-2)")


def run_bench(bench):
    out, rows, _ = simrun.sim(bench, ROOT / "build" / "passive_check" / bench)
    return out, rows


def test_rppd_runs_agree_with_hand():
    # res_array_s_w2_l20_n8 at every corner: the hand unit plus nothing; the extraction's wiring
    # adds about 6 Ohm (0.25 %), inside the 1 % allowed.  Matching: 100 samples estimate a sigma
    # within about +-7 %; +-25 % still catches a factor of 2.
    card = passives.rppd_card()
    _, rows = run_bench("res_unit")
    values = [row for row in rows if row["row"] == "res_unit_value"]
    assert len(values) == len(CORNERS)
    for row in values:
        hand = passives.rppd_ohm(card, 2, 20, *CORNERS[row["where"]])
        assert abs(float(row["value"]) / hand - 1) < 0.01, (row["where"], row["value"], hand)
    sigma = [float(row["value"]) for row in rows if row["row"] == "res_unit_match"]
    assert len(sigma) == 1 and 0.75 < sigma[0] / passives.rppd_sigma_pct(card, 2, 20) < 1.25


def wiring_ff(netlist, top, bottom):
    """Extracted wiring capacitance between two nets (all their pieces), fF."""
    total = 0.0
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("C") and len(words) >= 4:
            nets = {words[1].split("__")[0], words[2].split("__")[0]}
            if nets == {top, bottom}:
                total += float(words[3]) * 1e15
    return total


def test_cmim_runs_agree_with_hand_and_wiring():
    # cap_array_u5_1x2_AB at every corner: the model's unit (area and side wall) plus the extracted
    # wiring between TA and BOT, within 1 %.  The cap_unit_value row's limits were written from the
    # unit alone and miss the wiring (about 1.7 fF): see docs/datasheets/cap_array.md.
    card = passives.cmim_card()
    out, rows = run_bench("cap_pair")
    extra = wiring_ff(out / "netlists" / "cap_array_u5_1x2_AB.spice", "TA", "BOT")
    assert 1.0 < extra < 3.0
    values = [row for row in rows if row["row"] == "cap_unit_value"]
    assert len(values) == len(CORNERS)
    for row in values:
        hand = passives.cmim_ff(card, 5, *CORNERS[row["where"]]) + extra
        assert abs(float(row["value"]) / hand - 1) < 0.01, (row["where"], row["value"], hand)
    sigma = [float(row["value"]) for row in rows if row["row"] == "cap_unit_match"]
    assert len(sigma) == 1 and 0.75 < sigma[0] / passives.cmim_sigma_pct(card, 5) < 1.25
