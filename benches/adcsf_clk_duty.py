"""benches/adcsf_clk_duty.sp on the flash's clock load that benches/clk_loads.sp measures at the same corner."""
import fcntl
import hashlib
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LOADS = ROOT / "benches/clk_loads.sp"
DUTY = ROOT / "benches/adcsf_clk_duty.sp"

# ngspice's messages for a run that went wrong, as signoff reads them
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|^Too (few|many) parameters for subcircuit", re.M)
FAILED = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I | re.M)
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


class Failed(Exception):
    """A run that gave no figures."""


def body(path):
    """A deck's circuit and control, less its title, comments and .end."""
    lines = path.read_text().split("\n")[1:]
    kept = [line for line in lines if line.strip() and not line.startswith("*") and line.strip().lower() != ".end"]
    return "\n".join(kept).replace("\n+", " ")


def deck(header, netlist, path, params):
    """A deck as signoff writes one: the corner's parameters after the deck's defaults, since the last .param wins."""
    # As signoff does: where a parameter is defined twice, ngspice loses one
    # of the last ones that stand without braces unless more follow.
    spare = ".param " + " ".join(f"signoff_spare{n}=0" for n in range(100))
    given = "\n".join(f".param {name}={value}" for name, value in params.items())
    return f"* {path.name}\n{header}.include \"{netlist}\"\n{body(path)}\n{given}\n{spare}\n.end\n"


def simulate(folder, text):
    """Runs a deck in folder; returns its log, or raises Failed."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or ERROR.search(log):
        raise Failed(f"ngspice failed in {folder}")
    if failed := [match[1] or match[2] for match in FAILED.finditer(log)]:
        raise Failed(f"the measure {failed[0]} found nothing in {folder}")
    if "Doing analysis at TEMP" not in log:
        raise Failed(f"no analysis ran in {folder}")
    return log


def figures(log):
    """{name: value} of the lines 'name = number' that the deck echoes."""
    found = {}
    for name, word in FIGURE.findall(log):
        try:
            found[name] = float(word)
        except ValueError:
            raise Failed(f"{name} = {word} is not a number")
    return found


def flash_ff(log):
    """The flash's CKQ charge over the supply in fF, from the log of benches/clk_loads.sp."""
    value = figures(log).get("flash_ff")
    if value is None or not value > 0:
        raise Failed("benches/clk_loads.sp gave no positive flash_ff")
    return value


def flash_load(header, netlist, params, share):
    """The flash's CKQ charge over the supply in fF at this corner and clock, measured once for all duty cycles.

    Runs of one corner share the folder share, and the measurement is named by its
    deck's text, so that a changed netlist is measured anew."""
    # the duty cycle does not reach benches/clk_loads.sp
    used = [line for line in header.split("\n") if not line.startswith(".param duty=")]
    text = deck("\n".join(used), netlist, LOADS, {name: value for name, value in params.items() if name != "duty"})
    # each run has a netlist of its own, of the same text
    name = hashlib.sha256(text.replace(netlist, "").encode() + Path(netlist).read_bytes()).hexdigest()[:16]
    folder = share / f"clk_loads_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        done = folder / "flash_ff"
        if not done.exists():
            done.write_text(f"{flash_ff(simulate(folder, text))!r}\n")
        log = (folder / "run.log").read_text()
    return float(done.read_text()), folder, log


def with_flash(text):
    """The duty deck with the extracted flash, biased as in benches/clk_loads.sp, in place of its capacitor."""
    flash = [line for line in body(LOADS).split("\n") if re.match(r"(Vfl|Vbias|Iref|Vrp|Vrn|Vqp|Vqn|Xflash) ", line)]
    assert len(flash) == 8, flash
    text, count = re.subn(r"(?m)^Cfl ckq 0 \{cflash\}$", "\n".join(flash), text)
    assert count == 1
    return text


def main():
    # --flash: the extracted flash in place of the capacitor, for benches/flash_load_check.py
    extracted = sys.argv[1:] == ["--flash"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    header = header.split("\n", 1)[1] if header.startswith("*") else header
    corner = {name: value for name, value in re.findall(r"^\.param (\w+)=(\S+)$", header, re.M)}

    try:
        if extracted:
            log = simulate(folder / "duty", with_flash(deck(header, netlist, DUTY, corner)))
        else:
            flash_ff, where, log = flash_load(header, netlist, corner, folder.parent)
            print(f"clk_loads, {where}:")
            print(log)
            log = simulate(folder / "duty", deck(header, netlist, DUTY, corner | {"cflash": f"{flash_ff!r}f"}))
        print("adcsf_clk_duty:")
        print(log)
    except Failed as error:
        print(f"adcsf_clk_duty: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
