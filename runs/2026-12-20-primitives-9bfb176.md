# Run: signoff of the primitives, 2026-12-20

- Command: `make gen && signoff run signoff/primitives.toml` (signoff 1.6c)
- Commit: 9bfb176 (clean tree)
- Date: 2026-12-20; machine: chip, 8 cores; wall 12 s
- Verdict: SIGNOFF PASS primitives: 6 passed; not applicable: lef, rebuilt, goals

| check | result |
|---|---|
| lock | 1 of 1 (no locked limits for this configuration) |
| drc | 6 of 6 cells clean (kit KLayout deck; density and antenna rules not run) |
| lvs | 6 of 6: 2 devices and 6 ports match each |
| pex | 6 of 6 (parasitics rc) |
| spec | 5 of 5 rows met (table below) |
| faults | 3 of 3 caught: ring_removed, dummy_removed, centroid_broken |

spec/table.md as written by the run:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input offset sigma, nmos 32/1 um a side, 100 uA a side, 30 fixed seeds | at most 1.4 | 0.80394 | mV | tt, sigma of 30 samples | 0.80394 | 0.80394 | met |
| gm of one side at 100 uA, nmos 32/1 um | at least 0.8 | 1.0173 | mS | ss_hot | 1.0173 | 1.5202 | met |
| input offset sigma, pmos 32/1 um a side, 100 uA a side, 30 fixed seeds | at most 0.8 | 0.54522 | mV | tt, sigma of 30 samples | 0.54522 | 0.54522 | met |
| gm of one side at 100 uA, pmos 32/1 um | at least 0.5 | 0.62092 | mS | ss_hot | 0.62092 | 0.78964 | met |

gm by corner (spec/values.csv), mS:

| corner | gm_n | gm_p |
|---|---|---|
| tt | 1.218 | 0.689 |
| ss_hot | 1.017 | 0.621 |
| ss_cold | 1.479 | 0.790 |
| ff_cold | 1.520 | 0.781 |
| ff_hot | 1.044 | 0.628 |
| sf | 1.210 | 0.691 |
| fs | 1.228 | 0.688 |

Figures (report.json): area_um2 and wiring_fF per cell:

| cell | area_um2 | wiring_fF |
|---|---|---|
| diffpair_cc_n_w2_l0p5_nf4 | 135.69 | 18.82 |
| diffpair_cc_n_w4_l1_nf8 | 398.75 | 58.11 |
| diffpair_cc_n_w8_l2_nf8 | 836.71 | 107.02 |
| diffpair_cc_p_w2_l0p5_nf4 | 150.58 | 20.59 |
| diffpair_cc_p_w4_l1_nf8 | 421.77 | 61.11 |
| diffpair_cc_p_w8_l2_nf8 | 869.81 | 111.53 |
