# Run: comparator bench preset and cost, 2026-12-21

## What was run

The benches of signoff/comparator.toml were run on 2026-12-21 with `signoff sim signoff/comparator.toml BENCH -j 3 --out build/...` on the C extraction that `make gen` builds from the generators of 2accb23, which these changes leave as they were.
The figures before are those of the benches of 2accb23.
The comparator figures after are those of commit faef08a (the new preset) and of commit c5f5c44 (the cheaper runs); the kickback and flash figures after are those of c5f5c44.
The comparator bench ran at the 7 corners and both thresholds (14 runs), and with the 60 mismatch samples where this report says so; the other two benches ran at the 7 corners.

The machine was shared with two other workers, and its load average, read now and then, was between 1 and 12 during these runs, higher for the runs after than for those before.
The times below are therefore upper bounds of what the runs take on an idle machine.
`signoff sim` does not print each run's time, so a run's time here is the time from the writing of its deck (run.sp) to the last writing of its log (run.log) in build/.../spec/BENCH/RUN/.

## The decision runs' preset

The decision rows need the output latch set the other way before the CK edge.
The old bench set it with 1 mA into Q and QB until 0.5 ns, which pulled Q below ground and QB above VDD.
The new bench lets the circuit set it by a decision of the other sense: the input lies 10 mV the other way at the CK edge at 1 ns, steps to its value at 2.5 ns, and the next edge at 7.76 ns is the one measured.
Switches to the rails (10 Ohm) hold Q and QB in that state until 4.95 ns, because the latch's own swing from its balance point in that first decision takes Q or QB 96 to 109 mV under ground at tt, ss_hot, sf and fs.
Q and QB must stay within 50 mV of the rails up to the measured edge, or the bench prints no decision figure.

Switches alone, with no decision before, would save the first clock.
They were tried first, at ss_cold and the top threshold, and gave 1.96 ns at 2 mV against 1.81 ns after a decision of the other sense, because they leave the StrongARM's tail T at its DC level.
At the measured edge T stood at 0.63 V after switches alone and at 0.31 V one clock after a decision.

The threshold also moves with the last decision.
At ss_cold and the top threshold the bisection from the latch's balance point reads -1.28 mV, while after a decision of the other sense it reads -1.48 mV for Q rising and -2.06 mV for QB rising.
With the balance point's threshold, Q never rose in the 0.1 mV runs of switches alone at 8 of the 14 corner runs.
Each sense therefore takes its own threshold, found in the same two-clock runs (8 halvings of the balance threshold plus or minus 3 mV).

| preset, at ss_cold and the top threshold | tdec2_ns | tdec01_ns |
|---|---|---|
| 1 mA into Q and QB until 0.5 ns, threshold at the balance point (old bench) | 1.908 | 2.443 |
| switches alone, threshold at the balance point | 2.004 | not measured |
| switches alone, each sense's threshold after switches | 1.963 | 2.899 |
| decision of the other sense 3 mV away, each sense's threshold found that way | 1.810 | 2.832 |
| decision of the other sense 10 mV away, no switches (all corners, faef08a less its switches) | 1.812 | 2.808 |
| the bench of faef08a: the same with switches on Q and QB until 4.95 ns | 1.813 | 2.825 |

The second and fifth rows came from `signoff sim` runs of working-tree benches, the third and fourth from working-tree decks run by ngspice at that corner alone; none of them was committed.

## What each change costs and keeps

The resolution taken for each row is 1 % of its limit: 12 ps for tdec2_ns, 30 ps for tdec01_ns, 0.6 uA for idd_ua, 0.03 mV for kick_mv and 6 uA for the flash's idd_ua.
For vos_mv it is the bisection step, 48 mV / 2^11 = 0.023 mV, and for thr_ok the figure itself.

| bench | change | largest change of a figure over the corners |
|---|---|---|
| comparator | offset bisection over +-24 mV in 11 halvings in place of +-48 mV in 12, the same step; a bracket end runs only if the halvings never moved off it | vos_mv equal at all 14 corner runs; 59 of the 60 samples equal and one 0.023 mV away; sigma 4.7511 to 4.7513 mV |
| comparator | decision runs at a 10 ps step in place of 5 ps | tdec2_ns 0.6 ps, tdec01_ns 12.2 ps (ff_hot) |
| comparator | supply-current run at a 40 ps step in place of 20 ps | idd_ua 0.17 uA |
| comparator_kick | one clock (2nd to 3rd CK rising edge) in place of three, 10 ps step in place of 2 ps | kick_mv 0.006 mV |
| flash | operating points by source stepping, threshold and current runs at 100 ps in place of 50 ps | thr_ok 1 at every corner before and after; idd_ua 1.6 uA; the seven threshold errors of full = 1 at tt unchanged (table below) |

A threshold between 24 and 48 mV from vref would now fail the bracket in place of giving a figure; the 60 seeds span -13.8 to 7.7 mV and the corners -1.2 to -6.3 mV.
Some cheaper settings were tried and not taken.
The threshold runs at 100 ps moved a threshold by one step at ff_hot, the supply-current run at 100 ps moved idd_ua by 1.3 uA at ff_hot, and source stepping in the comparator moved vos_mv by 3.5 mV at ff_hot, because its latches found another operating point.
A 2 ps step gave decision times within 6 ps of those at 10 ps at ss_cold and ff_hot.

Two changes of figure come with the new preset and are no cost change: the decision times themselves, and vos_mv at ff_cold and the middle threshold, which moved by one bisection step (-3.668 to -3.645 mV) when the preset's sources were added.

## Figures before and after

Comparator decision times in ns, from the old bench, from faef08a (new preset, old steps) and from c5f5c44:

| corner, vref | tdec2_ns old preset | new preset, 5 ps | new preset, 10 ps | tdec01_ns old preset | new preset, 5 ps | new preset, 10 ps |
|---|---|---|---|---|---|---|
| tt, 0 V | 0.7680 | 0.7701 | 0.7696 | 0.8957 | 1.0604 | 1.0630 |
| tt, 0.514 V | 0.8136 | 0.8111 | 0.8106 | 0.9498 | 1.1218 | 1.1183 |
| ss_hot, 0 V | 1.4588 | 1.4750 | 1.4745 | 1.6561 | 2.1459 | 2.1415 |
| ss_hot, 0.514 V | 1.6627 | 1.6375 | 1.6369 | 1.9004 | 2.3211 | 2.3171 |
| ss_cold, 0 V | 1.5686 | 1.5574 | 1.5569 | 2.0359 | 2.6483 | 2.6446 |
| ss_cold, 0.514 V | 1.9084 | 1.8129 | 1.8123 | 2.4426 | 2.8247 | 2.8269 |
| ff_cold, 0 V | 0.4759 | 0.4716 | 0.4710 | 0.5802 | 0.7077 | 0.7130 |
| ff_cold, 0.514 V | 0.4936 | 0.4866 | 0.4860 | 0.6075 | 0.6852 | 0.6863 |
| ff_hot, 0 V | 0.5147 | 0.5145 | 0.5140 | 0.6069 | 0.8042 | 0.7924 |
| ff_hot, 0.514 V | 0.5310 | 0.5280 | 0.5274 | 0.6373 | 0.7972 | 0.7850 |
| sf, 0 V | 0.7797 | 0.7705 | 0.7700 | 0.9356 | 1.0468 | 1.0491 |
| sf, 0.514 V | 0.8323 | 0.8140 | 0.8136 | 1.0144 | 1.1270 | 1.1232 |
| fs, 0 V | 0.7569 | 0.7686 | 0.7681 | 0.8678 | 1.0700 | 1.0724 |
| fs, 0.514 V | 0.7956 | 0.8060 | 0.8055 | 0.9063 | 1.1099 | 1.1058 |

Comparator threshold and supply current, from faef08a (20 ps) and c5f5c44 (40 ps):

| corner, vref | vos_mv faef08a | vos_mv c5f5c44 | idd_ua, 20 ps | idd_ua, 40 ps |
|---|---|---|---|---|
| tt, 0 V | -3.0117 | -3.0117 | 69.72 | 69.59 |
| tt, 0.514 V | -3.1992 | -3.1992 | 72.15 | 72.04 |
| ss_hot, 0 V | -2.1211 | -2.1211 | 63.56 | 63.41 |
| ss_hot, 0.514 V | -2.4258 | -2.4258 | 65.64 | 65.47 |
| ss_cold, 0 V | -1.2305 | -1.2305 | 60.18 | 60.04 |
| ss_cold, 0.514 V | -1.2773 | -1.2773 | 62.69 | 62.55 |
| ff_cold, 0 V | -3.6445 | -3.6445 | 75.77 | 75.84 |
| ff_cold, 0.514 V | -3.9258 | -3.9258 | 78.59 | 78.58 |
| ff_hot, 0 V | -5.6602 | -5.6602 | 81.32 | 81.23 |
| ff_hot, 0.514 V | -6.2695 | -6.2695 | 83.71 | 83.70 |
| sf, 0 V | -3.0352 | -3.0352 | 69.01 | 68.91 |
| sf, 0.514 V | -3.2461 | -3.2461 | 71.46 | 71.35 |
| fs, 0 V | -2.9883 | -2.9883 | 70.36 | 70.22 |
| fs, 0.514 V | -3.1289 | -3.1289 | 72.78 | 72.65 |

The offset row reads 4.7511 mV before and 4.7513 mV after (sigma of the 60 samples at tt).

Kickback in mV:

| corner | vref 0, before | after | vref 0.514, before | after |
|---|---|---|---|---|
| tt | 1.2245 | 1.2210 | 1.3990 | 1.3949 |
| ss_hot | 1.1593 | 1.1569 | 1.4166 | 1.4132 |
| ss_cold | 1.1848 | 1.1818 | 1.3512 | 1.3476 |
| ff_cold | 1.2226 | 1.2175 | 1.3978 | 1.3919 |
| ff_hot | 1.2186 | 1.2145 | 1.3941 | 1.3894 |
| sf | 1.1846 | 1.1810 | 1.3497 | 1.3455 |
| fs | 1.2609 | 1.2573 | 1.4459 | 1.4417 |

Flash:

| corner | thr_ok before | after | idd_ua before | after |
|---|---|---|---|---|
| tt | 1 | 1 | 549.19 | 549.12 |
| ss_hot | 1 | 1 | 507.96 | 508.02 |
| ss_cold | 1 | 1 | 414.23 | 413.69 |
| ff_cold | 1 | 1 | 611.09 | 609.88 |
| ff_hot | 1 | 1 | 617.98 | 618.28 |
| sf | 1 | 1 | 547.03 | 548.60 |
| fs | 1 | 1 | 556.04 | 557.05 |

The flash's thresholds with full = 1 at tt (7 halvings each, step 0.16 mV) came out the same to the last digit before and after.
Before, the deck that `signoff sim` wrote for the tt run of 2accb23 was run by ngspice with full = 1 added (660 s); after, `signoff sim signoff/comparator.toml flash --corner tt --at full=1` ran it (231 s).

| comparator | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| threshold error, mV, before and after | -3.360 | -3.828 | -3.984 | -2.891 | -2.578 | -2.579 | -2.891 |

## Run times

| bench | commit | runs | slowest run | all runs |
|---|---|---|---|---|
| comparator | 2accb23 | 74 | 19.9 s | 611 s |
| comparator | faef08a | 14 corner runs | 56.1 s | 632 s |
| comparator | c5f5c44 | 74 | 45.8 s | 940 s, of which 538 s the corner runs |
| comparator_kick | 2accb23 | 14 | 29.7 s | 390 s |
| comparator_kick | c5f5c44 | 14 | 6.0 s | 74 s |
| flash | 2accb23 | 7 | 169 s | 902 s |
| flash | c5f5c44 | 7 | 75 s | 446 s |

The 60 offset samples took 6.3 s each on average before and 6.7 s after, with 11 transients in place of 14, on a machine more loaded for the latter run.
The comparator bench as a whole costs more than before, because its decision runs now simulate two clocks and find each sense's threshold in the same way.

## Time-outs

Each bench's `minutes` in signoff/comparator.toml is at least five times its slowest run at c5f5c44.

| bench | slowest run | minutes before | minutes after |
|---|---|---|---|
| comparator | 45.8 s | 5 | 4 |
| comparator_kick | 6.0 s | 2 | 1 |
| flash | 75 s | 15 | 7 |

## Faults

`signoff run signoff/comparator.toml --only faults` on commit 4ab4028 passed both faults in 404 s.
Under preamp_bypassed the kickback row read 8.37 to 9.27 mV against its limit of 3 mV, and under comp_pair_missized thr_ok read 0 at every corner.
The whole sign-off of signoff/comparator.toml was not run.

## Bracket after the compact latch

The runs above used the channel-drawn comparator of commit 2accb23.
On the compact latch (the layout of commit 307c535) the bench's balance threshold at ff_hot, middle threshold, read -3.0 mV while both senses' thresholds after a decision of the other sense lay above -0.02 mV, outside the bracket of 3 mV, so the bench refused the decision rows there (`signoff run signoff/comparator.toml` on 2026-12-21 at commit cfe6f43, which merged faef08a).
The bracket is now 6 mV either side in 9 halvings, the same step of 0.023 mV.
