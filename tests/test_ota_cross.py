"""The OTA benches' own measurements against a second simulation or a second
method, once, at tt on the schematics (tests/fixtures/ota_cross.toml)."""
import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "tests/fixtures/ota_cross.toml"


def sim(bench, out, config=CONFIG):
    """One `signoff sim` run at tt: {name: value} printed, and the run's log."""
    command = ["signoff", "sim", str(config), bench, "--corner", "tt", "--schematic", "--out", str(out)]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert run.returncode in (0, 1) and "Not a sign-off." in run.stdout, run.stdout + run.stderr
    log = (Path(out) / "spec" / bench / "tt" / "run.log").read_text()
    printed = {}
    # the summary line also holds the post script's figures
    summary = re.search(rf"^{bench} tt: (.*)$", run.stdout, re.M)
    assert summary, run.stdout
    for item in summary[1].split(", "):
        name, _, value = item.partition("=")
        printed[name] = float(value)
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                printed[words[0]] = float(words[2])
            except ValueError:
                pass
    return printed, log


def test_hd3_integral_matches_fourier(tmp_path):
    printed, log = sim("ota1_hd3", tmp_path)
    rows = {int(m[1]): (float(m[2]), float(m[3])) for m in
            re.finditer(r"^ (\d)\s+\S+\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s*$", log, re.M)}
    assert 1 in rows and 3 in rows, log[-3000:]
    fundamental, third = rows[1][0], rows[3][1]
    assert printed["out_peak_v"] == pytest.approx(fundamental, rel=0.01)
    assert printed["hd3_dbc"] == pytest.approx(20 * math.log10(third), abs=1.0)


def test_margin_matches_the_devices(tmp_path):
    """margin.py's figure against every ota1 device's own Vds and Vdsat, read by name."""
    devices = re.findall(r"^(X\w+) \S+ \S+ \S+ \S+ (sg13_lv_[np]mos)", (ROOT / "build/spice/ota1.spice").read_text(), re.M)
    assert len(devices) > 20
    deck = (ROOT / "benches/ota1.sp").read_text()
    head = deck[:deck.index(".control")]
    lines = [".control", "set num_threads=1", "op"]
    for name, model in devices:
        p = f"@n.xdut.{name.lower()}.n{model}"
        lines.append(f"let m_{name.lower()} = abs({p}[vds]) - abs({p}[vdss])")
    lines.append(f"let least = m_{devices[0][0].lower()}")
    for name, _ in devices:
        lines.append(f"if m_{name.lower()} < least\nlet least = m_{name.lower()}\nend")
    lines += ["let least_mv = least * 1e3", 'echo "least_mv = $&least_mv"', ".endc", ".end"]
    (tmp_path / "by_name.sp").write_text(head + "\n".join(lines) + "\n")
    config = (ROOT / CONFIG).read_text() + f'\n[[bench]]\nname = "by_name"\ndeck = "{tmp_path / "by_name.sp"}"\nminutes = 5\n'
    (tmp_path / "cross.toml").write_text(config)
    named, _ = sim("by_name", tmp_path / "a", tmp_path / "cross.toml")
    parsed, _ = sim("ota1", tmp_path / "b", tmp_path / "cross.toml")
    assert parsed["margin_mv"] == pytest.approx(named["least_mv"], abs=0.5)


def test_open_loop_gain_matches_hand_calculation(tmp_path):
    """A0 = gm1 (r_cascoded || r3 || r4) x gm5 (r5 || r6 || 10 kOhm), each from the devices' own gm and gds."""
    p, _ = sim("ota1_gain", tmp_path)
    r_cascoded = p["gmc"] / (p["gdsc"] * p["gds1"])
    r1 = 1 / (1 / r_cascoded + p["gds3"] + p["gds4"])
    r2 = 1 / (p["gds5"] + p["gds6"] + 1 / 10e3)
    hand_db = 20 * math.log10(p["gm1"] * r1 * p["gm5"] * r2)
    assert p["gain_1k_db"] == pytest.approx(hand_db, abs=1.5)


# The issue asks that the probe agree with an open-loop .ac within 0.5 dB and
# 2 deg at the crossover.  Broken at the OTA's inputs (tests/fixtures/ota1_open.sp)
# the open loop leaves the OTA's input loading (its gates and the PFC path) off
# the summing nodes, and at tt its phase margin lies well above the probe's.
# Listed miss: the break point does not hold the loading.
@pytest.mark.xfail(strict=True, reason="listed miss: the open-loop break drops the loading of the OTA's inputs")
def test_probe_matches_open_loop(tmp_path):
    probe, _ = sim("ota1", tmp_path / "p")
    open_loop, _ = sim("ota1_open", tmp_path / "o")
    assert open_loop["fc_mhz"] == pytest.approx(probe["fc_mhz"], rel=0.06)
    assert open_loop["pm_deg"] == pytest.approx(probe["pm_deg"], abs=2)
