"""The gates, dff, dac_drive, adcsf_clk and adcsf_clk_duty benches' own measurements, on ideal stand-ins of known delays."""
import math
import re
from pathlib import Path

import pytest

from simrun import standin_config, standin_sim as sim

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "tests/fixtures/logic_ideal.toml"
STANDIN = ROOT / "tests/fixtures/logic_ideal.spice"

# dff.sp: 12 halvings of each bracket of source edge times
SETUP_STEP_PS = {1: 900 / 2**12, 2: 1100 / 2**12}
HOLD_STEP_PS = {3: 1100 / 2**12, 4: 1100 / 2**12}

# figures printed to 5 or 6 digits
PRINTED_PS = 0.01

VDD = 1.2
T2 = 1 / 296e6
T2_592MHZ = 1 / 592e6

# dac_drive.sp: each switch gate net carries the stand-in's own 10 fF, the
# bench's 60 fF of wiring, one dac_unit_17p14u (10 fF) and four
# dac_unit_8p57u (5 fF each).
SWITCH_GATE_F = 10e-15 + 60e-15 + 10e-15 + 4 * 5e-15


def standin(folder, **cells):
    """A copy of the stand-ins with other subcircuit defaults, as cell={name: value}, and a configuration that simulates it."""
    text = STANDIN.read_text()
    for cell, defaults in cells.items():
        header = re.search(rf"(?m)^\.subckt {cell} .*\n(\+.*\n)*", text)
        assert header, cell
        block = header[0]
        for name, value in defaults.items():
            block, count = re.subn(rf"(?<= {name}=)\S+", str(value), block)
            assert count == 1, (cell, name)
        text = text[:header.start()] + block + text[header.end():]
    return standin_config(folder, text, CONFIG, "tests/fixtures/logic_ideal.spice")




def ran(stdout, bench):
    """Whether the bench's run ended without a fault, so that a missing figure is the bench's doing."""
    summary = re.search(rf"^{bench} tt[^:]*: (.*)$", stdout, re.M)
    return bool(summary) and "ngspice:" not in summary[1] and "found nothing" not in summary[1] and "failed" not in summary[1]


# --- gates.sp ---

# The stand-in gates pass the bench's 50 ps ramps through ideal lines, so
# each delay is exact.  Each gate's slower edge is the falling one in the
# first case and the rising one in the second.
@pytest.mark.parametrize("inv1, inv4, nand2", [((40, 100), (70, 30), (55, 120)),
                                               ((100, 40), (30, 70), (120, 55))])
def test_gate_delay_is_the_slower_edge(tmp_path, inv1, inv4, nand2):
    config = standin(tmp_path, inv_x1={"tr": f"{inv1[0]}p", "tf": f"{inv1[1]}p"},
                     inv_x4={"tr": f"{inv4[0]}p", "tf": f"{inv4[1]}p"},
                     nand2={"tr": f"{nand2[0]}p", "tf": f"{nand2[1]}p"})
    code, figures, rows, stdout, _ = sim(config, "gates", tmp_path / "out")
    assert ran(stdout, "gates"), stdout
    assert figures["inv1_ps"] == pytest.approx(max(inv1), abs=PRINTED_PS)
    assert figures["inv4_ps"] == pytest.approx(max(inv4), abs=PRINTED_PS)
    assert figures["nand2_ps"] == pytest.approx(max(nand2), abs=PRINTED_PS)


# --- dff.sp: clock-to-Q, setup, hold ---

def bisection_figures(log):
    """{test: margin in ps} from the lines 'test N: X ps'."""
    return {int(m[1]): float(m[2]) for m in re.finditer(r"^test (\d): (\S+) ps", log, re.M)}


# Each search keeps the margin of its last passing run, so it lies from 0
# to one bisection step above the stand-in's window.  The larger setup and
# the larger hold are for a 1 in one case and for a 0 in the other.
@pytest.mark.parametrize("tcqr, tcqf, setup1, setup0, hold1, hold0",
                         [(310, 240, 137, 83, 37, 61), (240, 310, 83, 137, 61, 37)])
def test_clock_to_q_setup_and_hold(tmp_path, tcqr, tcqf, setup1, setup0, hold1, hold0):
    config = standin(tmp_path, dff_r={"tcqr": f"{tcqr}p", "tcqf": f"{tcqf}p", "setup1": f"{setup1}p",
                                      "setup0": f"{setup0}p", "hold1": f"{hold1}p", "hold0": f"{hold0}p"})
    code, figures, rows, stdout, log = sim(config, "dff", tmp_path / "out")
    assert ran(stdout, "dff"), stdout
    assert figures["tcq_ps"] == pytest.approx(max(tcqr, tcqf), abs=PRINTED_PS)
    assert figures["func_ok"] == 1

    # tests 1 to 4: setup of a 1 and a 0, hold of a 1 and a 0
    found = bisection_figures(log)
    windows = {1: setup1, 2: setup0, 3: hold1, 4: hold0}
    steps = {**SETUP_STEP_PS, **HOLD_STEP_PS}
    assert sorted(found) == [1, 2, 3, 4]
    for test, margin in found.items():
        assert windows[test] - PRINTED_PS <= margin <= windows[test] + steps[test] + PRINTED_PS, (test, margin)
    assert figures["setup_ps"] == max(found[1], found[2])
    assert figures["hold_ps"] == max(found[3], found[4])
    assert rows["dff_function"].startswith("met")


# --- dff.sp: function ---

@pytest.mark.parametrize("fault", [{"rmaster": 0, "rslave": 0}, {"rmaster": 0}, {"rslave": 0}, {"invert": 1}],
                         ids=["reset does not act", "reset clears the slave only",
                              "reset clears the master only", "Q inverted"])
def test_faulty_flip_flop_fails_the_function(tmp_path, fault):
    code, figures, rows, stdout, _ = sim(standin(tmp_path, dff_r=fault), "dff", tmp_path / "out")
    assert figures["func_ok"] == 0
    assert rows["dff_function"].startswith("missed")
    assert code == 1


# --- dff.sp: a missing figure ---

def test_q_that_never_rises_gives_no_clock_to_q(tmp_path):
    code, figures, rows, stdout, log = sim(standin(tmp_path, dff_r={"qrise": 0}), "dff", tmp_path / "out")
    assert re.search(r"meas tran q1 when v\(q\)=\S+ rise=1 failed", log)
    assert re.search(r"^dff tt: the measure q1\b.* found nothing", stdout, re.M)
    assert "tcq_ps" not in figures
    assert rows["dff_tcq"] == "not measured"
    assert rows["dff_function"] == "not measured"
    assert code == 1


# --- dac_drive.sp ---

# Each edge is an ideal switch into R and C, 10 to 90 % in ln 9 x R x C;
# one of the four is slower than the rest.  CK to 50 % would take
# ln 2 x R x C, but the stand-in's switches act at ngspice's time points,
# so tck_ps is compared within 2 ps.
@pytest.mark.parametrize("slow", ["swp_fall", "swn_rise", "swp_rise", "swn_fall"])
def test_drive_edge_is_the_slowest(tmp_path, slow):
    resistances = {"swp_rise": 1000, "swp_fall": 1000, "swn_rise": 1000, "swn_fall": 1000, slow: 1500}
    config = standin(tmp_path, dac_drive=resistances)
    code, figures, rows, stdout, _ = sim(config, "dac_drive", tmp_path / "out")
    assert ran(stdout, "dac_drive"), stdout
    assert figures["edge_ps"] == pytest.approx(math.log(9) * 1500 * SWITCH_GATE_F * 1e12, rel=1e-3)
    assert figures["tck_ps"] == pytest.approx(math.log(2) * 1500 * SWITCH_GATE_F * 1e12, abs=2)


# --- adcsf_clk_duty.sp: skew, duty, current ---

# CQ rises tcq after a CLK2X edge and CKD tckd after the next, so the skew
# is tckd - tcq.  CKQ rises tckqr and falls tckqf after CQ, so it is high
# for T2 + tckqf - tckqr of 2 T2.
@pytest.mark.parametrize("tcq, tckd, tckqr, tckqf", [(200, 260, 300, 360), (260, 200, 360, 300)])
def test_skew_duty_and_current(tmp_path, tcq, tckd, tckqr, tckqf):
    config = standin(tmp_path, adcsf_clk={"tcq": f"{tcq}p", "tckd": f"{tckd}p", "tckqr": f"{tckqr}p",
                                          "tckqf": f"{tckqf}p", "rdd": "9.6k"})
    code, figures, rows, stdout, _ = sim(config, "adcsf_clk_duty", tmp_path / "out")
    assert ran(stdout, "adcsf_clk_duty"), stdout
    assert figures["skew_ps"] == pytest.approx(tckd - tcq, abs=PRINTED_PS)
    duty_pct = (T2 + (tckqf - tckqr) * 1e-12) / (2 * T2) * 100
    assert figures["ckq_duty_pct"] == pytest.approx(duty_pct, abs=0.001)
    assert figures["idd_ma"] == pytest.approx(VDD / 9.6e3 * 1e3, rel=1e-4)
    assert figures["rst_edge"] == 1
    # toggle_ok: the 296 MHz mode only
    assert "toggle_ok" not in figures


# The stand-in's CKQ does not depend on CLK2X's duty cycle, so the figures
# must not either, at the duty cycles of the bench's rows.  The reset and
# the current are rows at 50 % duty only, so these runs end before the
# second release and print neither.
@pytest.mark.parametrize("duty", [0.4, 0.6])
def test_skew_and_duty_over_the_clock_duty(tmp_path, duty):
    config = standin(tmp_path, adcsf_clk={"tcq": "200p", "tckd": "260p", "tckqr": "300p", "tckqf": "360p"})
    code, figures, rows, stdout, _ = sim(config, "adcsf_clk_duty", tmp_path / "out", at=f"duty={duty}")
    assert ran(stdout, "adcsf_clk_duty"), stdout
    assert figures["skew_ps"] == pytest.approx(60, abs=PRINTED_PS)
    assert figures["ckq_duty_pct"] == pytest.approx((T2 + 60e-12) / (2 * T2) * 100, abs=0.001)
    assert "rst_edge" not in figures and "idd_ma" not in figures


# --- adcsf_clk_duty.sp: reset alignment ---

def test_divider_that_ignores_reset_is_not_aligned(tmp_path):
    code, figures, rows, stdout, _ = sim(standin(tmp_path, adcsf_clk={"reset": 0}), "adcsf_clk_duty", tmp_path / "out")
    assert ran(stdout, "adcsf_clk_duty"), stdout
    assert figures["rst_edge"] == -1
    assert rows["rst_alignment"].startswith("missed")
    assert code == 1


def test_skew_of_a_divider_in_the_other_phase(tmp_path):
    code, figures, rows, stdout, _ = sim(standin(tmp_path, adcsf_clk={"reset": 0}), "adcsf_clk_duty", tmp_path / "out")
    assert ran(stdout, "adcsf_clk_duty"), stdout
    assert figures["skew_ps"] == pytest.approx(0, abs=PRINTED_PS)


# --- adcsf_clk_duty.sp: 296 MHz mode ---

def test_divider_toggles_at_592mhz(tmp_path):
    code, figures, rows, stdout, _ = sim(CONFIG, "adcsf_clk_duty", tmp_path / "out", at="fclk=592e6")
    assert ran(stdout, "adcsf_clk_duty"), stdout
    assert figures["toggle_ok"] == 1
    assert "skew_ps" not in figures
    assert rows["clk_toggle"].startswith("met")


# The divider stops after the first of the four CKQ periods that the
# bench checks, which start at the first CLK2X edge after RST falls.
def test_divider_that_stops_fails_the_toggle(tmp_path):
    stop = 1e-9 + 4 * T2_592MHZ
    config = standin(tmp_path, adcsf_clk={"stop": f"{stop * 1e9:.3f}n"})
    code, figures, rows, stdout, log = sim(config, "adcsf_clk_duty", tmp_path / "out", at="fclk=592e6")
    assert re.search(r"^toggle_ok = 0$", log, re.M)
    assert rows["clk_toggle"].startswith("missed")


# --- adcsf_clk.sp: matched delay ---

def crossings(log, name):
    """The times that the measure name found, in order."""
    return [float(m) for m in re.findall(rf"^{name}\s+=\s+(\S+)", log, re.M)]


# CKQ rises tcq + tckqr after a CLK2X edge and CKD tckd after the next, so
# the CKQ edges that the bench pairs are exact; each switch gate reaches
# 50 % ln 2 x R x C after CKD within a time step (20 ps), as the stand-in's
# switches act at ngspice's time points.  The cases aim the matched delay
# 10 ps past each limit and in between; the steps moved it by 2 to 6 ps.
@pytest.mark.parametrize("dly, status", [(-17.1, "missed"), (12.9, "met"), (42.9, "missed")])
def test_matched_delay(tmp_path, dly, status):
    gate = math.log(2) * 1000 * SWITCH_GATE_F
    tckd = dly * 1e-12 + 200e-12 + 300e-12 - gate
    config = standin(tmp_path, adcsf_clk={"tcq": "200p", "tckd": f"{tckd * 1e12:.3f}p", "tckqr": "300p", "tckqf": "300p"})
    code, figures, rows, stdout, log = sim(config, "adcsf_clk", tmp_path / "out")
    assert ran(stdout, "adcsf_clk"), stdout

    # CKD edges 4 (SWP rises) and 6 (SWN rises), each with the CKQ rise before it
    kq, sp, sn = crossings(log, "kq"), crossings(log, "sp"), crossings(log, "sn")
    assert len(kq) == len(sp) == len(sn) == 2
    for k, n in enumerate((4, 6)):
        assert kq[k] == pytest.approx(1e-9 + 25e-12 + (n - 1) * T2 + 500e-12, abs=PRINTED_PS * 1e-12)
    ckd = [1e-9 + 25e-12 + n * T2 + tckd for n in (4, 6)]
    for edge, at in ((sp[0], ckd[0]), (sn[1], ckd[1])):
        assert edge - at == pytest.approx(gate, abs=20e-12)
    paired = ((sp[0] - kq[0] - T2) + (sn[1] - kq[1] - T2)) / 2 * 1e12
    assert figures["dly_ps"] == pytest.approx(paired, abs=PRINTED_PS)
    assert (-7.1 <= figures["dly_ps"] <= 32.9) == (status == "met")
    assert rows["clk_matched_delay"].startswith(status)
