# CI budget

CI (`.ci/run`, which calls `make test`) must end within 60 minutes.
It runs the unit tests, the generators and `signoff run` on each configuration in turn, and signoff runs a bench's corners and samples side by side, one ngspice thread each.
The machine that CI runs on here has 8 cores (nproc).

## Time per configuration

The figures come from `bash .ci/run` in a clean clone of 7b899a7 on 2026-12-21, with an empty HOME, on this 8-core machine with no other simulation running.
The whole run took 22.4 minutes of wall time and 113 core-minutes in the parts of the table below.
Wall and core time (user + sys) of each part are the lines that `make test` prints through GNU time; the times of the checks are signoff's own.

| part | wall minutes | core-minutes | of which (wall) |
|---|---|---|---|
| unit tests (pytest) | 4.9 | 9.2 | |
| signoff/primitives.toml | 1.6 | 11.4 | spec 1.3, faults 0.3, DRC, LVS and extraction 0.3 |
| signoff/ota.toml | 6.7 | 36.9 | spec 3.6, faults 3.1, DRC, LVS and extraction 0.5 |
| signoff/comparator.toml | 3.5 | 22.7 | spec 2.5, faults 0.9, DRC, LVS and extraction 0.3 |
| signoff/logic.toml | 4.8 | 32.7 | spec 3.9, faults 0.9, DRC, LVS and extraction 0.4 |
| signoff/adcsf.toml | under 0.1 | under 0.1 | nothing of the modulator is built yet |

The rest of the run (about 0.9 minutes) is the three builds of the layouts that `make test` asks for and the venv.
Signoff runs some checks of a configuration side by side, so the parts under "of which" add up to a little more than its wall minutes.

The comparator and logic configurations together take 8.3 minutes, against 25.1 in the clean run of ac615d5 (7.0 and 18.1), whose 27 minutes of a loaded CI run set the target of half, 13.5 minutes.
The comparator's share fell with the compact latch, whose extraction simulates faster, and with cheaper benches (runs/2026-12-21-comparator-bench-cost.md); the logic's with shorter runs of the clock benches and the redrawn flash as their load (runs/2026-12-21-logic-bench-cost.md).
The whole run took 41.5 minutes and 240 core-minutes at ac615d5.

## Time-outs

Each bench's `minutes` is at least five times its slowest run measured in the run records above, which were timed on a machine that other simulations shared, so they are upper bounds of the idle times.

| configuration | bench | slowest run | minutes |
|---|---|---|---|
| comparator | comparator | 45.8 s | 4 |
| comparator | comparator_kick | 6.0 s | 1 |
| comparator | flash | 75 s | 7 |
| comparator | flash_cin | 10.5 s | 2 |
| logic | adcsf_clk_duty | 2.95 min, in a fault run beside eight others | 15 |
| logic | adcsf_clk | 4.14 min | 21 |
| logic | dff | 1.70 min, in a fault run beside eight others | 9 |
| logic | clk_loads | 1.12 min | 6 |

The flash_cin figure is its ss_hot run on the extraction of e830c8a, timed with ngspice -b outside signoff while this CI ran beside it.
The flash's full form (`--at full=1`, a bisection of every threshold) takes about 3 minutes a corner and is run for the datasheet outside CI.

## Still to measure

The wall time of one modulator clock period on the schematic netlist, which the end of Release 2 asks for, is not measured yet (signoff/pending, fanloop:doc:ci_budget).
