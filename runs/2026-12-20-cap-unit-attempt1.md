# Record: cap_unit_value, attempt 1 of 3 (the product as drawn)

- Row: primitives cap_unit_value, 5 x 5 um cap_cmim unit, limit 33.9 to 42.9 fF (the model's area and side wall, 34.54-42.06 fF, +-2 %).
- Command: `make gen && signoff run signoff/primitives.toml`
- Commit: 01f6833 (clean tree); date 2026-12-20.
- Layout: one Metal5 sheet under the array; each unit's TopMetal1 (the kit generator's, 0.2 um inside the MIM) with a TopMetal2 strap piece and TopVia2.
- Result: 43.93 fF at ss_hot, 43.91 fF at ss_cold: missed by 1.0 fF; 40.17 fF at tt.
- Extraction: 1.70 fF of wiring between the unit's top (TA) and BOT; 0.41 fF between TA and TB.
- Analysis: the wiring is the fringe from the TopMetal1 plate's edges down to the Metal5 under the MIM's rim; MIM.c asks Metal5 to enclose the MIM by 0.6 um, and the generator puts TopMetal1 0.2 um inside the MIM, so every drawable unit keeps that rim.
