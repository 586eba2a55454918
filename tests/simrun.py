"""One `signoff sim` run of a bench for the hand-calculation tests: its rows and printed figures."""
import csv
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
