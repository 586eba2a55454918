"""Hand calculations of the passive units from the kit's model cards.

rppd (resistors_mod.lib, r3_cmc; cornerRES.lib for the sheet resistance):
  R = rsh L / (W + dw_sub + xw) x (1 + tc1 dT + tc2 dT^2) + 2 rz (1 + tc1rc dT)
  rz = (rzspec - rqrc) / W for an extracted unit (postsim = 1), rzspec / W
  for a schematic one; dT = T - 27 C.
  Mismatch (r3_cmc): (sigma R / R)^2 = smm_rsh^2 / (W L) + (smm_w / (W sqrt L))^2
  + (smm_l / (L sqrt W))^2, with W, L in um and smm_rsh in %.
cap_cmim (capacitors_mod.lib; cornerCAP.lib for the area coefficient):
  C = cap_carea u^2 + cjsw 4 u (u in um) x (1 + tc1 dT + tc2 dT^2)
  Mismatch: sigma C / C = 1 % um / sqrt(u^2).
"""
import math
import os
import re

from kitvalues import number

MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
TNOM = 27.0


def _read(name, root=None):
    with open(os.path.join(root or os.path.join(os.environ["PDK_ROOT"], MODELS), name)) as handle:
        return handle.read()


def _block(text, start, end, what):
    match = re.search(start + r"(.*?)" + end, text, re.S | re.M)
    if match is None:
        raise ValueError(f"no {what} in the kit's file")
    return match[1]


def _param(block, name, what):
    match = re.search(rf"(?<![\w]){name}\s*=\s*('[^']*'|[^\s]+)", block)
    if match is None:
        raise ValueError(f"{what} has no {name}")
    return number(match[1])


def rppd_card(root=None):
    """The rppd numbers: rsh by resistor corner, and the subcircuit's and model's."""
    corners = _read("cornerRES.lib", root)
    card = {"rsh": {}}
    for corner in ("typ", "bcs", "wcs"):
        block = _block(corners, rf"^\.LIB res_{corner}\s*$", r"^\.ENDL", f"section res_{corner}")
        card["rsh"][corner] = _param(block, "rsh_rppd", f"res_{corner}")
    sub = _block(_read("resistors_mod.lib", root), r"^\.subckt rppd\b", r"^\.ends rppd", "subcircuit rppd")
    card["rzspec"] = _param(sub, "rzspec", "rppd")
    card["rqrc"] = _param(sub, "rqrc", "rppd")
    weff = re.search(r"weff\s*=\s*w\s*\+\s*([0-9.eE+-]+)", sub)
    if weff is None:
        raise ValueError("rppd has no weff = w + ...")
    card["dw_sub"] = float(weff[1])
    for name in ("xw", "tc1", "tc2", "tc1rc"):
        card[name] = _param(sub, name, "res_rppd")
    card["xw"] *= 1e-6  # the model card gives xw in um
    mm = _block(_read("resistors_mod_mismatch.lib", root), r"^\.subckt rppd\b", r"^\.ends rppd", "subcircuit rppd (mismatch)")
    for name in ("smm_rsh", "smm_w", "smm_l"):
        card[name] = _param(mm, name, "res_rppd (mismatch)")
    return card


def rppd_ohm(card, w_um, l_um, corner, temp_c, extracted=True):
    """One rppd unit, Ohm: body and both end contacts."""
    if w_um <= 0 or l_um <= 0:
        raise ValueError("w and l must be positive")
    dt = temp_c - TNOM
    w = w_um * 1e-6
    body = card["rsh"][corner] * l_um * 1e-6 / (w + card["dw_sub"] + card["xw"])
    body *= 1 + card["tc1"] * dt + card["tc2"] * dt * dt
    rz = (card["rzspec"] - (card["rqrc"] if extracted else 0.0)) / w
    return body + 2 * rz * (1 + card["tc1rc"] * dt)


def rppd_sigma_pct(card, w_um, l_um):
    """Relative sigma of one rppd unit's resistance, %."""
    if w_um <= 0 or l_um <= 0:
        raise ValueError("w and l must be positive")
    terms = (card["smm_rsh"] ** 2 / (w_um * l_um),
             (100 * card["smm_w"] / (w_um * math.sqrt(l_um))) ** 2,
             (100 * card["smm_l"] / (l_um * math.sqrt(w_um))) ** 2)
    return math.sqrt(sum(terms))


def cmim_card(root=None):
    """The cap_cmim numbers: area coefficient by capacitor corner, side-wall and temperature."""
    corners = _read("cornerCAP.lib", root)
    card = {"carea": {}}
    for corner in ("typ", "bcs", "wcs"):
        block = _block(corners, rf"^\.LIB cap_{corner}\s*$", r"^\.ENDL", f"section cap_{corner}")
        card["carea"][corner] = _param(block, "cap_carea", f"cap_{corner}")
    model = _block(_read("capacitors_mod.lib", root), r"^\.model cmim_core C \(", r"\)", "model cmim_core")
    for name, key in (("CJSW", "cjsw"), ("TC1", "tc1"), ("TC2", "tc2"), ("TNOM", "tnom")):
        card[key] = _param(model, name, "cmim_core")
    mm = _block(_read("capacitors_mod_mismatch.lib", root), r"^\.subckt cap_cmim\b", r"^\.ends cap_cmim", "cap_cmim (mismatch)")
    sigma = re.search(r"cap_carea_mm\s*=\s*'agauss\(1,\s*([0-9.eE+-]+)", mm)
    if sigma is None:
        raise ValueError("cap_cmim (mismatch) has no cap_carea_mm = agauss(1, sigma, ...)")
    card["sigma_um"] = float(sigma[1])
    return card


def cmim_ff(card, u_um, corner, temp_c):
    """One u x u um cap_cmim unit, fF: area and side wall (the model's, no wiring)."""
    if u_um <= 0:
        raise ValueError("u must be positive")
    dt = temp_c - card["tnom"]
    c = card["carea"][corner] * u_um * u_um + card["cjsw"] * 4 * u_um
    return 1e15 * c * (1 + card["tc1"] * dt + card["tc2"] * dt * dt)


def cmim_sigma_pct(card, u_um):
    """Relative sigma of one u x u um unit, %."""
    if u_um <= 0:
        raise ValueError("u must be positive")
    return 100 * card["sigma_um"] / u_um
