"""One `signoff sim` run of a bench for the hand-calculation tests: its rows and printed figures."""
import csv
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def sim(bench, out, corner=None):
    """Runs the bench (all its rows' corners and samples, or one corner); returns
    (out folder, values.csv rows, {name: text} printed by the nominal run at tt).
    Exit 1 is a row that misses its limit (the run itself is whole); anything else fails."""
    command = ["signoff", "sim", "signoff/primitives.toml", bench, "--out", str(out)]
    if corner:
        command += ["--corner", corner]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert run.returncode in (0, 1) and "Not a sign-off." in run.stdout, run.stdout + run.stderr
    with open(Path(out) / "spec" / "values.csv") as handle:
        rows = list(csv.DictReader(handle))
    printed = {}
    for line in (Path(out) / "spec" / bench / "tt" / "run.log").read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            printed[words[0]] = words[2]
    return Path(out), rows, printed


def standin_sim(config, bench, out, at=None):
    """One `signoff sim` run of a stand-in configuration at tt: (exit code, {figure: value} from the log,
    {row: status}, printed text, log)."""
    command = ["signoff", "sim", str(config), bench, "--corner", "tt", "--schematic", "--out", str(out)]
    if at:
        command += ["--at", at]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert run.returncode in (0, 1) and "Not a sign-off." in run.stdout, run.stdout + run.stderr
    logs = sorted((Path(out) / "spec" / bench).glob("tt*/run.log"))
    assert len(logs) == 1, logs
    log = logs[0].read_text()
    figures = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                figures[words[0]] = float(words[2])
            except ValueError:
                pass
    rows = dict(re.findall(r"^row (\w+), ([^:]+):", run.stdout, re.M))
    return run.returncode, figures, rows, run.stdout, log


def standin_config(folder, text, config, fixture):
    """Writes the stand-ins' text and a copy of the configuration that points at it; returns its path."""
    (folder / "standin.spice").write_text(text)
    copy = Path(config).read_text().replace(f'"{fixture}"', f'"{folder / "standin.spice"}"')
    assert str(folder) in copy
    (folder / "standin.toml").write_text(copy)
    return folder / "standin.toml"
