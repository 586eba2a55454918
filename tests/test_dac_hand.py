"""RC hand calculation of the DAC unit's settling (analysis/settle.py) against the transient."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "analysis"))
sys.path.insert(0, str(ROOT / "tests"))
import settle  # noqa: E402
import simrun  # noqa: E402

FIXTURE = ROOT / "tests/fixtures/x2_node.spice"


def test_reads_the_kits_pmos_junctions():
    kit = settle.kit_pmos()
    assert kit["cjorbot"] == pytest.approx(0.00086306)
    assert kit["lov"] == pytest.approx(2.5254e-8 - 8.85e-9)  # extracted devices: pre_layout = 0


def test_fixture_capacitance_by_hand():
    # At 0 V reverse bias every grading factor is 1.
    # junction: 1 pm2 x 0.86306 mF/m2 + 2 um x 31.915 aF/um + 2 um x 27.474 aF/um = 0.98184 fF,
    #           0.5 pm2 x 0.86306 mF/m2 + 2 um x 31.915 aF/um + 1 um x 27.474 aF/um = 0.52283 fF
    # overlap: 3 um x 3.45306e-11 x 1.6404e-8 / 1.9704e-9 F/m = 0.86242 fF
    # channel: half of 1 um x 0.13 um x 3.45306e-11 / 1.9704e-9 F/m2 = 1.13906 fF (gate SWP)
    parts = settle.node_capacitance(FIXTURE, "X2", settle.kit_pmos(), 0.0, "SWP")
    assert parts["wiring"] == pytest.approx(15e-15)
    assert parts["junction"] == pytest.approx(1.50467e-15, rel=1e-4)
    assert parts["overlap"] == pytest.approx(0.86242e-15, rel=1e-4)
    assert parts["channel"] == pytest.approx(1.13906e-15, rel=1e-4)


def test_reverse_bias_lowers_the_junction_both_orders():
    low = settle.node_capacitance(FIXTURE, "X2", settle.kit_pmos(), 0.1, "SWP")["junction"]
    high = settle.node_capacitance(FIXTURE, "X2", settle.kit_pmos(), 0.6, "SWP")["junction"]
    assert high < low and not low < high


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
