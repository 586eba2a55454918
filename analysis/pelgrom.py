"""Pelgrom hand calculations with the kit's own mismatch coefficients.

The coefficients (sg13g2_moslv_mismatch.lib), each drawn per device (finger):
  delvto_mm  V.um   threshold sigma is delvto_mm / sqrt(W L)
  factuo_mm  1.um   relative mobility (beta) sigma is factuo_mm / sqrt(W L)
  dw_mm      m      width sigma;  dl_mm  m  length sigma
Differential pair, equal sides (W, L a side, W L in um2) at Id/gm:
  sigma(Vos) = sqrt(2) * sqrt(delvto_mm^2 + (Id/gm)^2 factuo_mm^2) / sqrt(W L)
Cascoded current source of nf fingers w x l at gm/Id and gds/Id, cascode of
nfc fingers wc x lc (a cascode threshold shift moves the source's drain by
as much, which moves the current by gds/Id per volt):
  (sigma I / I)^2 = ((gm/Id delvto)^2 + factuo^2) / (nf w l)
                    + (dw / w)^2 / nf + (dl / l)^2 / nf
                    + (gds/Id delvto)^2 / (nfc wc lc)
"""
import math
import os
import re
import sys

LIB = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
NAMES = ("delvto_mm", "factuo_mm", "dw_mm", "dl_mm")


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


def source_sigma_pct(coefficients, w_um, l_um, fingers, gm_id, gds_id, wc_um, lc_um, cascode_fingers):
    """Relative current sigma of one cascoded current source, %."""
    if min(w_um, l_um, fingers, wc_um, lc_um, cascode_fingers) <= 0 or gm_id < 0 or gds_id < 0:
        raise ValueError("sizes must be positive and gm/Id, gds/Id not negative")
    vt = coefficients["delvto_mm"]
    area = w_um * l_um * fingers
    terms = [
        (gm_id * vt) ** 2 / area,
        coefficients["factuo_mm"] ** 2 / area,
        (coefficients["dw_mm"] * 1e6 / w_um) ** 2 / fingers,
        (coefficients["dl_mm"] * 1e6 / l_um) ** 2 / fingers,
        (gds_id * vt) ** 2 / (wc_um * lc_um * cascode_fingers),
    ]
    return 100.0 * math.sqrt(sum(terms))


if __name__ == "__main__":
    mos, w, l, nf, idgm = sys.argv[1], *map(float, sys.argv[2:6])
    print(f"sigma_vos_mv = {offset_sigma_mv(kit_coefficients()[mos], w, l, nf, idgm):.4f}")
