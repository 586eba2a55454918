mirror_cas nmos 1:2: ratio error, compliance and output resistance
* The mirror under test: mirror_cas_n_w1_l4_r2 (IREF 10 uA, 1:2).
* VB tracks the reference: V(IREF) + 0.25 V, which sets about 0.25 V across
* the mirror devices.  IOUT is swept from 0 V to vdd.
*   ratio_err_pct  Iout / (2 Iref) - 1 at IOUT = vdd/2, %
*   vcomp_v        the least IOUT at which Iout is within 1 % of its value at vdd/2
*   rout_mohm      dV/dIout at vcomp_v + 0.3 V
.param iref = 10u
.param ratio = 2
Vsup vdd 0 {vdd}
Iref vdd iref {iref}
Vvb vbx 0 0.25
Evb2 vb2 vbx iref 0 1
Vout iout 0 {vdd / 2}
Xdut iref iout vb2 0 0 mirror_cas_n_w1_l4_r2
.control
set num_threads=1
op
let vhalf = v(vdd) / 2
let vtop = v(vdd)
set vh = "$&vhalf"
set vt = "$&vtop"
dc Vout 0 $vt 2m
let io = abs(i(vout))
let gout = deriv(io)
meas dc imid find io at=$vh
let ratio_err_pct = 100 * (imid / (2 * 10u) - 1)
let lim = 0.99 * imid
set li = "$&lim"
meas dc vedge when io=$li rise=1
let vcomp_v = vedge
let vr = vedge + 0.3
set vrs = "$&vr"
meas dc g03 find gout at=$vrs
let rout_mohm = 1e-6 / g03
echo "ratio_err_pct = $&ratio_err_pct"
echo "vcomp_v = $&vcomp_v"
echo "rout_mohm = $&rout_mohm"
.endc
.end
