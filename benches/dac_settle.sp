dac_unit DAC1: settling of the steered current after a switch edge
* One dac_unit_17p14u biased as in benches/dac_unit.sp (VBC = VBP), outputs at 0.6 V.
* The switch drive is a latch output: complementary full-swing edges of
* 50 ps; at 1 ns SWP falls and SWN rises, steering the unit to OUTP.
*   settle_ns  from the edges' midpoint (1.025 ns) to the last time the OUTP
*              current is 1 % away from its final value (mean of 4.5-5 ns)
*   tau_ns     time constant of the settling tail: (t at 1 %) - (t at 4 %), over ln 4
*   vsd_sw_mv  drop across the on switch at the start (X2 - 0.6 V), for the RC
*              hand calculation (tests/test_dac_hand.py)
.param iu = 17.14u
.param vvg = 0.6
Vsup vdd 0 {vdd}
Iref vbp 0 {iu}
XRS x1r vbp vdd vdd sg13_lv_pmos w=4u l=15u ng=1 m=12
XRC x2r vbp x1r vdd sg13_lv_pmos w=4u l=1u ng=1 m=16
XRW vbp 0 x2r vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=2
Vswp swp 0 pulse({vdd} 0 1n 50p 50p 10n 20n)
Vswn swn 0 pulse(0 {vdd} 1n 50p 50p 10n 20n)
Vp p 0 {vvg}
Vn n 0 {vvg}
XU p n swp swn vbp vbp vdd vdd dac_unit_17p14u
.control
set num_threads=1
op
let vsd_sw_mv = (v(xu.x2) - v(n)) * 1e3
echo "vsd_sw_mv = $&vsd_sw_mv"
tran 1p 5n 0 5p
let io = -i(vp)
meas tran ifin avg io from=4.5n to=5n
let err = abs(io - ifin) / abs(ifin)
meas tran tlast when err=0.01 fall=last
meas tran t4 when err=0.04 fall=last
let settle_ns = (tlast - 1.025n) * 1e9
let tau_ns = (tlast - t4) / ln(4) * 1e9
echo "settle_ns = $&settle_ns"
echo "tau_ns = $&tau_ns"
.endc
.end
