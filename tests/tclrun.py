"""Runs Tcl with some of the generator's files sourced (tclsh, no Magic)."""
import json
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


class TclError(Exception):
    """A Tcl error: the first two words of its -errorcode and its message."""

    def __init__(self, code, message):
        super().__init__(f"{' '.join(code)}: {message}")
        self.code = code


class TclValueError(TclError, ValueError):
    """-errorcode {FANLOOP VALUE}: a bad value, size or parameter."""


class TclFileNotFoundError(TclError, FileNotFoundError):
    """-errorcode {POSIX ENOENT ...}: a missing file."""


class TclZeroDivisionError(TclError, ZeroDivisionError):
    """-errorcode {ARITH DIVZERO ...}."""


ERRORS = {("FANLOOP", "VALUE"): TclValueError, ("POSIX", "ENOENT"): TclFileNotFoundError,
          ("ARITH", "DIVZERO"): TclZeroDivisionError}

# Prints the command's value as JSON (a number or a dict of them), or its -errorcode and message.
CALL = """
proc tclrun_json {value} {
    if {[string is double -strict $value]} {
        return [string map {Inf Infinity} $value]
    }
    if {[catch {dict size $value} size] || $size == 0} {
        error "tclrun: '$value' is no number and no dict"
    }
    set pairs {}
    dict for {key item} $value {
        lappend pairs "\\"$key\\": [tclrun_json $item]"
    }
    return "{[join $pairs {, }]}"
}
if {[catch {tclrun_json [%s]} result options]} {
    puts stderr "errorcode: [lrange [dict get $options -errorcode] 0 1]"
    puts stderr $result
    exit 1
}
puts $result
"""


def word(value):
    """One Tcl word of a number, a string or path, or a dict of them."""
    if isinstance(value, dict):
        return "{" + " ".join(f"{word(key)} {word(item)}" for key, item in value.items()) + "}"
    if isinstance(value, bool):
        return "1" if value else "0"
    if isinstance(value, (int, float)):
        return repr(value)
    text = str(value)
    assert not any(c in text for c in "{}\\"), text
    return "{" + text + "}"


def call(sources, command):
    """The value of one Tcl command; its error raises TclError, or the subclass of its -errorcode."""
    rc, out, err = tcl(sources, CALL % command)
    if rc == 0:
        return json.loads(out)
    first, _, message = err.partition("\n")
    if not first.startswith("errorcode: "):
        raise TclError(("NONE",), err)
    code = tuple(first.removeprefix("errorcode: ").split())
    raise ERRORS.get(code, TclError)(code, message)


class Procs:
    """The procs of one namespace, called from Python: Procs(sources, "passives").rppd_card()."""

    def __init__(self, sources, namespace):
        self.sources = sources
        self.namespace = namespace

    def __getattr__(self, name):
        return lambda *args: call(self.sources, " ".join([f"{self.namespace}::{name}", *map(word, args)]))
