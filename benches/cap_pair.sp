cap_array: unit capacitance and unit matching of the MIM pair
* The array under test: cap_array_u5_1x2_AB (two 5 x 5 um units, A and B, in a dummy ring).
* Both top plates at vdd/2 with 1 V AC; BOT at 0 V.  At 1 MHz each top's
* current over 2 pi f is its capacitance to BOT (both tops move together, so
* the A-B coupling carries no current).
*   c_unit_ff  capacitance of unit A, fF
*   dc_pct     (CA - CB) / mean / sqrt(2), %: its sigma over samples is the unit's
Va ta 0 dc {vdd / 2} ac 1
Vb tb 0 dc {vdd / 2} ac 1
Xdut ta tb 0 cap_array_u5_1x2_AB
.control
set num_threads=1
ac lin 1 1meg 1meg
let ca = abs(imag(i(va))) / (2 * pi * 1e6)
let cb = abs(imag(i(vb))) / (2 * pi * 1e6)
let c_unit_ff = ca * 1e15
let dc_pct = 100 * (ca - cb) / ((ca + cb) / 2) / sqrt(2)
echo "c_unit_ff = $&c_unit_ff"
echo "dc_pct = $&dc_pct"
.endc
.end
