# CI budget

CI (`.ci/run`, which calls `make test`) must end within 60 minutes.
It runs the unit tests, the generators and `signoff run` on each configuration in turn, and signoff runs a bench's corners and samples side by side, one ngspice thread each.
The machine that CI runs on here has 8 cores (nproc).

## Time per configuration

The figures are the check times that `.ci/run` printed in a clean clone of 342857c on 2026-12-21; the whole run took 41.9 minutes.

| part | minutes | of which |
|---|---|---|
| unit tests (pytest) | 5.2 | |
| signoff/primitives.toml | 3.4 | spec 1.3, faults 1.8, DRC, LVS and extraction 0.4 |
| signoff/ota.toml | 7.7 | spec 3.3, faults 3.8, DRC, LVS and extraction 0.6 |
| signoff/comparator.toml | 8.9 | spec 5.8, faults 2.5, DRC, LVS and extraction 0.6 |
| signoff/logic.toml | 17.9 | spec 13.8, faults 3.3, DRC, LVS and extraction 0.7 |
| signoff/adcsf.toml | under 0.1 | nothing of the modulator is built yet |

The ota configuration took 19.5 minutes in the CI run of 4d6a19a; its ota1 benches now start Newton from each supply's operating point (docs/datasheets/ota.md), so no operating point falls back to ngspice's slow transient.
The logic configuration's largest parts are benches/adcsf_clk.sp with the extracted flash and seven dac_drive gates (about 5 minutes of one core a corner) and the 22 runs of benches/adcsf_clk_duty.sp (the three duty cycles at every corner and the 296 MHz mode).

A configuration's minutes are the sum of its checks' times, and signoff runs some checks side by side, so the parts add up to a little more than the whole run.

The comparator configuration's largest parts are the offset row's 60 seeds and the flash's threshold check (up to 14 transients of the extracted flash at each of the 7 corners).
The flash's full form (`--at full=1`, a bisection of every threshold) takes about 8 minutes a corner and is run by hand for the datasheet, not in CI.

## Still to measure

The wall time of one modulator clock period on the schematic netlist, which the end of Release 2 asks for, is not measured yet (signoff/pending, fanloop:doc:ci_budget).
