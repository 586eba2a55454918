Design review table
===================

This table carries the findings of the reviews of the plan (the project's
design review document: the first review, DR1 to DR11; the second, R2.1 to
R2.9; the third, R3.1 to R3.5; the fifth, R5.1 to R5.5).  Each row gives the
fix now in the plan, the test or run that answers the finding, and its state.
A row that is still open also stands in ``signoff/pending``.  The fourth
review's rows (R4.1 to R4.7) come with the OTAs on the split common mode and
stand in ``signoff/pending`` (fanloop:doc:review_r4) until then.

Severity is this project's reading of each finding against the specification:
*high* when a binding row of the specification fails without the fix,
*medium* when a budget line, a measurement method or a leaf target is wrong
while the binding rows may still hold, *low* when only a document is wrong.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 7 25 25 25 12

   * - id
     - severity
     - finding
     - fix in the plan
     - answered by
     - state
   * - DR1
     - high
     - DAC1 full scale was the P-minus-N current, not the floating current.
     - Floating convention throughout: Iu1 = 17.14 uA, sinks 60 uA a side,
       I_FS1 = 60 uA floating.
     - Release 2 DAC bench (floating full scale at the pins); Release 3 tran
       (zt_dbohm) and a hand-calculation test of Zt.
     - open (fanloop:block:dac, adcsf:spec:zt)
   * - DR2
     - high
     - Linearised benches ran on an open loop whose integrators rail.
     - A stand-in loop that closes only at DC; the bench fails unless every
       OTA output sits at VCM +-50 mV.
     - Release 3 stf bench (operating-point assertion) and the multi-tone
       cross-check test.
     - open (fanloop:bench:stf, fanloop:bench:stf_crosscheck)
   * - DR3
     - medium
     - A rectangular window lets shaped noise leak into the band.
     - Hann window, signal bins k-1..k+1, noise bins 2 to N/32.
     - FFT post-script tests with synthetic shaped noise.
     - open (adcsf:spec:sndr)
   * - DR4
     - medium
     - The modulator transient does not fit a sign-off run or CI.
     - CI form and full form of tran, modulator faults caught by cheap
       benches; the forms as the fifth review left them (R5.1 to R5.3) are a
       96-clock CI form with an SNDR estimate and a coherent FFT of N = 1024
       at releases.
     - docs/ci-budget.md with measured figures; the numerical-floor study
       (R5.4).
     - open (fanloop:doc:ci_budget, fanloop:study:numerical_floor)
   * - DR5
     - high
     - Integrator 1's input has no DC common-mode path.
     - rppd of at least 100 kOhm a side to VCM; input common mode within
       +-50 mV of VCM with 1 % sink error.
     - Release 2 DAC and OTA1 bench with a 1 % sink error at every corner.
       The ota1 bench carries the 100 kOhm resistors.
     - open (fanloop:bench:dac_cm_path)
   * - DR6
     - high
     - DACs biased from IREF break the single capacitor trim at the rppd
       corners.
     - DAC2-5 from an rppd replica; DAC1 stays on IREF; C1 has its own trim
       word.
     - Behavioural R and C sweep; stf at ss_hot and ff_cold.
     - open (fanloop:study:budget_recheck)
   * - DR7
     - high
     - No overload or start-up recovery for a conditionally stable loop.
     - RST pin and an overload detector that shorts the integrating
       capacitors for 2 clocks; OVL flag.
     - Overload bench; fault overload_detector_dead.
     - open (fanloop:bench:overload)
   * - DR8
     - high
     - No cold slow corner.
     - ss_cold in the locked modulator corners and in every leaf
       configuration.
     - Every sign-off run: ``signoff run signoff/primitives.toml`` and
       ``signoff run signoff/ota.toml`` run every row at ss_cold.
     - answered for the primitives and the OTA rows
   * - DR9
     - medium
     - Transimpedance lost about 0.75 dB to current division.
     - Zt referred to the current that enters INP and INN; a Zt budget line.
     - Release 3 tran (pin-current Zt) and a hand-calculation test.
     - open (adcsf:spec:zt)
   * - DR10
     - high
     - The STF-to-fs/2 row had no budget.
     - 6-bit trim words (R3.5), OTA2-4 crossover of at least 400 MHz, the
       synthesis folds in the measured crossovers, STF budgets.
     - Trim bank rows of cap_array_u5_10x8_bank5 (runs/2026-12-20-primitives-release1.md);
       ota2 crossover row; behavioural budget re-check; stf at every corner.
     - trim bank answered (5-bit); the rest open (fanloop:study:budget_recheck,
       fanloop:part:trim_banks)
   * - DR11
     - medium
     - DAC1 sigma and OTA1 HD3 shared one distortion line.
     - DAC1 unit sigma at most 0.1 %; OTA1 HD3 at most -70 dBc.
     - Row dac1_unit_sigma (0.050 %, runs/2026-12-20-primitives-65d4b62.md)
       and its Pelgrom test; row ota1_hd3 in ``signoff/ota.toml``;
       behavioural 1,000-draw check.
     - unit sigma answered; HD3 measured on the schematic; the distortion
       line open (fanloop:study:budget_recheck)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 7 25 25 25 12

   * - id
     - severity
     - finding
     - fix in the plan
     - answered by
     - state
   * - R2.1
     - high
     - The STF bench left out the real loop delay: ideal gate timing hid a
       DAC edge 0.5 ns late at ss_cold and eld_full_clock.
     - Each corner's DAC current pulses are measured on extracted adcsf_q,
       adcsf_fb and adcsf_clk from the comparators' aperture instant; tau
       within +-40 ps of its tt value is a leaf target and a budget line.
     - stf at every corner (tau_ns printed); fault eld_full_clock.
     - open (fanloop:review:R2.1_stf_real_delay)
   * - R2.2
     - high
     - The trim codes came from internal nodes that a user cannot reach.
     - adcsf_cal: RC and C1 replicas ramped against ladder taps, read on
       CALOUT, a successive approximation run by the user's controller; every
       bench uses the codes it returns.
     - trim row (cal codes within 1 LSB of the STF-centring codes, every
       corner, 30 seeds); fault trim_stuck.
     - open (fanloop:review:R2.2_trim_from_pins)
   * - R2.3
     - high
     - The user's clock duty set the loop delay.
     - CLK2X at 2 fs divided by two in adcsf_clk; CKQ and CKD on alternate
       rising edges; RST aligns the divider.
     - Duty row (tran and stf at 40 % and 60 %); CKQ-to-CKD skew row; fault
       divider_unaligned.
     - open (fanloop:bench:duty): adcsf_clk, the skew row clk_skew (met at
       CLK2X duty 40, 50 and 60 %) and divider_unaligned (caught) are in
       ``signoff/logic.toml``; the duty row of tran and stf waits for the
       modulator
   * - R2.4
     - medium
     - The gating SNDR left out a quarter of the band: 10 log10(16/12) =
       1.25 dB high for flat noise.
     - The post script estimates bins 0, 1 and the signal's from the nearest
       counted bins and prints counted and estimated bins; the full form
       gates sndr at every release.
     - FFT post-script tests with flat and shaped synthetic noise; release
       run record.
     - open (fanloop:review:R2.4_sndr_bins)
   * - R2.5
     - high
     - The STF method could not measure the loop: a clipped pulse response
       and a stand-in loop with gain in band.
     - The stand-in loop closes only at DC through 1 GH inductors; L(z) from
       .ac responses of each DAC's summing node and each DAC's measured pulse,
       summed over aliases with a convergence check.
     - stf method test on an ideal-element loop (0.01 dB of the closed form);
       multi-tone cross-check at tt.
     - open (fanloop:review:R2.5_stf_method)
   * - R2.6
     - medium
     - Three of the specification's four planted faults had no entry.
     - filter_r_off, dac_polarity_inverted, comp_pair_missized and
       int_cap_halved in the fault list, each with the row that catches it.
     - Faults check of ``signoff/adcsf.toml`` and ``signoff/comparator.toml``.
     - open (fanloop:review:R2.6_planted_faults); comp_pair_missized stands
       in ``signoff/comparator.toml``, caught by flash_thr; the other three
       wait for the modulator
   * - R2.7
     - high
     - The planned NTF could not give the quantisation budget (58.7 dB
       against 72 dB).
     - A resonator (Rg between two integrators) moves one NTF zero pair near
       0.88 fB; target SQNR 71 dB.
     - Behavioural SQNR study (Release 3); tran sndr.
     - open (fanloop:review:R2.7_resonator)
   * - R2.8
     - high
     - The sampled NTF bends the STF near fs/2 (2.5 dB at 70 MHz).
     - The synthesis fits the fifth pole, the pole mapping and if needed a
       small input feed; 0.3 dB residue budget.
     - Synthesis test (out-of-band residue printed); stf_oob.
     - open (fanloop:review:R2.8_stf_residue)
   * - R2.9
     - medium
     - Loop values and swings were not worked out.
     - First-estimate loop values in the plan; OTA5 swing target 0.37 V a
       side at ss_cold; integrator 2's noise counted.
     - The OTA rows at the first-estimate loads in ``signoff/ota.toml``
       (ota5_swing_pos, ota5_swing_neg); synthesis test.
     - OTA loads answered on the schematics; the synthesis open
       (fanloop:review:R2.9_loop_values)

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 7 25 25 25 12

   * - id
     - severity
     - finding
     - fix in the plan
     - answered by
     - state
   * - R3.1
     - high
     - The loop-delay spread could not be held by budget alone (about 200 ps
       between tt and the slow corners).
     - One clocked retiming gate drives the DAC switches, and CKQ reaches
       the comparators through an identical gate with the same load.
     - Gate-pair delay row in ``signoff/logic.toml``; tau at every corner in
       stf.
     - open (fanloop:review:R3.1_gate_pair): dac_drive and its copies in the
       CKQ path are built; clk_matched_delay holds the difference within 20
       ps of its tt value at every corner (``signoff/logic.toml``); tau in
       stf waits for the modulator
   * - R3.2
     - high
     - Mid-rail switches at ss_cold bring as much capacitance as they switch.
     - No switch terminal on a summing node; switches on the OTA-output side;
       the OTA benches carry the switch parasitics at ss_cold.
     - The ota1 and ota2 benches carry the trim and MODE gates sized by the
       rule (row ota1_switch_phase).  Measured here: a gate of 10 um fingers
       has Ron x C of a terminal of about 116 ps at ss_cold, so the gates
       load the OTA outputs with about the capacitance they switch, and the
       crossover rows of ota1 and ota2 are unmet with them (docs/datasheets/ota.md).
     - open (fanloop:review:R3.2_switch_parasitics)
   * - R3.3
     - medium
     - The STF to fs/2 was never measured on the extracted whole block.
     - H_in and H_k by .ac on the whole extracted block; the parts' DAC
       pulses shifted by the whole block's gate delays.
     - Fault inp_coupling caught by stf_oob.
     - open (fanloop:review:R3.3_whole_block_stf)
   * - R3.4
     - medium
     - Trim codes did not follow temperature, and recalibration stopped
       conversion.
     - Replica code registers apart from the live bank; LOAD copies a
       finished word; a recalibration every 10 K.
     - Drift row (calibrate at 27 C, stf at 37 C).
     - open (fanloop:review:R3.4_drift)
   * - R3.5
     - medium
     - The 5-bit trim step broke its own 2 % limit at ss_hot.
     - 6-bit words, LSB at most 1 % of the smallest capacitance reached.
     - Trim bank rows at every corner, steps and LSB at the code's low end.
     - open (fanloop:review:R3.5_trim_6bit)

Fifth review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 7 25 25 25 12

   * - id
     - severity
     - finding
     - fix in the plan
     - answered by
     - state
   * - R5.1
     - medium
     - The CI estimate of SNDR had no distortion in it: -52 dBc of in-band
       distortion from the assembled block reads 51.8 dB in the coherent FFT
       and 64.4 dB in the estimate.
     - The estimate adds the distortion lines that their rows measure (OTA1
       HD3, DAC1 mismatch at its 90th percentile); distortion of the
       assembled block only shows in the full form, which alone signs off
       the sndr row.
     - Release run (full form at every corner); the CI and full form
       agreement test.
     - open (fanloop:bench:tran_ci, fanloop:bench:tran_full,
       fanloop:test:tran_agreement)
   * - R5.2
     - medium
     - The CI and release budgets did not add up: adcsf about 40 minutes
       against its 30, a fault on one core running its corners in series,
       and a release run of about 650 minutes against a 300-minute session.
     - Each modulator fault aims at a project row held at one corner;
       comp_pair_missized by the threshold row only; overload and duty on
       benches that form=full does not switch; adcsf's 30 minutes a target
       measured as each Release 3 bench lands; the release run sized to fit
       a session.
     - docs/ci-budget.md per configuration; the release run record.
     - open (fanloop:bench:modulator_fault_rows, fanloop:doc:adcsf_ci_time,
       fanloop:doc:release_run); comp_pair_missized is caught by the
       flash's threshold row in ``signoff/comparator.toml``
   * - R5.3
     - medium
     - Short records cannot resolve the tolerances compared on them: a
       1024-sample SNDR spreads 1.08 dB over 300 records, so the duty row's
       0.5 dB, the overload row's 1 dB and a 2 dB agreement test fail on a
       good design.
     - Duty compares the CI form's estimates; overload is judged by recovery
       (OVL, swing) at every corner; the agreement tolerance is 3.3 dB.
     - The duty and overload rows; the agreement test.
     - open (fanloop:bench:duty, fanloop:bench:overload,
       fanloop:test:tran_agreement)
   * - R5.4
     - medium
     - The netlist reduction is not exact under mismatch (an m = 12 instance
       of the DAC1 source gives 0.116 % of current sigma against 0.054 % for
       its 12 fingers), and the numerical floor was to be measured on a
       behavioural model.
     - Seeded runs use the unreduced netlist and the reduction's test holds a
       100-seed case; the floor is measured on the reduced extracted block
       driven open loop by a recorded code sequence at reltol 1e-3 and 1e-4.
     - The reduction's test; the floor study.
     - open (fanloop:bench:netlist_reduction,
       fanloop:study:numerical_floor)
   * - R5.5
     - high
     - The benches' trim routine resolved 5 bits of the 6-bit words, so the
       STF-to-fs/2 sum rose to 2.08 dB against the binding 2 dB.
     - 6 steps a word, the cal procedure's successive approximation.
     - Trim row (within 1 LSB at every corner and 30 seeds).
     - open (fanloop:bench:trim)
