dac_unit DAC2-5: unit mismatch and settling of the 8.57 uA and 4.29 uA units
* Two of each unit (dac_unit_8p57u: U1, U2; dac_unit_4p29u: U3, U4), each
* pair biased by its own reference branch of the same sizes (kit devices,
* source gate on the branch's drain, VBC = VBP), as benches/dac_unit.sp does
* for DAC1.  Outputs at the virtual ground, 0.6 V.  U1 and U3 are steered to
* OUTP by a 50 ps latch edge at 1 ns; U2 and U4 stay on OUTP.
*   du8_pct, du4_pct        (I1 - I2) / mean / sqrt(2) at the start, %: the sigma over samples is the unit's
*   settle8_ns, settle4_ns  edge midpoint (1.025 ns) to the last 1 % error of the OUTP current
* cdec: a capacitor from each bias line (VBP = VBC) to vdd; 1 aF, none to
* speak of, unless a row sets it (the bias line's decoupling of a DAC block).
.param vvg = 0.6
.param cdec = 1e-18
Vsup vdd 0 {vdd}
I8 vb8 0 8.57u
XS8 x18 vb8 vdd vdd sg13_lv_pmos w=2u l=5u ng=1 m=4
XC8 x28 vb8 x18 vdd sg13_lv_pmos w=4u l=1u ng=1 m=8
XW8 vb8 0 x28 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=2
Cd8 vb8 vdd {cdec}
I4 vb4 0 4.29u
Cd4 vb4 vdd {cdec}
XS4 x14 vb4 vdd vdd sg13_lv_pmos w=2u l=5u ng=1 m=2
XC4 x24 vb4 x14 vdd sg13_lv_pmos w=4u l=1u ng=1 m=4
XW4 vb4 0 x24 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=2
Vswp swp 0 pulse({vdd} 0 1n 50p 50p 10n 20n)
Vswn swn 0 pulse(0 {vdd} 1n 50p 50p 10n 20n)
Von sw_on 0 0
Voff sw_off 0 {vdd}
Vp1 p1 0 {vvg}
Vn1 n1 0 {vvg}
Vp2 p2 0 {vvg}
Vn2 n2 0 {vvg}
Vp3 p3 0 {vvg}
Vn3 n3 0 {vvg}
Vp4 p4 0 {vvg}
Vn4 n4 0 {vvg}
XU1 p1 n1 swp swn vb8 vb8 vdd vdd dac_unit_8p57u
XU2 p2 n2 sw_on sw_off vb8 vb8 vdd vdd dac_unit_8p57u
XU3 p3 n3 swp swn vb4 vb4 vdd vdd dac_unit_4p29u
XU4 p4 n4 sw_on sw_off vb4 vb4 vdd vdd dac_unit_4p29u
.control
set num_threads=1
tran 1p 5n 0 5p
meas tran i1 avg i(vp1) from=4.5n to=5n
meas tran i2 avg i(vp2) from=4.5n to=5n
meas tran i3 avg i(vp3) from=4.5n to=5n
meas tran i4 avg i(vp4) from=4.5n to=5n
let du8_pct = 100 * (i1 - i2) / ((i1 + i2) / 2) / sqrt(2)
let du4_pct = 100 * (i3 - i4) / ((i3 + i4) / 2) / sqrt(2)
let e1 = abs(i(vp1) - i1) / abs(i1)
let e3 = abs(i(vp3) - i3) / abs(i3)
meas tran t8 when e1=0.01 fall=last
meas tran t4 when e3=0.01 fall=last
let settle8_ns = (t8 - 1.025n) * 1e9
let settle4_ns = (t4 - 1.025n) * 1e9
echo "du8_pct = $&du8_pct"
echo "du4_pct = $&du4_pct"
echo "settle8_ns = $&settle8_ns"
echo "settle4_ns = $&settle4_ns"
.endc
.end
