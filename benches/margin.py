"""Least saturation margin (|Vds| - |Vdsat|) of the DUT's MOS devices, from ngspice's `show` tables in run.log."""
import os
import re
import sys
from pathlib import Path

OFF_AMPS = 1e-9


def tables(lines):
    """Yields (devices, {row: values}) for each PSP table of a `show` listing."""
    i = 0
    while i < len(lines):
        if lines[i].startswith(" PSP103VA:"):
            rows = {}
            i += 1
            while i < len(lines) and re.match(r"^\s+(device|model|vds|vdss|ids)\s", lines[i]):
                words = lines[i].split()
                rows[words[0]] = words[1:]
                i += 1
            if set(rows) != {"device", "model", "vds", "vdss", "ids"}:
                raise ValueError(f"a PSP table near line {i} lacks one of device, model, vds, vdss, ids")
            n = len(rows["device"])
            if any(len(v) != n for v in rows.values()):
                raise ValueError(f"a PSP table near line {i} has rows of unequal length")
            yield rows["device"], rows
        else:
            i += 1


def least_margin(block, prefix):
    """Least margin in V over the devices whose name contains prefix and that conduct."""
    least = None
    count = 0
    for devices, rows in tables(block):
        for k, name in enumerate(devices):
            if prefix not in name:
                continue
            vds, vdss, ids = (float(rows[r][k]) for r in ("vds", "vdss", "ids"))
            if abs(ids) < OFF_AMPS:
                continue
            margin = abs(vds) - abs(vdss)
            count += 1
            least = margin if least is None else min(least, margin)
    if count == 0:
        raise ValueError(f"no conducting device of {prefix!r} in the listing")
    return least


def margins(text, prefix=".xdut."):
    """{figure name: least margin in mV} for each 'margin: NAME' ... 'margin: end' block."""
    lines = text.splitlines()
    out = {}
    start = None
    for i, line in enumerate(lines):
        match = re.match(r"^margin: (\S+)\s*$", line)
        if not match:
            continue
        if match[1] == "end":
            if start is None:
                raise ValueError(f"line {i + 1}: 'margin: end' with no block open")
            name, first = start
            out[name] = 1e3 * least_margin(lines[first:i], prefix)
            start = None
        elif start is not None:
            raise ValueError(f"line {i + 1}: block {match[1]} opens inside block {start[0]}")
        else:
            start = (match[1], i + 1)
    if start is not None:
        raise ValueError(f"block {start[0]} has no 'margin: end'")
    if not out:
        raise ValueError("no 'margin: NAME' block in the log")
    return out


if __name__ == "__main__":
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        found = margins((folder / "run.log").read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"margin.py: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.4g}")
