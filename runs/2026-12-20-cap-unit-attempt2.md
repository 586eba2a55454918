# Record: cap_unit_value, attempt 2 of 3 (no Metal5 sheet)

- Row: primitives cap_unit_value, limit 33.9 to 42.9 fF.
- Change, on a copy of commit 01f6833 (not adopted): the Metal5 sheet replaced by the kit's plate of each unit, 2 um bridges between neighbours, and the outer band for TopVia1 (magic/prim/cap_array.tcl, the sheet's fl::rect metal5).
- Command: `FL_CELLS=cap_array_u5_1x2_AB magic ... magic/gen.tcl`, then `signoff sim signoff/primitives.toml cap_pair --corner ss_hot --samples 0`; date 2026-12-20.
- Result: 43.83 fF at ss_hot (attempt 1: 43.93 fF): 0.10 fF less, still 0.93 fF over.
- Reading: the sheet between the plates was 0.6 um wide strips; the rim under the plate edges stays, as MIM.c needs it.
