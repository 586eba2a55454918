# CI budget

CI (`.ci/run`, which calls `make test`) must end within 60 minutes.
It runs the unit tests, the generators and `signoff run` on each configuration in turn, and signoff runs a bench's corners and samples side by side, one ngspice thread each.
The machine that CI runs on here has 8 cores (nproc).

## Time per configuration

| part | minutes | measured in |
|---|---|---|
| unit tests (pytest) | 5.9 | `.ci/run` in a clean clone of 0b31cc2, 2026-12-21 |
| signoff/primitives.toml | 4.3 | the same run (DRC 21 s, LVS 10 s, extraction 12 s, spec 103 s, faults 109 s) |
| signoff/ota.toml | about 23 | the whole CI run of 0b31cc2 (2125 s) less the other parts; not timed alone |
| signoff/comparator.toml | 10.8 | `signoff run signoff/comparator.toml` on 2026-12-21, on the working tree of the commit that adds it (spec 7.4 min, faults 3.4 min) |
| signoff/adcsf.toml | under 1 | nothing of the modulator is built yet |

The comparator configuration's largest parts are the offset row's 60 seeds and the flash's threshold check (up to 14 transients of the extracted flash at each of the 7 corners).
The flash's full form (`--at full=1`, a bisection of every threshold) takes about 8 minutes a corner and is run by hand for the datasheet, not in CI.

## Still to measure

The wall time of one modulator clock period on the schematic netlist, which the end of Release 2 asks for, is not measured yet (signoff/pending, fanloop:doc:ci_budget).
