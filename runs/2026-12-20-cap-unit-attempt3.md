# Record: cap_unit_value, attempt 3 of 3 (no TopMetal2 on a one-row group)

- Row: primitives cap_unit_value, limit 33.9 to 42.9 fF.
- Change, on a copy of commit 01f6833 (not adopted): a group of one row keeps its port on its TopMetal1 plate; no TopVia2 and no TopMetal2 piece (magic/prim/cap_array.tcl, the strap loop).
- Command: `FL_CELLS=cap_array_u5_1x2_AB magic ... magic/gen.tcl`, then `signoff sim signoff/primitives.toml cap_pair --corner ss_hot --samples 0`; date 2026-12-20.
- Result: 43.63 fF at ss_hot (attempt 1: 43.93 fF): 0.30 fF less, still 0.73 fF over; the best figure of the three.
- Not adopted: ports would sit on two metals across the sweep for 0.7 % of a unit.
- Conclusion of the three: the unit with its top connection stays 1.3-1.7 fF over the model's MIM alone at every drawable geometry tried; the row's limit, from the MIM alone, is out of reach as written. The limit is not eased; the row stays open.
