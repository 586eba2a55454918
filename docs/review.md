# fanloop review table

One row per finding of the design review of the plan (the project's design-review document, one round before the first issue), and one per case of the second review (issue 6).
Each row names the test or run that answers it, and its state: answered here, or the release that will answer it.
Open rows also stand in signoff/pending.

## First review (DR1-DR11)

| id | finding | answered by | state |
|---|---|---|---|
| DR1 | DAC1 full scale was the P-minus-N current, not the floating current | Release 2 DAC bench (floating full scale at the pins); Release 3 tran (zt_dbohm) and a hand-calculation test of Zt | Release 2-3 (fanloop:block:dac, adcsf:spec:zt) |
| DR2 | linearised benches ran on an open loop whose integrators rail | Release 3 stf bench (operating-point assertion) and the multi-tone cross-check test | Release 3 (fanloop:bench:stf, fanloop:bench:stf_crosscheck) |
| DR3 | rectangular window lets shaped noise leak into the band | FFT post-script tests (synthetic shaped noise of known in-band power, both windows) | Release 3 (adcsf:spec:sndr) |
| DR4 | modulator transient does not fit a signoff run or CI | docs/ci-budget.md with measured figures; Release 3 reltol study | end of Release 2 (fanloop:doc:ci_budget) |
| DR5 | integrator 1 input has no DC common-mode path | Release 2 DAC/OTA1 bench with a 1 % sink error at every corner | Release 2 (fanloop:bench:dac_cm_path) |
| DR6 | DACs biased from IREF break the single capacitor trim at the rppd corners | behavioural R and C sweep; stf at ss_hot and ff_cold | Release 3 (fanloop:study:budget_recheck) |
| DR7 | no overload or start-up recovery for a conditionally stable loop | overload bench; fault overload_detector_dead | Release 3 (fanloop:bench:overload) |
| DR8 | no cold slow corner | ss_cold in every configuration: signoff/adcsf.limits.toml (locked) and signoff/primitives.toml; `signoff run signoff/primitives.toml` runs every primitive row there (pair gm, mirror ratio, compliance and Rout, DAC1 unit current, Rout and settling) | answered here for the primitives; leaf blocks in Release 2 |
| DR9 | transimpedance lost about 0.75 dB to current division | Release 3 tran (pin-current Zt) and a hand-calculation test at tt | Release 3 (adcsf:spec:zt) |
| DR10 | the STF-to-fs/2 row had no budget | 5-bit trim bank cap_array_u5_10x8_bank5: LSB 1.31 % of the bank, every bit within 0.70 % of its weight at every corner (rows cap_bank_lsb, cap_bank_steps; runs/2026-12-20-primitives-release1.md); behavioural budget re-check; stf at every corner | trim bank answered here; the budget in Release 3 (fanloop:study:budget_recheck) |
| DR11 | DAC1 sigma 0.2 % and OTA1 HD3 shared one distortion line | dac_unit Monte Carlo row dac1_unit_sigma (<= 0.1 %, 100 fixed seeds: 0.050 %, runs/2026-12-20-primitives-65d4b62.md) and its Pelgrom test (tests/test_pelgrom.py); behavioural 1,000-draw check; release-time top run of 5 seeds | unit sigma answered here; the distortion line in Release 3 (fanloop:study:budget_recheck) |

## Second review (issue 6, R2.1-R2.5)

Filed from a reading of the plan; nothing was simulated by the reviewer.
No part these cases name (adcsf_lf, adcsf_q, adcsf_clk, the stf, trim and tran benches, the FFT post script) is built yet, so no simulation could show them here; each rule below is what the part must do when it is built, and each case stands in signoff/pending.
The arithmetic of each case was re-done here where it needs no loop coefficients; the figures that need the Release 3 synthesis (|1+L| at fs/2) were not re-computed.

| id | case | rule for the part | state |
|---|---|---|---|
| R2.1 | stf simulates adcsf_lf alone with ideal gate drive, so a late DAC edge (0.5 ns at ss_cold, about 2.6 dB at fs/2 by the case's figures) and eld_full_clock pass | stf drives the DAC gate ports with the comparator-sample-to-DAC-gate delay measured on the extracted full block at each corner; eld_full_clock is planted in that netlist | not built yet (fanloop:review:R2.1_stf_real_delay) |
| R2.2 | the trim codes come from internal nodes (integrator 1, an opened loop) that the user cannot reach | a trim procedure that uses only INP/INN and D (tones in, codes out, for example at two frequencies); every bench uses the codes it returns; the datasheet states it | not built yet (fanloop:review:R2.2_trim_from_pins) |
| R2.3 | Td is the CLK high time; no duty range is stated and the benches use an ideal 50 % clock | the datasheet states the CLK duty range (the case's figures leave about 1 % for 0.4 dB of budget); duty correction in adcsf_clk if the range needs it; stf and tran run at both duty limits | not built yet (fanloop:review:R2.3_clock_duty) |
| R2.4 | the N = 512 SNDR counts bins 5-16 of the 16 in-band bins: flat noise reads 10 log10(16/12) = 1.25 dB high (re-computed here) | the FFT post script replaces the excluded in-band bins (0-1 and the tone's) by an estimate from their neighbours, in both forms; the 2048-sample form gates the sndr row at every release | not built yet (fanloop:review:R2.4_sndr_bins) |
| R2.5 | the one-clock pulse response of five integrators clips, and the 1 Hz stand-in loop still has gain in band, so H_in and L(z) are wrong | break the stand-in loop for .ac; get each DAC's current-to-quantizer response by .ac and weight it by that DAC's measured full-switching current pulse; L(z) from these | not built yet (fanloop:review:R2.5_stf_method) |
