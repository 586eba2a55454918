"""Pelgrom hand calculation of a differential pair's input offset sigma.

Uses the kit's own mismatch coefficients (sg13g2_moslv_mismatch.lib):
  delvto_mm  V.um   threshold sigma of one device is delvto_mm / sqrt(W L)
  factuo_mm  1.um   relative mobility (beta) sigma of one device, factuo_mm / sqrt(W L)
For a pair of equal sides (W, L a side, W L in um2) at Id/gm:
  sigma(Vos) = sqrt(2) * sqrt(delvto_mm^2 + (Id/gm)^2 factuo_mm^2) / sqrt(W L)
"""
import math
import os
import re
import sys

LIB = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
NAMES = ("delvto_mm", "factuo_mm")


def kit_coefficients(path=None):
    """{'nmos': {'delvto_mm': V.um, 'factuo_mm': 1.um}, 'pmos': {...}} from the kit file."""
    path = path or os.path.join(os.environ["PDK_ROOT"], LIB)
    with open(path) as handle:
        text = handle.read()
    found = {}
    for mos in ("nmos", "pmos"):
        for name in NAMES:
            match = re.search(rf"^\.param\s+sg13g2_lv_{mos}_{name}\s*=\s*(\S+)\s*$", text, re.M)
            if match is None:
                raise ValueError(f"{path}: no sg13g2_lv_{mos}_{name}")
            value = float(match[1])
            if not 0 < value < 1:
                raise ValueError(f"{path}: sg13g2_lv_{mos}_{name} = {value} is no mismatch coefficient")
            found.setdefault(mos, {})[name] = value
    return found


def offset_sigma_mv(coefficients, w_um, l_um, fingers, id_over_gm_v):
    """Input offset sigma of the pair, mV: fingers of w_um x l_um a side."""
    if min(w_um, l_um, fingers) <= 0 or id_over_gm_v < 0:
        raise ValueError("w, l and fingers must be positive and Id/gm not negative")
    area = w_um * l_um * fingers
    vt = coefficients["delvto_mm"]
    beta = coefficients["factuo_mm"] * id_over_gm_v
    return 1e3 * math.sqrt(2.0) * math.hypot(vt, beta) / math.sqrt(area)


if __name__ == "__main__":
    mos, w, l, nf, idgm = sys.argv[1], *map(float, sys.argv[2:6])
    print(f"sigma_vos_mv = {offset_sigma_mv(kit_coefficients()[mos], w, l, nf, idgm):.4f}")
