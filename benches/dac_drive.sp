dac_drive: switch-gate edges into five DAC units
* D comes from an inv_x1 and CK from an inv_x4, as CKD leaves adcsf_clk,
* each fed by an ideal source with 50 ps edges; CK at 148 MHz, D changing
* while CK is low.  SWP and SWN each drive the switch gates of one
* dac_unit_17p14u (DAC1) and four dac_unit_8p57u, which stand in for the
* DAC2 to DAC5 units (not drawn yet), their outputs at 0.6 V and their bias
* from the DAC1 reference branch of benches/ota1.sp.  Each gate net also
* carries 60 fF of wiring: 300 um of Metal3 at 0.2 fF/um, the modulator
* floor plan's estimate for a net that reaches one cell of each DAC.
*   edge_ps   the slowest 10 to 90 % edge of SWP and SWN, D rising and falling
*   tck_ps    CK at 50 % to SWP or SWN at 50 %, the latest of the four
Vsup vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vck ckn 0 pulse({vdd} 0 1n 50p 50p 3.33n 6.757n)
Vd dn 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0 4.5n 0 4.55n {vdd})
XIC ckn ck vdd 0 inv_x4
XID dn d vdd 0 inv_x1
Xdut d ck swp swn vdrv 0 dac_drive
Cwp swp 0 60f
Cwn swn 0 60f

* DAC units and their bias
Vout out 0 0.6
Idb vbd 0 17.14u
XRS x1r vbd vdd vdd sg13_lv_pmos w=4u l=15u ng=1 m=12
XRC x2r vbd x1r vdd sg13_lv_pmos w=4u l=1u ng=1 m=16
XRW vbd 0 x2r vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=2
XU1 out out swp swn vbd vbd vdd vdd dac_unit_17p14u
XU2 out out swp swn vbd vbd vdd vdd dac_unit_8p57u
XU3 out out swp swn vbd vbd vdd vdd dac_unit_8p57u
XU4 out out swp swn vbd vbd vdd vdd dac_unit_8p57u
XU5 out out swp swn vbd vbd vdd vdd dac_unit_8p57u
.control
set num_threads=1
op
let v10 = v(vdd) * 0.1
let v50 = v(vdd) * 0.5
let v90 = v(vdd) * 0.9
set v10 = "$&v10"
set v50 = "$&v50"
set v90 = "$&v90"
tran 10p 11n
meas tran c1 when v(ck)=$v50 rise=1
meas tran c2 when v(ck)=$v50 rise=2
meas tran pf90 when v(swp)=$v90 fall=1
meas tran pf10 when v(swp)=$v10 fall=1
meas tran pf50 when v(swp)=$v50 fall=1
meas tran nr10 when v(swn)=$v10 rise=1
meas tran nr90 when v(swn)=$v90 rise=1
meas tran nr50 when v(swn)=$v50 rise=1
meas tran pr10 when v(swp)=$v10 rise=1
meas tran pr90 when v(swp)=$v90 rise=1
meas tran pr50 when v(swp)=$v50 rise=1
meas tran nf90 when v(swn)=$v90 fall=1
meas tran nf10 when v(swn)=$v10 fall=1
meas tran nf50 when v(swn)=$v50 fall=1
let edge = max(max(pf10 - pf90, nr90 - nr10), max(pr90 - pr10, nf10 - nf90))
let edge_ps = edge * 1e12
let tck = max(max(pf50 - c1, nr50 - c1), max(pr50 - c2, nf50 - c2))
let tck_ps = tck * 1e12
echo "edge_ps = $&edge_ps"
echo "tck_ps = $&tck_ps"
.endc
.end
