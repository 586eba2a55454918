adcsf_clk: matched delays of the CKQ and DAC paths, with the extracted loads
* CLK2X at 296 MHz with 50 ps edges, first rising at 1 ns; RST high until
* 0.75 of the first CLK2X period.  CKQ drives the extracted flash (inputs
* 0.1 V apart, its own supply) and 20 fF of wiring (100 um of Metal3 at
* 0.2 fF/um).  CKD clocks seven extracted dac_drive gates on 40 fF of
* wiring (200 um); the first takes a D that changes while CKD is low, every
* period, and drives the loads of benches/dac_drive.sp; the others hold D
* low, one instance of m = 6, as they share every node but their unloaded
* outputs.  benches/adcsf_clk_duty.sp runs the duty cycles, the reset and
* the 296 MHz mode with a capacitor in place of the flash.
*   dly_ps        a DAC switch gate's rising edge at 50 % after a CKD edge
*                 minus CKQ rising at the flash before it, minus Ts/2; mean
*                 of SWN (D rising) and SWP (D falling).  These are the
*                 edges that pass the devices that the copies in the CKQ
*                 path repeat; the falling ones take the clock's nmos
*                 without its inverter and lead them.
*   dly_fall_ps   the same for the falling gate edges
*   skew_ps       CKD rising minus CQ rising minus Ts/2, mean of 2 periods
*   idd_ma        mean supply current of adcsf_clk over 2 periods
* The first period after RST falls is left out of every figure: its skew
* is 1 ps off the later ones, and the DAC units' first switching since the
* operating point (D rising, at 2 T2) lands 3 ps off.
.param fclk = 296e6
.param duty = 0.5
.param t2 = {1 / fclk}
Vsup vdd 0 {vdd}
Vclk vclk 0 {vdd}
Vfl vfl 0 {vdd}
Vdrv vdrv 0 {vdd}
Vfc fc 0 {fclk}
Vc clk2x 0 pulse(0 {vdd} 1n 50p 50p {duty * t2 - 50p} {t2})
Vr rst 0 pwl(0 {vdd} {1n + 0.75 * t2} {vdd} {1n + 0.75 * t2 + 50p} 0)
Xdut clk2x rst ckq ckd vclk 0 adcsf_clk
Cwq ckq 0 20f
Cwd ckd 0 40f

* flash
Vbias vb 0 {vdd}
Iref vb iref 10u
Vrp vrefp 0 0.9
Vrn vrefn 0 0.3
Vqp vqp 0 0.65
Vqn vqn 0 0.55
Xflash vqp vqn vrefp vrefn ckq iref th0 th1 th2 th3 th4 th5 th6 tl0 tl1 tl2 tl3 tl4 tl5 tl6 vfl 0 flash

* dac_drive gates and the first one's DAC units
Vd d1 0 pulse(0 {vdd} {1n + 1.5 * t2} 50p 50p {2 * t2 - 50p} {4 * t2})
XDR1 d1 ckd swp swn vdrv 0 dac_drive
XDR2 0 ckd p2 n2 vdrv 0 dac_drive m=6
Cwp swp 0 60f
Cwn swn 0 60f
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
let half = @vsup[dc] / 2
let f = @vfc[dc]
set half = "$&half"
set f = "$&f"
let t2 = 1 / $f
let stop = 1n + 7.5 * t2
set t2 = "$&t2"
set stop = "$&stop"
tran 20p $stop

* matched delays: CKD edges at 4 T2 (D falling) and 6 T2 (D rising)
let rise = 0
let fall = 0
foreach n 4 6
  let ta = 1n + ($n - 1.5) * $t2
  let tb = 1n + ($n - 0.5) * $t2
  set ta = "$&ta"
  set tb = "$&tb"
  meas tran kq when v(ckq)=$half rise=1 from=$ta
  meas tran sp when v(swp)=$half cross=1 from=$tb
  meas tran sn when v(swn)=$half cross=1 from=$tb
  if $n = 6
    let rise = rise + sn - kq - $t2
    let fall = fall + sp - kq - $t2
  else
    let rise = rise + sp - kq - $t2
    let fall = fall + sn - kq - $t2
  end
end
let dly_ps = rise / 2 * 1e12
let dly_fall_ps = fall / 2 * 1e12
echo "dly_ps = $&dly_ps"
echo "dly_fall_ps = $&dly_fall_ps"

* phases: two CQ rises from 2.5 T2, each with the first CKD rise after it
let from = 1n + 2.5 * $t2
set from = "$&from"
let sum = 0
foreach k 1 2
  meas tran cq when v(xdut.cq)=$half rise=$k from=$from
  set cqt = "$&cq"
  meas tran cd when v(ckd)=$half rise=1 from=$cqt
  let sum = sum + (cd - cq - $t2)
end
let skew_ps = sum / 2 * 1e12
echo "skew_ps = $&skew_ps"

* supply current
let ta = 1n + 3 * $t2
let tb = 1n + 7 * $t2
set ta = "$&ta"
set tb = "$&tb"
meas tran iavg avg i(vclk) from=$ta to=$tb
let idd_ma = -iavg * 1e3
echo "idd_ma = $&idd_ma"
.endc
.end
