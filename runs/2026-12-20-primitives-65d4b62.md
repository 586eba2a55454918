# Run: signoff of the primitives, 2026-12-20 (Release 1 step 2)

- Command: `make gen && signoff run signoff/primitives.toml` (signoff 1.6c)
- Commit: 65d4b62 (clean tree)
- Date: 2026-12-20; machine: chip, 8 cores; wall about 60 s
- Verdict: SIGNOFF PASS primitives: 6 passed; not applicable: lef, rebuilt, goals

| check | result |
|---|---|
| lock | 1 of 1 (no locked limits for this configuration) |
| drc | 15 of 15 cells clean (kit KLayout deck; density and antenna rules not run) |
| lvs | 15 of 15 |
| pex | 15 of 15 (parasitics rc) |
| spec | 15 of 15 rows met (table below) |
| faults | 4 of 4 caught: ring_removed, dummy_removed, centroid_broken, mirror_dummy_removed |

spec/table.md as written by the run:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input offset sigma, nmos 32/1 um a side, 100 uA a side, 30 fixed seeds | at most 1.4 | 0.80394 | mV | tt, sigma of 30 samples | 0.80394 | 0.80394 | met |
| gm of one side at 100 uA, nmos 32/1 um | at least 0.8 | 1.0173 | mS | ss_hot | 1.0173 | 1.5202 | met |
| input offset sigma, pmos 32/1 um a side, 100 uA a side, 30 fixed seeds | at most 0.8 | 0.54522 | mV | tt, sigma of 30 samples | 0.54522 | 0.54522 | met |
| gm of one side at 100 uA, pmos 32/1 um | at least 0.5 | 0.62092 | mS | ss_hot | 0.62092 | 0.78964 | met |
| output current against 2 x IREF at IOUT = vdd/2, nmos 1:2, IREF 10 uA | at least -1, at most 1 | -0.23745 | % | ss_hot | -0.23745 | 0.2331 | met |
| compliance: least IOUT within 1 % of the current at vdd/2, nmos 1:2 | at most 0.5 | 0.45443 | V | ff_hot | 0.35595 | 0.45443 | met |
| output resistance 0.3 V above the compliance edge, nmos 1:2 at 20 uA | at least 5 | 6.703 | MOhm | ss_hot | 6.703 | 7.2423 | met |
| output current against 2 x IREF at IOUT = vdd/2, pmos 1:2, IREF 10 uA | at least -1, at most 1 | -0.17825 | % | ss_hot | -0.17825 | 0.0069 | met |
| compliance: least drop from vdd at IOUT within 1 % of the current at vdd/2, pmos 1:2 | at most 0.5 | 0.43232 | V | ss_hot | 0.35941 | 0.43232 | met |
| output resistance 0.3 V inside the compliance edge, pmos 1:2 at 20 uA | at least 5 | 18.364 | MOhm | ss_hot | 18.364 | 22.367 | met |
| DAC1 unit current into 0.6 V with IREF 17.14 uA, within 1 % | at least 16.97, at most 17.31 | 17.085 | uA | ss_hot | 17.085 | 17.097 | met |
| DAC1 unit current sigma, from two units (difference / sqrt 2), 100 fixed seeds | at most 0.1 | 0.049555 | % | tt, sigma of 100 samples | 0.049555 | 0.049555 | met |
| DAC1 unit output resistance at the virtual ground, 0.6 V | at least 1 | 2.5649 | MOhm | ss_hot | 2.5649 | 15.315 | met |
| DAC1 unit current settles to 1 % after a 50 ps switch edge | at most 0.8 | 0.62443 | ns | ss_cold | 0.36293 | 0.62443 | met |

By corner (spec/values.csv):

| corner | gm_n mS | gm_p mS | mirror err n % | vcomp n V | rout n MOhm | mirror err p % | vcomp p V | rout p MOhm | DAC1 Iu uA | DAC1 rout MOhm | DAC1 settle ns |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.218 | 0.689 | 0.028 | 0.404 | 7.14 | -0.034 | 0.401 | 20.92 | 17.092 | 11.22 | 0.493 |
| ss_hot | 1.017 | 0.621 | -0.237 | 0.444 | 6.70 | -0.178 | 0.432 | 18.36 | 17.085 | 2.56 | 0.574 |
| ss_cold | 1.479 | 0.790 | -0.047 | 0.356 | 6.86 | -0.056 | 0.359 | 22.37 | 17.093 | 11.59 | 0.624 |
| ff_cold | 1.520 | 0.781 | 0.124 | 0.363 | 7.03 | 0.005 | 0.360 | 22.18 | 17.097 | 13.89 | 0.434 |
| ff_hot | 1.044 | 0.628 | 0.233 | 0.454 | 7.24 | 0.007 | 0.431 | 19.51 | 17.089 | 15.31 | 0.363 |
| sf | 1.210 | 0.691 | 0.005 | 0.404 | 7.09 | -0.027 | 0.399 | 20.97 | 17.087 | 10.37 | 0.433 |
| fs | 1.228 | 0.688 | 0.055 | 0.403 | 7.21 | -0.040 | 0.402 | 20.94 | 17.097 | 13.08 | 0.554 |

Figures (report.json), area_um2 and wiring_fF:

| cell | area_um2 | wiring_fF |
|---|---|---|
| diffpair_cc_n_w2_l0p5_nf4 | 135.69 | 18.73 |
| diffpair_cc_n_w4_l1_nf8 | 398.75 | 57.76 |
| diffpair_cc_n_w8_l2_nf8 | 836.71 | 106.47 |
| diffpair_cc_p_w2_l0p5_nf4 | 150.58 | 20.38 |
| diffpair_cc_p_w4_l1_nf8 | 421.77 | 60.16 |
| diffpair_cc_p_w8_l2_nf8 | 869.81 | 109.22 |
| mirror_cas_n_w1_l4_r1 | 388.34 | 35.39 |
| mirror_cas_n_w1_l4_r2 | 497.29 | 48.96 |
| mirror_cas_n_w1_l4_r4 | 715.19 | 76.48 |
| mirror_cas_p_w2_l2_r1 | 344.27 | 34.01 |
| mirror_cas_p_w2_l2_r2 | 429.24 | 47.16 |
| mirror_cas_p_w2_l2_r4 | 599.17 | 73.76 |
| dac_unit_17p14u | 3882.6 | 247.81 |
| dac_unit_8p57u | 715.57 | 60.23 |
| dac_unit_4p29u | 579.44 | 40.71 |
