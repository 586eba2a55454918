"""The comparator and flash benches' own measurements, on ideal stand-ins of known threshold, delay, kick and current."""
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from simrun import standin_config, standin_sim as sim

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "tests/fixtures/comparator_ideal.toml"
STANDIN = ROOT / "tests/fixtures/comparator_ideal.spice"
CURRENT_PRESET = ROOT / "tests/faults/comparator_current_preset.patch"

# bisection steps of the benches
COMPARATOR_STEP_MV = 48 / 2**11
FLASH_STEP_MV = 20 / 2**7

# stand-in values, as in tests/fixtures/comparator_ideal.spice
VDD = 1.2
COMPARATOR_RDD = 120e3
LADDER_R = 1e3
LADDER_SEGMENTS = 14

# the latch's switch and hold capacitor
LATCH_TAU = 1e-12


def standin(folder, **defaults):
    """A copy of the stand-ins with other subcircuit defaults, and a configuration that simulates it."""
    text = STANDIN.read_text()
    for name, value in defaults.items():
        text, count = re.subn(rf"(?m)^(\.subckt .* {name}=)\S+", rf"\g<1>{value}", text)
        assert count == 1, name
    return standin_config(folder, text, CONFIG, "tests/fixtures/comparator_ideal.spice")


def with_patched_bench(config, patch):
    """The configuration with its comparator bench replaced by a copy that the patch changes."""
    folder = Path(config).parent / "patched"
    (folder / "benches").mkdir(parents=True)
    shutil.copy(ROOT / "benches/comparator.sp", folder / "benches")
    subprocess.run(["patch", "-s", "-p1", "-d", str(folder), "-i", str(patch)], check=True)
    text = Path(config).read_text()
    copy = text.replace('deck = "benches/comparator.sp"', f'deck = "{folder / "benches/comparator.sp"}"')
    assert copy != text
    Path(config).write_text(copy)
    return config


def ran(stdout, bench):
    """Whether the bench's run ended without a fault, so that a missing figure is the bench's doing."""
    summary = re.search(rf"^{bench} tt: (.*)$", stdout, re.M)
    return bool(summary) and "ngspice:" not in summary[1] and "failed" not in summary[1]


# --- comparator.sp: threshold ---

@pytest.mark.parametrize("vos_mv", [3, -3])
def test_threshold_inside_the_bracket(tmp_path, vos_mv):
    code, figures, rows, stdout, _ = sim(standin(tmp_path, vos=f"{vos_mv}m"), "comparator", tmp_path / "out")
    assert ran(stdout, "comparator"), stdout
    assert figures["vos_mv"] == pytest.approx(vos_mv, abs=COMPARATOR_STEP_MV * 1.1)


@pytest.mark.parametrize("vos_mv, side", [(25, "low at the upper"), (-25, "high at the lower")])
def test_threshold_past_the_bracket_gives_no_figure(tmp_path, vos_mv, side):
    code, figures, rows, stdout, log = sim(standin(tmp_path, vos=f"{vos_mv}m"), "comparator", tmp_path / "out")
    assert f"Q is {side} bracket" in log
    assert "vos_mv" not in figures
    assert "tdec2_ns" not in figures
    assert code == 1
    assert rows["comp_decision_2mv"] == "not measured"


def test_threshold_alone_leaves_out_the_decisions(tmp_path):
    # decide = 0 is the offset row's Monte Carlo form: the threshold only.
    code, figures, rows, stdout, _ = sim(standin(tmp_path, vos="3m"), "comparator", tmp_path / "out", at="decide=0")
    assert figures["vos_mv"] == pytest.approx(3, abs=COMPARATOR_STEP_MV * 1.1)
    assert "tdec2_ns" not in figures and "idd_ua" not in figures


# --- comparator.sp: decision delay ---

# The stand-in latches where CK crosses VDD/2, the same instant that the bench
# takes as the clock edge, so the CK edge's 25 ps to its midpoint does not
# count.  Its latch node swings from -1 to +1 through 1 Ohm into 1 pF and
# crosses zero after tau x ln 2 = 0.7 ps; the line then adds its delay.
# tdec2_ns = max(tq, tqb) + 0.0007.
@pytest.mark.parametrize("tq_ns, tqb_ns", [(0.30, 0.45), (0.45, 0.30)])
def test_decision_time_is_the_slower_side(tmp_path, tq_ns, tqb_ns):
    config = standin(tmp_path, tq=f"{tq_ns}n", tqb=f"{tqb_ns}n")
    code, figures, rows, stdout, _ = sim(config, "comparator", tmp_path / "out")
    assert ran(stdout, "comparator"), stdout
    hand_ns = max(tq_ns, tqb_ns) + LATCH_TAU * math.log(2) * 1e9
    assert figures["tdec2_ns"] == pytest.approx(hand_ns, abs=0.020)
    assert figures["tdec01_ns"] == pytest.approx(hand_ns, abs=0.020)


def test_q_that_never_rises_gives_no_decision_time(tmp_path):
    code, figures, rows, stdout, log = sim(standin(tmp_path, qswing=0), "comparator", tmp_path / "out")
    assert "Q is low at the upper bracket" in log
    assert "tdec2_ns" not in figures
    assert "vos_mv" not in figures
    assert code == 1
    assert rows["comp_decision_2mv"] == "not measured"


# --- comparator.sp: output latch preset ---

# The stand-in's Q and QB have 1 kOhm behind them, so the old preset's 1 mA
# would take Q to -1 V and QB to VDD + 1 V.
def test_current_preset_is_refused(tmp_path):
    config = with_patched_bench(standin(tmp_path), CURRENT_PRESET)
    code, figures, rows, stdout, log = sim(config, "comparator", tmp_path / "out")
    assert ran(stdout, "comparator"), stdout
    assert "comparator: Q left the rails during the preset, -1000 to" in log
    assert "comparator: QB left the rails during the preset" in log
    assert "tdec2_ns" not in figures and "tdec01_ns" not in figures
    assert rows["comp_decision_2mv"] == "not measured"
    assert code == 1


def test_preset_keeps_the_rails(tmp_path):
    code, figures, rows, stdout, log = sim(standin(tmp_path), "comparator", tmp_path / "out")
    assert ran(stdout, "comparator"), stdout
    assert "left the rails" not in log
    assert rows["comp_decision_2mv"].startswith("met")
    assert rows["comp_decision_01mv"].startswith("met")
    assert code == 0


# Q's levels moved 60 mV past a rail fail, 40 mV pass (the bench allows 50).
@pytest.mark.parametrize("shift_mv, refused", [(-60, True), (-40, False), (60, True), (40, False)])
def test_rails_limit(tmp_path, shift_mv, refused):
    code, figures, rows, stdout, log = sim(standin(tmp_path, qshift=f"{shift_mv}m"), "comparator", tmp_path / "out")
    assert ran(stdout, "comparator"), stdout
    assert ("comparator: Q left the rails" in log) == refused
    assert "QB left the rails" not in log
    assert ("tdec2_ns" in figures) != refused
    assert code == (1 if refused else 0)


# --- comparator_kick.sp ---

# Each edge of CK moves VDD in 50 ps, and the stand-in copies the current of
# a capacitor of kickp (kickn) from CK into INP (INN), a step of
# I = C x VDD / 50 ps for 50 ps.  Into 500 Ohm // 0.5 pF the peak is
# I x R x (1 - exp(-50 ps / 250 ps)).  The pulses are 13 time constants
# apart, and the 10 ps step leaves a trapezoidal error under 2e-4, so 1 %
# covers the rest.
def kick_mv(farads):
    rise, resistance, capacitance = 50e-12, 500, 0.5e-12
    current = farads * VDD / rise
    return current * resistance * (1 - math.exp(-rise / (resistance * capacitance))) * 1e3


@pytest.mark.parametrize("kickp_f, kickn_f", [(1.0e-15, 0.6e-15), (0.6e-15, 1.0e-15)])
def test_kick_is_the_larger_side(tmp_path, kickp_f, kickn_f):
    config = standin(tmp_path, kickp=f"{kickp_f * 1e15:g}f", kickn=f"{kickn_f * 1e15:g}f")
    code, figures, rows, stdout, _ = sim(config, "comparator_kick", tmp_path / "out")
    assert ran(stdout, "comparator_kick"), stdout
    assert figures["kick_mv"] == pytest.approx(kick_mv(max(kickp_f, kickn_f)), rel=0.01)
    assert kick_mv(max(kickp_f, kickn_f)) > 1.5 * kick_mv(min(kickp_f, kickn_f))


# --- flash.sp: thresholds ---

OFFSETS_MV = [1.5, -0.5, 3.0, -2.0, 0.7, -3.5, 2.2]


def flash_offsets(offsets_mv):
    return {f"vos{k}": f"{value}m" for k, value in enumerate(offsets_mv)}


def test_flash_thresholds_inside_the_limit(tmp_path):
    config = standin(tmp_path, **flash_offsets(OFFSETS_MV))
    code, figures, rows, stdout, _ = sim(config, "flash", tmp_path / "out")
    assert ran(stdout, "flash"), stdout
    assert figures["thr_ok"] == 1
    assert rows["flash_thr"].startswith("met")


# One comparator just past the 10 mV limit, on either side, first or last
# in the bench's order (0 6 1 5 2 4 3) and in the middle.
@pytest.mark.parametrize("k, offset_mv", [(0, 10.5), (0, -10.5), (3, 10.5), (3, -10.5), (6, -10.5)])
def test_flash_threshold_just_past_the_limit(tmp_path, k, offset_mv):
    offsets_mv = list(OFFSETS_MV)
    offsets_mv[k] = offset_mv
    code, figures, rows, stdout, log = sim(standin(tmp_path, **flash_offsets(offsets_mv)), "flash", tmp_path / "out")
    assert ran(stdout, "flash"), stdout
    assert figures["thr_ok"] == 0
    assert f"T{k} is" in log
    assert rows["flash_thr"].startswith("missed")
    assert code == 1


def test_flash_full_form_finds_each_threshold(tmp_path):
    config = standin(tmp_path, **flash_offsets(OFFSETS_MV))
    code, figures, rows, stdout, log = sim(config, "flash", tmp_path / "out", at="full=1")
    found = {int(m[1]): float(m[2]) for m in re.finditer(r"^flash: comparator (\d) threshold error (\S+) mV", log, re.M)}
    assert sorted(found) == list(range(7))
    for k, value in found.items():
        assert value == pytest.approx(OFFSETS_MV[k], abs=FLASH_STEP_MV)


# --- flash.sp: supply current ---

# The stand-in flash holds the ladder, 14 x 1 kOhm from VREFP (0.9 V) to
# VREFN (0.3 V), and each of its 7 comparators a 120 kOhm load on VDD.  The
# bench's IREF source adds its 10 uA, whatever the load.
def test_flash_supply_current(tmp_path):
    code, figures, rows, stdout, _ = sim(CONFIG, "flash", tmp_path / "out")
    assert ran(stdout, "flash"), stdout
    hand_ua = (7 * VDD / COMPARATOR_RDD + 0.6 / (LADDER_SEGMENTS * LADDER_R) + 10e-6) * 1e6
    assert figures["idd_ua"] == pytest.approx(hand_ua, abs=0.01)
    assert rows["flash_idd"].startswith("met")
