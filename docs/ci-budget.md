# CI budget

CI (`.ci/run`, which calls `make test`) must end within 60 minutes.
It runs the unit tests, the generators and `signoff run` on each configuration in turn, and signoff runs a bench's corners and samples side by side, one ngspice thread each.
The machine that CI runs on here has 8 cores (nproc).

## Time per configuration

The figures come from `bash .ci/run` in a clean clone of ac615d5 on 2026-12-21, with an empty HOME, on this 8-core machine with nothing else running.
The whole run took 41.5 minutes of wall time and 240 core-minutes.
Wall and core time (user + sys) of each part are the lines that `make test` prints through GNU time; the times of the checks are signoff's own.

| part | wall minutes | core-minutes | of which (wall) |
|---|---|---|---|
| unit tests (pytest) | 4.8 | 9.4 | |
| signoff/primitives.toml | 2.4 | 16.3 | spec 2.0, faults 0.5, DRC, LVS and extraction 0.6 |
| signoff/ota.toml | 8.0 | 44.1 | spec 4.7, faults 3.3, DRC, LVS and extraction 0.9 |
| signoff/comparator.toml | 7.0 | 46.6 | spec 4.5, faults 2.5, DRC, LVS and extraction 0.5 |
| signoff/logic.toml | 18.1 | 122.7 | spec 14.8, faults 3.3, DRC, LVS and extraction 0.6 |
| signoff/adcsf.toml | under 0.1 | under 0.1 | nothing of the modulator is built yet |

The rest of the run (about 1.1 minutes) is the three builds of the layouts that `make test` asks for and the venv.
The layout-check tests and the primitives' layout faults build the primitives alone (`make prim`), which takes Magic about 3 s in place of 35 s for everything; in the clean run of 342857c the unit tests took 5.2 minutes and the primitives configuration 3.4.

The ota configuration took 19.5 minutes in the CI run of 4d6a19a; its ota1 benches now start Newton from each supply's operating point (docs/datasheets/ota.md), so no operating point falls back to ngspice's slow transient.
The logic configuration's largest parts are benches/adcsf_clk.sp with the extracted flash and seven dac_drive gates (about 5 minutes of one core a corner) and the 22 runs of benches/adcsf_clk_duty.sp (the three duty cycles at every corner and the 296 MHz mode).

Signoff runs some checks of a configuration side by side, so the parts under "of which" add up to a little more than its wall minutes.

The comparator configuration's largest parts are the offset row's 60 seeds and the flash's threshold check (up to 14 transients of the extracted flash at each of the 7 corners).
The flash's full form (`--at full=1`, a bisection of every threshold) takes about 8 minutes a corner and is run for the datasheet outside CI.

## Still to measure

The wall time of one modulator clock period on the schematic netlist, which the end of Release 2 asks for, is not measured yet (signoff/pending, fanloop:doc:ci_budget).
