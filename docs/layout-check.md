# Layout check

checks/layout_check.py reads the GDS of a primitive with KLayout and fails a cell whose matching or guard ring is broken in a way that DRC and LVS do not see.
It prints one line a file, `CELL: PASS` or `CELL: FAIL:` with its messages, and `make check-layout` runs it on every primitive of the build.
It exits with 0 when every cell passes, 1 when one fails and 2 when a file cannot be checked at all (missing, garbled, of an unknown kind, or lacking the labels, gates, resistor bodies or MIM units that its rules read).
An undecided cell is never a pass.

## Rules
The top cell's name picks the rules.

| prefix | sides | rules |
|---|---|---|
| diffpair_cc_ | gate on G1 or G2, equal gate area | ring, dummies, common centroid |
| mirror_cas_ | a source or drain on XR (reference) or XO (output) | ring, dummies, common centroid |
| dac_unit_ | gate on SWP or SWN in the switch row, equal gate area | ring, dummies, common centroid |
| res_array_ | none | ring, dummy units, EXTBlock |
| cap_array_ | none | unit grid, dummy ring of units |

- Guard ring: the tap diffusion is one closed ring around every gate or resistor body, of the kind that the gates need (ntap in the n-well for pmos, ptap for nmos and resistors), covered by Metal1 and contacted. Every point of a tap lies within 0.5 um of a contact on the same tap in x and in y, so a leg without contacts fails even where the ring's other legs carry them. The clean cells reach 0.18 um at most.
- Dummies: every row of fingers or resistor units begins and ends with a dummy on net B and holds no other. An end dummy sits at the row's finger pitch within 0.05 um and has the row's gate size within 0.005 um.
- Common centroid: every inner finger of a sided row belongs to one side, and the side centroids agree within 0.01 um in x in every row and in x and y over the cell.
- EXTBlock covers every rppd body.
- Unit grid: the grid's pitch is the commonest step between MIM unit centres. A unit off that lattice, or in an outermost column or row that holds units at fewer than half of its positions, is reported as off the grid and left out of the grid. A ring column or row that has lost more than half of its units therefore reads as units off the grid, beside a ring of active units, which still fails the cell but names the fault wrongly (a listed miss). The grid's outer ring holds only dummies (top plate on the Metal5 sheet's net BOT), and inside it there is no hole, no plate on no net, no plate shorted to BOT, and at least one unit on a T net.

## Faults
Each of these patches of tests/faults removes one property from a copy of the generators, and the primitives configuration runs them as faults.

| fault | the check reports |
|---|---|
| ring_removed | guard ring missing |
| ring_leg_uncontacted | guard ring contact reach |
| dummy_removed, mirror_dummy_removed | dummy finger missing |
| dummy_off_pitch | dummy finger off pitch |
| centroid_broken | centroid broken |
| res_dummy_removed | dummy unit missing |
| cap_dummy_ring_removed | dummy ring missing |
| cap_unit_off_grid | unit off the grid |
