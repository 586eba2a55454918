# fanloop

Magic Tcl layout primitives for IHP SG13G2 (1.2 V CMOS), and the ADCSF1-4 modulator built from them.

- ADCSF1-4: a 3-bit continuous-time delta-sigma ADC inside the loop of a 4th-order Butterworth channel-select filter.
- Fed in current mode by a passive mixer; 10 kOhm in-band transimpedance.
- For: an RF receiver group that needs one baseband block that is TIA, channel-select filter and ADC at once.
- Specification: signoff/adcsf.limits.toml (locked copy); the plan is the project's architecture document.

## Set-up

| command | what it does |
|---|---|
| `make` | generates every layout and netlist built so far (build/) and runs their sign-off; ends with signoff's verdict lines |
| `make test` | the test command that .ci/run calls: unit tests (pytest), generators, then `signoff run` on every configuration |

Tools the project needs, on PATH:
- `signoff`: the project's sign-off (DRC, LVS, extraction, specification rows over corners and mismatch, faults). Its last line is the verdict; only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure stands in signoff/pending.
- Magic 8.3 with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, KLayout, ngspice 45, Python 3 with the packages in requirements.txt (pytest, klayout: the only ones the project imports).

## Status
- Release 1 step 1: guard_ring and diffpair_cc (6 sizes) with DRC, LVS, extraction, offset and gm rows, layout check and its faults.
- Release 1 step 2: mirror_cas (6 sizes) and dac_unit (3 sizes) with ratio, compliance, Rout, unit current, sigma and settling rows.
- Release 1 step 3: res_array (3 sizes) and cap_array (3 sizes, one a 5-bit trim bank) with value, matching and bank rows; the cap unit value row is open (out of reach as written, 3 recorded attempts).
- Release 2 step 4 (in progress): the integrator OTA (ota1, ota2, ota5) from magic/blocks/ota.tcl, schematic and layout (DRC, LVS and extraction in signoff/ota.toml), with their integrator benches and rows; several rows are unmet (signoff/pending, docs/datasheets/ota.md).
- Release 2 step 5 (in progress): the clocked comparator and the 3-bit flash from magic/blocks/comparator.tcl and flash.tcl, schematic and layout (DRC, LVS and extraction in signoff/comparator.toml), with their benches, rows and the faults preamp_bypassed and comp_pair_missized; unmet rows stand in signoff/pending (docs/datasheets/comparator.md, flash.md).
- Release 2 step 6 (in progress): own logic cells (inv_x1, inv_x4, nand2, dff_r), the DAC retiming gate dac_drive and the clock divider adcsf_clk from magic/cells/logic.tcl, each drawn as one strip of kit fingers (magic/lib/strip.tcl), with DRC, LVS and extraction in signoff/logic.toml, their benches, rows and the fault divider_unaligned; unmet rows stand in signoff/pending (docs/datasheets/logic.md, adcsf_clk.md).
- Datasheets: docs/datasheets/; run records: runs/; CI time per configuration: docs/ci-budget.md.
- Everything not built yet, and every unmet row, stands in signoff/pending; CI prints that list.

## Layout
| folder | holds |
|---|---|
| magic/lib | shared Tcl: rules, grid snapping, via stacks, ports, the MOS finger wrapper, guard_ring, the rows of fingers, the routing channel, the blocks a leaf cell is built of, the strip of a logic cell |
| magic/prim | primitive procs and the size sweep (sweep.tcl) |
| magic/blocks | leaf blocks: the OTA, the comparator and the flash |
| magic/cells | logic cells, dac_drive and adcsf_clk |
| benches | ngspice decks |
| analysis | hand calculations in Tcl (passive units, Pelgrom, DAC settling) |
| checks | layout checks (KLayout Python; docs/layout-check.md) |
| signoff | configurations, the locked limits copy, pending |
| tests | unit tests, fault patches |
| doc | design_review.rst, the table of the plan's reviews |
| docs | datasheets |
| runs | one record per run that made a published figure |
