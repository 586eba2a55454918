"""Runs Tcl with some of the generator's files sourced (tclsh, no Magic)."""
import os
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def tcl(sources, body):
    """(exit code, stdout, stderr) of tclsh on the sources and then body."""
    script = "".join(f"source {ROOT / s}\n" for s in sources) + body
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", delete=False) as handle:
        handle.write(script)
    try:
        run = subprocess.run(["tclsh", handle.name], capture_output=True, text=True, timeout=30)
    finally:
        os.unlink(handle.name)
    return run.returncode, run.stdout.strip(), run.stderr.strip()
