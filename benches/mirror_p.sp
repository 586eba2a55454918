mirror_cas pmos 1:2: ratio error, compliance and output resistance
* The mirror under test: mirror_cas_p_w2_l2_r2 (IREF 10 uA drawn out, 1:2).
* VB tracks the reference: V(IREF) - 0.25 V.  IOUT is swept from 0 V to vdd.
*   ratio_err_pct  Iout / (2 Iref) - 1 at IOUT = vdd/2, %
*   vcomp_v        the least drop from vdd at which Iout is within 1 % of its value at vdd/2
*   rout_mohm      dV/dIout at vdd - vcomp_v - 0.3 V
.param iref = 10u
Vsup vdd 0 {vdd}
Iref iref 0 {iref}
Vvb vbx 0 -0.25
Evb2 vb2 vbx iref 0 1
Vout iout 0 {vdd / 2}
Xdut iref iout vb2 vdd vdd mirror_cas_p_w2_l2_r2
.control
set num_threads=1
op
let vhalf = v(vdd) / 2
let vtop = v(vdd)
set vh = "$&vhalf"
set vt = "$&vtop"
dc Vout 0 $vt 2m
let io = abs(i(vout))
let gout = abs(deriv(io))
meas dc imid find io at=$vh
let ratio_err_pct = 100 * (imid / (2 * 10u) - 1)
let lim = 0.99 * imid
set li = "$&lim"
meas dc vedge when io=$li fall=last
let vcomp_v = $vt - vedge
let vr = vedge - 0.3
set vrs = "$&vr"
meas dc g03 find gout at=$vrs
let rout_mohm = 1e-6 / g03
echo "ratio_err_pct = $&ratio_err_pct"
echo "vcomp_v = $&vcomp_v"
echo "rout_mohm = $&rout_mohm"
.endc
.end
