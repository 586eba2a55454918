"""Pelgrom hand calculation (analysis/pelgrom.tcl) and the Monte Carlo offset rows."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))
import simrun  # noqa: E402
from tclrun import Procs  # noqa: E402

pelgrom = Procs(["analysis/pelgrom.tcl"], "pelgrom")
KIT = {"nmos": {"delvto_mm": 0.0039, "factuo_mm": 0.005, "dw_mm": 4e-9, "dl_mm": 2e-9},
       "pmos": {"delvto_mm": 0.0022, "factuo_mm": 0.0033, "dw_mm": 4e-9, "dl_mm": 2e-9}}


def test_reads_the_kits_coefficients():
    assert pelgrom.kit_coefficients() == KIT


def test_hand_number_threshold_term_only():
    # sqrt(2) x 3.9 mV.um / sqrt(8 x 4 um x 1 um) = 0.9750 mV
    assert pelgrom.offset_sigma_mv(KIT["nmos"], 4, 1, 8, 0.0) == pytest.approx(0.9750, abs=1e-4)


def test_hand_number_with_beta_term():
    # pmos 32 um2 a side at Id/gm = 0.145 V: sqrt(2) x hypot(2.2, 0.4785) / sqrt(32) = 0.5629 mV
    assert pelgrom.offset_sigma_mv(KIT["pmos"], 4, 1, 8, 0.145) == pytest.approx(0.5629, abs=1e-4)


def test_a_larger_pair_has_the_smaller_offset_both_orders():
    small = pelgrom.offset_sigma_mv(KIT["nmos"], 2, 0.5, 4, 0.08)
    large = pelgrom.offset_sigma_mv(KIT["nmos"], 8, 2, 8, 0.08)
    assert large < small and not small < large


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        pelgrom.kit_coefficients(tmp_path / "none.lib")


def test_garbled_file_fails(tmp_path):
    bad = tmp_path / "bad.lib"
    bad.write_text(".param sg13g2_lv_nmos_delvto_mm = 0.0039\n.param sg13g2_lv_nmos_factuo_mm = x\n")
    with pytest.raises(ValueError):
        pelgrom.kit_coefficients(bad)


def test_coefficient_out_of_range_fails(tmp_path):
    text = (ROOT / "tests/fixtures/moslv_mismatch_ok.lib").read_text().replace("= 0.0039", "= 3.9")
    bad = tmp_path / "bad.lib"
    bad.write_text(text)
    with pytest.raises(ValueError):
        pelgrom.kit_coefficients(bad)


def test_fixture_reads_like_the_kit():
    assert pelgrom.kit_coefficients(ROOT / "tests/fixtures/moslv_mismatch_ok.lib") == KIT


@pytest.mark.parametrize("order", [1, -1])
def test_parameters_picked_by_whole_name_both_orders(tmp_path, order):
    # A longer name and a commented line carry other values.
    lines = (ROOT / "tests/fixtures/moslv_mismatch_ok.lib").read_text().splitlines()
    lines += [".param sg13g2_lv_nmos_delvto_mm_hv = 0.5", "* .param sg13g2_lv_pmos_delvto_mm = 0.7"]
    path = tmp_path / "lines.lib"
    path.write_text("\n".join(lines[::order]) + "\n")
    assert pelgrom.kit_coefficients(path) == KIT


def test_command_line_prints_the_offset():
    run = subprocess.run(["tclsh", "analysis/pelgrom.tcl", "pmos", "4", "1", "8", "0.145"], cwd=ROOT,
                         capture_output=True, text=True, timeout=30)
    assert run.returncode == 0 and run.stdout == "sigma_vos_mv = 0.5629\n", run.stdout + run.stderr


def test_bad_size_fails():
    with pytest.raises(ValueError):
        pelgrom.offset_sigma_mv(KIT["nmos"], 0, 1, 8, 0.1)


def monte_carlo(bench):
    """The bench's rows at tt (the rows' fixed seeds) on the extracted cells, and its printed figures."""
    _, rows, printed = simrun.sim(bench, ROOT / "build" / "pelgrom" / bench, corner="tt")
    return {row["row"]: float(row["value"]) for row in rows}, printed


@pytest.mark.parametrize("bench,mos,side", [("pair_n", "nmos", "n"), ("pair_p", "pmos", "p")])
def test_monte_carlo_agrees_with_pelgrom(bench, mos, side):
    # Both benches: 32 um / 1 um a side (8 fingers of 4 um x 1 um), 100 uA a side.
    rows, _ = monte_carlo(bench)
    id_over_gm = 100e-6 / (rows[f"gm_{side}"] * 1e-3)
    hand = pelgrom.offset_sigma_mv(pelgrom.kit_coefficients()[mos], 4, 1, 8, id_over_gm)
    ratio = rows[f"offset_sigma_{side}"] / hand
    # 30 samples estimate a sigma within about +-13 % (one sigma); +-35 % still
    # catches a factor of 2 or a lost sqrt(2).
    assert 0.65 < ratio < 1.35, f"Monte Carlo {rows[f'offset_sigma_{side}']:.3f} mV against Pelgrom {hand:.3f} mV"


def test_source_hand_number():
    # DAC1 unit: 12 x 4/15 um at gm/Id 4.5921 /V, gds/Id 1.0167 /V, cascode 16 x 4/1 um:
    # terms 1.4176e-7 + 1.5125e-8 + 8.333e-8 + 1.481e-9 + 7.817e-8 = 3.1987e-7 -> 0.05656 %
    assert pelgrom.source_sigma_pct(KIT["pmos"], 4, 15, 12, 4.5921, 1.0167, 4, 1, 16) == pytest.approx(0.05656, abs=2e-5)


def test_source_more_fingers_less_sigma_both_orders():
    few = pelgrom.source_sigma_pct(KIT["pmos"], 4, 15, 6, 4.6, 1.0, 4, 1, 16)
    many = pelgrom.source_sigma_pct(KIT["pmos"], 4, 15, 12, 4.6, 1.0, 4, 1, 16)
    assert many < few and not few < many


def test_source_bad_size_fails():
    with pytest.raises(ValueError):
        pelgrom.source_sigma_pct(KIT["pmos"], 4, 15, 12, 4.6, -1.0, 4, 1, 16)


def test_dac1_monte_carlo_agrees_with_pelgrom():
    # dac_unit_17p14u: 12 source fingers 4/15 um, 16 cascode fingers 4/1 um; gm/Id and gds/Id
    # of the bench's reference source (same size and bias).  100 samples estimate a sigma
    # within about +-7 % (one sigma); +-25 % still catches a factor of 2 or a lost sqrt(2).
    rows, printed = monte_carlo("dac1")
    hand = pelgrom.source_sigma_pct(pelgrom.kit_coefficients()["pmos"], 4, 15, 12,
                                    float(printed["gmid_src"]), float(printed["gdsid_src"]), 4, 1, 16)
    ratio = rows["dac1_unit_sigma"] / hand
    assert 0.75 < ratio < 1.25, f"Monte Carlo {rows['dac1_unit_sigma']:.4f} % against Pelgrom {hand:.4f} %"
