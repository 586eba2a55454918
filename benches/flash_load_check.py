"""Whether adcsf_clk_duty on its flash capacitor gives the figures of adcsf_clk_duty_flash on the extracted flash."""
import re
import sys
from pathlib import Path

# resolution of each row's figure: 1 ps, 0.1 % of duty, 1 % of the 0.15 mA limit, exact counts
RESOLUTION = {"skew_ps": 1.0, "ckq_duty_pct": 0.1, "idd_ma": 0.0015, "rst_edge": 0, "toggle_ok": 0}


def points(out, bench):
    """{(corner, conditions): {figure: value}} of each run of the bench, from its command.log."""
    found = {}
    for header in sorted((Path(out) / "spec" / bench).glob("*/header.spice")):
        words = header.read_text().split("\n", 1)[0].lstrip("* ").split()
        where = (words[0], tuple(sorted((name, float(value)) for name, value in (word.split("=") for word in words[1:]))))
        log = (header.parent / "command.log").read_text()
        duty = log.split("adcsf_clk_duty:\n", 1)[-1]
        found[where] = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", duty, re.M) if name in RESOLUTION}
    return found


def main(capacitor, *extracted):
    # each folder is the --out of a `signoff sim signoff/logic.toml` run
    ours = points(capacitor, "adcsf_clk_duty")
    theirs = {where: values for out in extracted for where, values in points(out, "adcsf_clk_duty_flash").items()}
    common = [where for where in ours if where in theirs]
    bad = 0
    print("| corner | conditions | figure | capacitor | extracted | difference | resolution |")
    print("|---|---|---|---|---|---|---|")
    for corner, conditions in common:
        for name in RESOLUTION:
            if name in ours[corner, conditions] or name in theirs[corner, conditions]:
                a, b = ours[corner, conditions].get(name), theirs[corner, conditions].get(name)
                off = None if a is None or b is None else a - b
                bad += off is None or abs(off) > RESOLUTION[name] + 1e-12
                text = " ".join(f"{name}={value:g}" for name, value in conditions)
                print(f"| {corner} | {text} | {name} | {a} | {b} | {'missing' if off is None else f'{off:.4g}'} | {RESOLUTION[name]} |")
    if not common:
        print("the two folders have no point in common")
        return 1
    print(f"{len(common)} points, {bad} figures outside the resolution")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
