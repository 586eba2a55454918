res_array: unit resistance and unit matching of the rppd ladder array
* The array under test: res_array_s_w2_l20_n8 (8 units of 2/20 um in series).
* vdd/2 across PLUS-MINUS (about 25 uA), B at 0 V.
*   r_unit_ohm  total resistance / 8, Ohm (each unit: body, both contacts and its share of wiring)
*   dr_pct      (R1 - R2) / mean / sqrt(2) for units 1 and 2, %: its sigma over samples is the unit's
Vp plus 0 {vdd / 2}
Xdut plus 0 0 res_array_s_w2_l20_n8
.control
set num_threads=1
op
let i0 = abs(i(vp))
let r_unit_ohm = v(plus) / i0 / 8
let r1 = (v(plus) - v(xdut.n1)) / i0
let r2 = (v(xdut.n1) - v(xdut.n2)) / i0
let dr_pct = 100 * (r1 - r2) / ((r1 + r2) / 2) / sqrt(2)
echo "r_unit_ohm = $&r_unit_ohm"
echo "dr_pct = $&dr_pct"
.endc
.end
