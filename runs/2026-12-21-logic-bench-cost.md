# Run: cost of the logic benches, before and after (issue 15)

The logic configuration (signoff/logic.toml) runs its rows on the C extraction at 7 corners.
Its heaviest benches were benches/adcsf_clk_duty.sp (22 runs of 25 CLK2X periods), benches/adcsf_clk.sp (7 runs with the extracted flash, seven dac_drive gates and five DAC units) and benches/dff.sp.
Commits d37b403 and 2945dca make them cheaper; every row keeps its limit and its definition.
On this machine the benches that the rows use took 90.5 minutes of summed run time before and 54.9 after, and the whole `signoff sim` command 90 core-minutes before and 48 after.
The CI time of the configuration was not measured.

## What was run

All runs were on 2026-12-21 on this 8-core machine, shared with two other workers; the load average was 2 to 16 during the runs.
Every time below is therefore an upper bound of the idle time.
The layouts were built with `make gen` before each pair of runs.

| run | command | commit |
|---|---|---|
| before | `signoff sim -j 4 signoff/logic.toml devices gates dac_drive dff clk_loads adcsf_clk adcsf_clk_duty --out build/base` | 2accb23 |
| after | the same with `--out build/after` | 2945dca |
| check | `signoff sim -j 4 signoff/logic.toml adcsf_clk_duty_flash --at duty=0.4,0.5,0.6 --out build/check`, then `--corner ss_cold --at fclk=592e6 --out build/check592`, then `python3 benches/flash_load_check.py build/after build/check build/check592` | 2945dca |
| fault | `signoff run signoff/logic.toml --only faults` | 2945dca, with this report's edit of docs/datasheets/adcsf_clk.md not yet committed |
| single runs | ngspice -b on the decks that the before and after runs wrote at tt, one after another, under GNU time | 2accb23 and 2945dca |
| tests | `python -m pytest -q tests/test_logic_benches.py tests/test_logic_cells.py` | this report's commit |

The before command took 1514 s of wall time and the after command 955 s; their user times are the core-minutes above.
Both include clk_loads and devices, which no row uses.

## Changes

| bench | change |
|---|---|
| adcsf_clk_duty | RST falls at 0.75 CLK2X periods and again at 11.75 (11 periods apart, an odd count), in place of 6.75 and 21.75; the figures are read from the second period after RST falls. Runs at 40 and 60 % duty end after the phases and the CKQ duty (8 periods), since the reset and current rows are at 50 % only; runs at 50 % end at 13.5 periods, in place of 25. Skew, CKQ duty and current are each averaged over 2 periods, in place of 4, 2 and 4. toggle_ok is printed in the 296 MHz mode only, over 5 CKQ rises from the first release. |
| adcsf_clk_duty | The seven dac_drive gates that hold D low are one instance with m = 7. They share every node but their unloaded outputs, so the waveforms are the same, and the figures agreed to the last printed digit at tt. |
| adcsf_clk_duty | The flash's capacitor is no longer 453 fF at every corner. benches/adcsf_clk_duty.py runs benches/clk_loads.sp on the extracted flash at the run's corner and clock, then the duty deck with that charge as its capacitor; the runs of one corner share the measurement. The bench is now a command. |
| clk_loads | CKQ and CKD at fclk/2 (148 MHz, or 296 MHz in the 296 MHz mode), the charge on the second edge after the operating point; the dac_drive gates as one instance with m = 7. |
| adcsf_clk | RST falls at 0.75 periods in place of 2.75, and D starts 2 periods earlier, so the matched delay is read at CKD edges 4 and 6 in place of 8 and 10, and the run ends at 7.5 periods in place of 11. The six gates that hold D low are one instance with m = 6. |
| dff | The setup and hold searches of a 1, judged at the first clock edge, run 3 ns in place of 5 ns. |
| adcsf_clk_duty_flash | New, and used by no row: the duty deck with the extracted flash in place of its capacitor, for the check. |

The first period after RST falls differs from the later ones: its skew is 1 ps off, and the DAC units' first switching since the operating point lands about 3 ps (tt) and 4 ps (ss_cold) off the later edges.
The new timing leaves it out of every figure.

## Resolution

| figure | resolution taken |
|---|---|
| delays, skews, setup and hold times, edges | 1 ps |
| CKQ duty | 0.1 % |
| supply current | 1.5 uA, 1 % of the row's 0.15 mA limit |
| rst_edge, toggle_ok, func_ok | exact |

## Figures before and after

The gates and dac_drive decks did not change, and their figures are the same to the printed digit.
benches/dff.sp gave the same tcq_ps, setup_ps, hold_ps and func_ok to the printed digit at all 7 corners.

| corner | dff tcq, ps | setup, ps | hold, ps | function |
|---|---|---|---|---|
| tt | 313.638 | 151.719 | -12.476 | 1 |
| ss_hot | 516.63 | 244.541 | -10.595 | 1 |
| ss_cold | 524.39 | 240.72 | -5.237 | 1 |
| ff_cold | 205.419 | 95.712 | -8.994 | 1 |
| ff_hot | 220.753 | 105.087 | -9.947 | 1 |
| sf | 317.442 | 140.965 | -3.546 | 1 |
| fs | 311.171 | 165.382 | -21.494 | 1 |

benches/adcsf_clk.sp, in ps (dly_ps is the clk_matched_delay row; the others are printed for cross-checks):

| corner | dly_ps before | after | dly_fall_ps before | after | skew_ps before | after |
|---|---|---|---|---|---|---|
| tt | 12.86 | 12.865 | -57.95 | -57.95 | -3.255 | -3.25 |
| ss_hot | 24.085 | 24.09 | -91.66 | -91.655 | -5.34 | -5.34 |
| ss_cold | 27.255 | 27.25 | -91.74 | -91.745 | -7.585 | -7.59 |
| ff_cold | 7.21 | 7.215 | -32.8 | -32.785 | -2.965 | -2.96 |
| ff_hot | 7.29 | 7.29 | -32.575 | -32.575 | -1.89 | -1.885 |
| sf | 14.675 | 14.68 | -36.4 | -36.385 | -2.445 | -2.44 |
| fs | 10.88 | 10.88 | -76.78 | -76.775 | -4.185 | -4.18 |

The clk_skew row, adcsf_clk_duty.skew_ps in ps:

| corner | 40 % before | after | 50 % before | after | 60 % before | after |
|---|---|---|---|---|---|---|
| tt | -3.3425 | -3.34 | -3.3375 | -3.335 | -3.3425 | -3.34 |
| ss_hot | -5.4125 | -5.41 | -5.4225 | -5.42 | -5.5125 | -5.505 |
| ss_cold | -7.6575 | -7.65 | -7.66 | -7.655 | -7.7 | -7.695 |
| ff_cold | -3.0575 | -3.055 | -3.055 | -3.05 | -3.05 | -3.045 |
| ff_hot | -2.035 | -2.035 | -2.005 | -2.005 | -1.98 | -1.975 |
| sf | -2.51 | -2.505 | -2.5 | -2.495 | -2.5025 | -2.495 |
| fs | -4.305 | -4.3 | -4.3 | -4.295 | -4.3075 | -4.305 |

The ckq_duty row, adcsf_clk_duty.ckq_duty_pct in %:

| corner | 40 % before | after | 60 % before | after |
|---|---|---|---|---|
| tt | 49.2221 | 49.2221 | 49.2199 | 49.2199 |
| ss_hot | 48.915 | 48.9118 | 48.9115 | 48.9069 |
| ss_cold | 49.0274 | 49.0218 | 49.0215 | 49.0164 |
| ff_cold | 49.5499 | 49.5518 | 49.549 | 49.5508 |
| ff_hot | 49.5843 | 49.5866 | 49.5831 | 49.5854 |
| sf | 49.7836 | 49.7821 | 49.7816 | 49.7801 |
| fs | 48.7585 | 48.7581 | 48.7562 | 48.7558 |

rst_alignment gave 1 at every corner and toggle_ok 1 at ss_cold in the 296 MHz mode, before and after.

The clk_idd row, adcsf_clk_duty.idd_ma at 50 % duty, with the flash's charge that the new bench measured and the current that benches/adcsf_clk.sp prints with the extracted loads:

| corner | before (453 fF), mA | after, mA | flash load, fF | adcsf_clk.sp after, mA |
|---|---|---|---|---|
| tt | 0.403777 | 0.40351 | 452.455 | 0.403417 |
| ss_hot | 0.359858 | 0.357636 | 440.055 | 0.357598 |
| ss_cold | 0.35903 | 0.356414 | 437.585 | 0.356315 |
| ff_cold | 0.450843 | 0.452383 | 461.869 | 0.451934 |
| ff_hot | 0.462312 | 0.464266 | 464.07 | 0.463963 |
| sf | 0.404045 | 0.403449 | 450.601 | 0.403406 |
| fs | 0.40348 | 0.403549 | 454.348 | 0.40337 |

This is the one figure that moved by more than its resolution: by 1.5 to 2.6 uA at ss_hot, ss_cold, ff_cold and ff_hot.
The old capacitor was the flash's load at tt, and at those four corners the flash's load is 9 to 16 fF away from it.
The new current agrees with the extracted loads of benches/adcsf_clk.sp within 0.45 uA at every corner, the old one was up to 2.6 uA off (ss_cold).
The worst corner, ff_hot, now reads 0.464 mA in place of 0.462 mA; the row stays unmet as signoff/pending says.

benches/clk_loads.sp before (9 ns, 1 ns window from 7.7 ns) and after, in fF:

| corner | flash_ff before | after | drive_ff before | after |
|---|---|---|---|---|
| tt | 453.03 | 452.455 | 173.94 | 173.81 |
| ss_hot | 439.833 | 440.055 | 170.92 | 171.069 |
| ss_cold | 437.231 | 437.585 | 171.068 | 171.351 |
| ff_cold | 462.526 | 461.869 | 176.993 | 176.752 |
| ff_hot | 464.864 | 464.07 | 176.469 | 176.255 |
| sf | 451.17 | 450.601 | 174.076 | 173.944 |
| fs | 454.945 | 454.348 | 173.841 | 173.704 |

In the 296 MHz mode at ss_cold the flash takes 435.461 fF.

## The capacitor against the extracted flash

benches/flash_load_check.py compared the after run of adcsf_clk_duty with adcsf_clk_duty_flash at all 22 points and found no figure outside its resolution (exit 0).
The largest differences at each corner, over the three duty cycles:

| corner | skew, ps | CKQ duty, % | current, uA | rst_edge, toggle_ok |
|---|---|---|---|---|
| tt | 0.005 | 0.0095 | 0.025 | equal |
| ss_hot | 0.005 | 0.0131 | 0.061 | equal |
| ss_cold | 0.01 | 0.0084 | 0.009 | equal |
| ff_cold | 0.01 | 0.0024 | 0.313 | equal |
| ff_hot | 0.01 | 0.0172 | 0.162 | equal |
| sf | 0.01 | 0.0389 | 0.072 | equal |
| fs | 0.01 | 0.0528 | 0.06 | equal |

## Run times

Summed and longest wall time of the runs of each bench, from the files that each run wrote; the duty bench's runs include the wait for their corner's flash measurement, so its simulations are given too.

| bench | runs | before, sum | before, longest | after, sum | after, longest | minutes before | minutes after |
|---|---|---|---|---|---|---|---|
| adcsf_clk_duty | 22 | 45.5 min | 2.64 min | 23.6 min (simulations 19.1 min, of which 8 flash measurements 5.7 min) | 1.54 min | 5 | 15 |
| adcsf_clk | 7 | 36.7 min | 6.10 min | 22.7 min | 4.14 min | 20 | 21 |
| dff | 7 | 7.1 min | 1.20 min | 7.0 min | 1.09 min | 5 | 9 |
| dac_drive | 7 | 0.9 min | 0.15 min | 1.4 min | 0.23 min | 3 | 3 |
| gates | 7 | 0.3 min | 0.05 min | 0.2 min | 0.04 min | 2 | 2 |
| clk_loads (no row) | 7 | 7.8 min | 1.19 min | 6.5 min | 1.12 min | 5 | 6 |
| adcsf_clk_duty_flash (no row) | 22 | | | 54.9 min | 3.71 min | | 20 |

The fault's check also ran a clean pass of the spec with `-j 8` while the other workers loaded the machine; its longest runs were 3.93 min (adcsf_clk), 2.54 min (adcsf_clk_duty) and 1.70 min (dff).
The fault divider_unaligned itself took 7 runs of up to 2.95 min (20.3 minutes summed, half of it the flash measurements), and rst_alignment read -1 at all 7 corners, so the fault is caught.
Each bench's minutes are now at least five times the longest of all these runs.

The summed times of dff and dac_drive rose or fell with the machine's load, so single runs at tt were timed one after another, with a load average of 1 to 8 (user seconds):

| deck at tt | before, s | after, s |
|---|---|---|
| dff | 68.1 | 56.9 |
| adcsf_clk_duty at 50 % | 149.9 | 51.1 |
| adcsf_clk_duty at 40 % | 129.3 | 29.2 |
| the flash measurement, once a corner | | 46.0 |
| adcsf_clk | 213.9 | 116.6 |

## Tried and not kept

These were ngspice runs of the decks by hand on the extracted netlists of the before and after runs, at the corners named.

| trial | result |
|---|---|
| time step 40 ps in adcsf_clk_duty | current 2.8 uA high at ff_hot, skew 0.78 ps off |
| time step 100 ps in adcsf_clk_duty | skew 5.6 ps off at tt, and about as long a run under the load of the time |
| time step 40 ps in adcsf_clk | matched delay 1.5 ps (tt) and 2.5 ps (ss_cold) low |
| the measured capacitor in place of the flash in adcsf_clk | matched delay 15.7 ps (tt) and 22.3 ps (ss_cold) low, so the bench keeps the extracted flash |
| flash load measured at a 2 ns period | 446 to 448 fF in place of 453 fF at tt, so the measurement runs at the bench's clock |
| D starting high in adcsf_clk | the first switching is off whichever its direction, so the run cannot end sooner |

## Open

- The check against the extracted flash costs about 55 core-minutes and runs only when asked for; it should be run again once the redrawn flash is in.
- The flash measurement is repeated in the fault's run, where rst_alignment does not need it (about 10 minutes of the fault's 20 here).
- The reason of logic:spec:clk_idd in signoff/pending still quotes 0.462 mA at ff_hot and 0.359 mA at ss_cold from the 453 fF capacitor.

## After the review in main

The runner benches/adcsf_clk_duty.py and its check benches/flash_load_check.py were taken out again in main on 2026-12-21: the project keeps its benches as ngspice decks and its bench scripts out of Python. With the fixed capacitor of the channel comparators' flash (453 fF at tt, 9 to 16 fF off at four corners) only the current moved beyond its resolution, by up to 2.6 uA, and that row misses by twice its limit.
The duty deck carries the flash as a fixed capacitor once more, now the redrawn flash's 164 fF at tt, and benches/adcsf_clk.sp with the extracted flash stays the cross-check at 50 % duty.
The other changes above stay.
