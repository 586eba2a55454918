diffpair_cc nmos: input offset and transconductance at the bias current
* The pair under test: diffpair_cc_n_w4_l1_nf8 (32 um / 1 um a side).
* Drains held at vdd by 0 V meters; an ideal tail of itail; gates at vcm
* +- vid/2.  vos_mv is the input where both drain currents are equal;
* gm_ms = d(I1 - I2)/d(vid) at vid = 0, the gm of one side.
.param itail = 200u
.param vcm = {0.55 * vdd}
Vsup vdd 0 {vdd}
Vcm cm 0 {vcm}
Vid vid 0 0
Eg1 g1 cm vid 0 0.5
Eg2 g2 cm vid 0 -0.5
Vd1 vdd d1 0
Vd2 vdd d2 0
Itail s 0 {itail}
Xdut d1 d2 g1 g2 s 0 diffpair_cc_n_w4_l1_nf8
.control
set num_threads=1
dc Vid -20m 20m 0.1m
let di = i(vd1) - i(vd2)
let gdi = deriv(di)
meas dc vos when di=0
meas dc gm find gdi at=0
let vos_mv = vos * 1e3
let gm_ms = abs(gm) * 1e3
echo "vos_mv = $&vos_mv"
echo "gm_ms = $&gm_ms"
.endc
.end
