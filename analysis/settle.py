"""RC hand calculation of a DAC unit's settling from its extracted switch node.

The unit's switch node (X2) carries: the wiring capacitance that the
extraction gives, the source/drain junctions of every device on it (area,
STI side wall and gate edge, each graded to the reverse bias), the gate
overlap of every device on it, and half the channel of the on switch.  The
on switch sits in deep triode (its drop is tens of mV), so the node sees the
conductance Iu / Vsd.  tau = C / (Iu / Vsd).

Usage: python3 analysis/settle.py NETLIST NET VSD_MV IU_UA [REVERSE_V]
"""
import math
import os
import re
import sys

from kitvalues import number

MODEL = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib"
EPS_OX = 3.9 * 8.854e-12  # F/m, the model's epsroxo times eps0
KEYS = ("cjorbot", "cjorsti", "cjorgat", "vbirbot", "vbirsti", "vbirgat",
        "pbot", "psti", "pgat", "toxo", "toxovo", "lov")
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _number(text):
    """A model value, as the extraction simulates it: corner factors 1, pre_layout 0."""
    text = text.strip().strip("'\"")
    return number(re.sub(r"\bsg13g2_\w+\b", "1", text).replace("pre_layout", "0"))


def kit_pmos(path=None):
    """The junction and overlap parameters of sg13g2_lv_pmos_psp, as the extraction simulates them."""
    path = path or os.path.join(os.environ["PDK_ROOT"], MODEL)
    with open(path) as handle:
        text = handle.read()
    block = re.search(r"^\.model\s+sg13g2_lv_pmos_psp\s.*?(?=^\.model|\Z)", text, re.M | re.S)
    if block is None:
        raise ValueError(f"{path}: no model sg13g2_lv_pmos_psp")
    found = {}
    for key in KEYS:
        match = re.search(rf"(?<![\w])\s{key}\s*=\s*('[^']*'|\S+)", block[0])
        if match is None:
            raise ValueError(f"{path}: sg13g2_lv_pmos_psp has no {key}")
        found[key] = _number(match[1])
        if not found[key] > 0:
            raise ValueError(f"{path}: {key} = {found[key]} is not positive")
    return found


def _si(text):
    text = text.strip()
    return float(text[:-1]) * SI[text[-1]] if text[-1] in SI else float(text)


def _on_net(node, net):
    node = node.lower()
    return node == net or node.startswith(net + "__")


def node_capacitance(netlist, net, kit, reverse_v, on_gate):
    """{part: F} of one net of an extracted netlist: wiring, junction, overlap, channel."""
    net = net.lower()
    parts = dict.fromkeys(("wiring", "junction", "overlap", "channel"), 0.0)
    grade = lambda vbi, p: (1 + reverse_v / vbi) ** -p  # noqa: E731
    cov = EPS_OX * kit["lov"] / kit["toxovo"]
    cox = EPS_OX / kit["toxo"]
    devices = 0
    with open(netlist) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0][0] in "Cc":
                if len(words) < 4:
                    raise ValueError(f"{netlist}: unreadable capacitor line: {line.strip()}")
                if _on_net(words[1], net) != _on_net(words[2], net):
                    parts["wiring"] += _si(words[3])
            elif words[0][0] in "Xx" and "sg13_lv_pmos" in words:
                drain, gate, source = words[1:4]
                values = dict(word.split("=", 1) for word in words[5:] if "=" in word)
                w, l = _si(values["w"]), _si(values["l"])
                for node, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                    if not _on_net(node, net):
                        continue
                    devices += 1
                    a, p = _si(values[area]), _si(values[perimeter])
                    parts["junction"] += (a * kit["cjorbot"] * grade(kit["vbirbot"], kit["pbot"])
                                          + max(p - w, 0.0) * kit["cjorsti"] * grade(kit["vbirsti"], kit["psti"])
                                          + w * kit["cjorgat"] * grade(kit["vbirgat"], kit["pgat"]))
                    parts["overlap"] += w * cov
                    if gate.lower().startswith(on_gate.lower()):
                        parts["channel"] += 0.5 * w * l * cox
    if devices == 0:
        raise ValueError(f"{netlist}: no device terminal on net {net}")
    return parts


def tau_triode_ns(capacitance_f, vsd_v, current_a):
    """Time constant of a node discharged through a switch in deep triode, ns."""
    if capacitance_f <= 0 or vsd_v <= 0 or current_a <= 0:
        raise ValueError("capacitance, drop and current must be positive")
    return capacitance_f * vsd_v / current_a * 1e9


if __name__ == "__main__":
    netlist, net, vsd_mv, iu_ua = sys.argv[1], sys.argv[2], float(sys.argv[3]), float(sys.argv[4])
    reverse = float(sys.argv[5]) if len(sys.argv) > 5 else 0.55
    parts = node_capacitance(netlist, net, kit_pmos(), reverse, "SWP")
    total = sum(parts.values())
    for name, value in parts.items():
        print(f"c_{name}_ff = {value * 1e15:.2f}")
    print(f"c_total_ff = {total * 1e15:.2f}")
    print(f"tau_ns = {tau_triode_ns(total, vsd_mv * 1e-3, iu_ua * 1e-6):.4f}")
