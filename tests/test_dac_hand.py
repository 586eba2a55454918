"""RC hand calculation of the DAC unit's settling (analysis/settle.tcl) against the transient."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))
import simrun  # noqa: E402
from tclrun import Procs  # noqa: E402

settle = Procs(["analysis/settle.tcl"], "settle")
FIXTURE = ROOT / "tests/fixtures/x2_node.spice"


def test_reads_the_kits_pmos_junctions():
    kit = settle.kit_pmos()
    assert kit["cjorbot"] == pytest.approx(0.00086306)
    assert kit["lov"] == pytest.approx(2.5254e-8 - 8.85e-9, rel=1e-6, abs=0)  # extracted devices: pre_layout = 0


def test_fixture_capacitance_by_hand():
    # At 0 V reverse bias every grading factor is 1.
    # junction: 1 pm2 x 0.86306 mF/m2 + 2 um x 31.915 aF/um + 2 um x 27.474 aF/um = 0.98184 fF,
    #           0.5 pm2 x 0.86306 mF/m2 + 2 um x 31.915 aF/um + 1 um x 27.474 aF/um = 0.52283 fF
    # overlap: 3 um x 3.45306e-11 x 1.6404e-8 / 1.9704e-9 F/m = 0.86242 fF
    # channel: half of 1 um x 0.13 um x 3.45306e-11 / 1.9704e-9 F/m2 = 1.13906 fF (gate SWP)
    parts = settle.node_capacitance(FIXTURE, "X2", settle.kit_pmos(), 0.0, "SWP")
    assert parts["wiring"] == pytest.approx(15e-15, rel=1e-6, abs=0)
    assert parts["junction"] == pytest.approx(1.50467e-15, rel=1e-4, abs=0)
    assert parts["overlap"] == pytest.approx(0.86242e-15, rel=1e-4, abs=0)
    assert parts["channel"] == pytest.approx(1.13906e-15, rel=1e-4, abs=0)


def test_reverse_bias_lowers_the_junction_both_orders():
    low = settle.node_capacitance(FIXTURE, "X2", settle.kit_pmos(), 0.1, "SWP")["junction"]
    high = settle.node_capacitance(FIXTURE, "X2", settle.kit_pmos(), 0.6, "SWP")["junction"]
    assert high < low and not low < high


@pytest.mark.parametrize("first,second", [("X2", "B"), ("B", "X2"), ("x2__b", "B")])
def test_wiring_counts_either_terminal_of_the_net(tmp_path, first, second):
    netlist = tmp_path / "net.spice"
    netlist.write_text(FIXTURE.read_text() + f"Cw3 {first} {second} 2f\nCw4 X2 X2__b 3f\n")
    parts = settle.node_capacitance(netlist, "X2", settle.kit_pmos(), 0.0, "SWP")
    assert parts["wiring"] == pytest.approx(17e-15, rel=1e-12, abs=0)


@pytest.mark.parametrize("perimeter,side_wall", [("ps=3u", 1e-6), ("ps=1u", 0.0)])
def test_side_wall_is_perimeter_past_the_gate_edge(tmp_path, perimeter, side_wall):
    # One 2 um finger with its source on X2: the side wall is ps - w, never negative.
    netlist = tmp_path / "one.spice"
    netlist.write_text(f"X1 OUT VBP X2 B sg13_lv_pmos ad=0 pd=0 as=1p {perimeter} w=2u l=1u\n")
    kit = settle.kit_pmos()
    junction = 1e-12 * kit["cjorbot"] + side_wall * kit["cjorsti"] + 2e-6 * kit["cjorgat"]
    parts = settle.node_capacitance(netlist, "X2", kit, 0.0, "SWP")
    assert parts["junction"] == pytest.approx(junction, rel=1e-12, abs=0)


def test_kit_key_after_a_word_and_one_blank_is_skipped(tmp_path):
    # As the kit writes its cards: a key follows a line's "+ " or a run of blanks.
    keys = " ".join(f"+  {key} = 0.5\n" for key in ("cjorsti", "cjorgat", "vbirbot", "vbirsti", "vbirgat", "pbot",
                                                     "psti", "pgat", "toxo", "toxovo", "lov"))
    model = tmp_path / "parm.lib"
    model.write_text(f".model sg13g2_lv_pmos_psp psp103va type = -1\n+ x = 1 cjorbot = 0.002\n+  cjorbot = 0.001\n{keys}")
    assert settle.kit_pmos(model)["cjorbot"] == 0.001


def test_command_line_prints_the_parts_and_tau():
    run = subprocess.run(["tclsh", "analysis/settle.tcl", str(FIXTURE), "X2", "34.3", "17.14", "0"], cwd=ROOT,
                         capture_output=True, text=True, timeout=30)
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == ["c_wiring_ff = 15.00", "c_junction_ff = 1.50", "c_overlap_ff = 0.86",
                                       "c_channel_ff = 1.14", "c_total_ff = 18.51", "tau_ns = 0.0370"]


def test_net_without_device_fails(tmp_path):
    with pytest.raises(ValueError):
        settle.node_capacitance(FIXTURE, "X9", settle.kit_pmos(), 0.5, "SWP")


def test_garbled_capacitor_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(FIXTURE.read_text() + "Cw3 X2\n")
    with pytest.raises(ValueError):
        settle.node_capacitance(bad, "X2", settle.kit_pmos(), 0.5, "SWP")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        settle.node_capacitance(tmp_path / "none.spice", "X2", settle.kit_pmos(), 0.5, "SWP")


def test_model_without_parameter_fails(tmp_path):
    bad = tmp_path / "parm.lib"
    bad.write_text(".model sg13g2_lv_pmos_psp psp103va type = -1\n+ cjorbot = 0.001\n")
    with pytest.raises(ValueError):
        settle.kit_pmos(bad)


def test_model_value_not_arithmetic_fails(tmp_path):
    bad = tmp_path / "parm.lib"
    bad.write_text(".model sg13g2_lv_pmos_psp psp103va type = -1\n+ cjorbot = 'exp(1)'\n")
    with pytest.raises(ValueError):
        settle.kit_pmos(bad)


def test_tau_by_hand():
    # 100 fF x 34 mV / 17 uA = 0.2 ns
    assert settle.tau_triode_ns(100e-15, 0.034, 17e-6) == pytest.approx(0.2)
    with pytest.raises(ValueError):
        settle.tau_triode_ns(100e-15, 0.0, 17e-6)


def test_transient_tail_agrees_with_rc():
    # dac1_settle at tt on the extracted unit: its tail time constant against C(X2) x Vsd / Iu.
    out, _, text = simrun.sim("dac1_settle", ROOT / "build" / "settle_check", corner="tt")
    printed = {name: float(value) for name, value in text.items()}
    vsd = printed["vsd_sw_mv"] * 1e-3
    parts = settle.node_capacitance(out / "netlists" / "dac_unit_17p14u.spice", "X2", settle.kit_pmos(),
                                    1.2 - 0.6 - vsd, "SWP")
    hand = settle.tau_triode_ns(sum(parts.values()), vsd, 17.14e-6)
    ratio = hand / printed["tau_ns"]
    # The hand figure leaves out the body effect and the Vsd/2 term of the triode current,
    # so it reads about 15 % long; 0.7 to 1.6 still catches a factor of 2 either way.
    assert 0.7 < ratio < 1.6, f"hand {hand:.4f} ns against transient {printed['tau_ns']:.4f} ns"
