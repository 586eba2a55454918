dac_unit DAC1: unit current, unit mismatch and output resistance
* Units under test: two dac_unit_17p14u, U1 and U2, biased as the DAC will be:
* a reference branch of the same source, cascode and switch sizes (kit
* devices, switch on; the source gate takes the branch's drain, a
* low-voltage cascode) carries IREF = 17.14 uA.  VBC = VBP: a self-biased cascode (source W/L 0.27,
* cascode W/L 64), which leaves VSG(source) - VSG(cascode) across the source.  Each unit steers to OUTP
* (SWP low); every output sits at the virtual ground, 0.6 V.
*   iu_ua      U1's current into OUTP, uA
*   du_pct     (I1 - I2) / mean / sqrt(2), %: its sigma over samples is the unit sigma
*   rout_mohm  dV/dI of U1's OUTP at 0.6 V
*   gmid_src   gm/Id of the reference source device (same size and bias), 1/V
*   gdsid_src  gds/Id of that device, 1/V: how a cascode threshold shift moves the current
.param iu = 17.14u
.param vvg = 0.6
Vsup vdd 0 {vdd}
Iref vbp 0 {iu}
XRS x1r vbp vdd vdd sg13_lv_pmos w=4u l=15u ng=1 m=12
XRC x2r vbp x1r vdd sg13_lv_pmos w=4u l=1u ng=1 m=16
XRW vbp 0 x2r vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=2
Von sw_on 0 0
Voff sw_off 0 {vdd}
Vp1 p1 0 {vvg}
Vn1 n1 0 {vvg}
Vp2 p2 0 {vvg}
Vn2 n2 0 {vvg}
XU1 p1 n1 sw_on sw_off vbp vbp vdd vdd dac_unit_17p14u
XU2 p2 n2 sw_on sw_off vbp vbp vdd vdd dac_unit_17p14u
.control
set num_threads=1
op
let i1 = abs(i(vp1))
let i2 = abs(i(vp2))
let iu_ua = i1 * 1e6
let du_pct = 100 * (i1 - i2) / ((i1 + i2) / 2) / sqrt(2)
echo "iu_ua = $&iu_ua"
echo "du_pct = $&du_pct"
let gmid_src = @n.xrs.nsg13_lv_pmos[gm] / @n.xrs.nsg13_lv_pmos[ids]
echo "gmid_src = $&gmid_src"
let gdsid_src = @n.xrs.nsg13_lv_pmos[gds] / @n.xrs.nsg13_lv_pmos[ids]
echo "gdsid_src = $&gdsid_src"
dc Vp1 0.55 0.65 1m
let g = abs(deriv(i(vp1)))
meas dc g06 find g at=0.6
let rout_mohm = 1e-6 / g06
echo "rout_mohm = $&rout_mohm"
.endc
.end
