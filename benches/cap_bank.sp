cap_array: step sizes of the 5-bit trim bank
* The bank under test: cap_array_u5_10x8_bank5 (bits 0-4 of 1, 2, 4, 8, 16 units,
* fixed part F of 45 units).  Every top plate at vdd/2 with the same 1 V AC,
* BOT at 0 V: each top's current over 2 pi f at 1 MHz is its capacitance to BOT.
*   bit<k>_err_pct  C(bit k) / (2^k x C(F) / 45) - 1, %
*   bank_err_pct    the largest |bit<k>_err_pct|
*   lsb_pct         C(bit 0) / C(all), %
V4 t4 0 dc {vdd / 2} ac 1
V3 t3 0 dc {vdd / 2} ac 1
V2 t2 0 dc {vdd / 2} ac 1
V1 t1 0 dc {vdd / 2} ac 1
V0 t0 0 dc {vdd / 2} ac 1
VF tf 0 dc {vdd / 2} ac 1
Xdut t4 t3 t2 t1 t0 tf 0 cap_array_u5_10x8_bank5
.control
set num_threads=1
ac lin 1 1meg 1meg
let w = 2 * pi * 1e6
let cu = abs(imag(i(vf))) / w / 45
let bit0_err_pct = 100 * (abs(imag(i(v0))) / w / (1 * cu) - 1)
let bit1_err_pct = 100 * (abs(imag(i(v1))) / w / (2 * cu) - 1)
let bit2_err_pct = 100 * (abs(imag(i(v2))) / w / (4 * cu) - 1)
let bit3_err_pct = 100 * (abs(imag(i(v3))) / w / (8 * cu) - 1)
let bit4_err_pct = 100 * (abs(imag(i(v4))) / w / (16 * cu) - 1)
let call = abs(imag(i(v0) + i(v1) + i(v2) + i(v3) + i(v4) + i(vf))) / w
let lsb_pct = 100 * abs(imag(i(v0))) / w / call
let e = vector(5)
let e[0] = abs(bit0_err_pct)
let e[1] = abs(bit1_err_pct)
let e[2] = abs(bit2_err_pct)
let e[3] = abs(bit3_err_pct)
let e[4] = abs(bit4_err_pct)
let bank_err_pct = vecmax(e)
echo "bit0_err_pct = $&bit0_err_pct"
echo "bit1_err_pct = $&bit1_err_pct"
echo "bit2_err_pct = $&bit2_err_pct"
echo "bit3_err_pct = $&bit3_err_pct"
echo "bit4_err_pct = $&bit4_err_pct"
echo "bank_err_pct = $&bank_err_pct"
echo "lsb_pct = $&lsb_pct"
.endc
.end
