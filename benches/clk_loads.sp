clk_loads: clock-input capacitance of the flash and of seven dac_drive gates
* Each clock input is driven by an ideal source with 50 ps edges at fclk/2,
* as CKQ and CKD run (148 MHz); the capacitance is the charge that the
* source gives on its second rising edge (over 1 ns) over the supply.  The
* flash is biased as in benches/adcsf_clk.sp; the dac_drive gates hold D
* low, one instance of m = 7.  benches/adcsf_clk_duty.py runs this deck at
* each corner and clock, and puts flash_ff in place of the flash in
* benches/adcsf_clk_duty.sp.
*   flash_ff   the flash's CKQ pin
*   drive_ff   seven dac_drive CK pins together
.param fclk = 296e6
.param t2 = {1 / fclk}
Vsup vdd 0 {vdd}
Vfl vfl 0 {vdd}
Vdrv vdrv 0 {vdd}
Vfc fc 0 {fclk}
Vq ckq 0 pulse(0 {vdd} 1n 50p 50p {t2 - 50p} {2 * t2})
Vk ckd 0 pulse(0 {vdd} 1n 50p 50p {t2 - 50p} {2 * t2})
Vbias vb 0 {vdd}
Iref vb iref 10u
Vrp vrefp 0 0.9
Vrn vrefn 0 0.3
Vqp vqp 0 0.65
Vqn vqn 0 0.55
Xflash vqp vqn vrefp vrefn ckq iref th0 th1 th2 th3 th4 th5 th6 tl0 tl1 tl2 tl3 tl4 tl5 tl6 vfl 0 flash
XDR 0 ckd p n vdrv 0 dac_drive m=7
.control
set num_threads=1
let f = @vfc[dc]
let vv = @vsup[dc]
let ta = 1n + 2 / f - 50p
let tb = ta + 1n
let stop = tb + 0.3n
set vv = "$&vv"
set ta = "$&ta"
set tb = "$&tb"
set stop = "$&stop"

* The first edge after the operating point draws about 2 % more than the
* edges after it, so the second is measured.
tran 10p $stop
meas tran qq integ i(vq) from=$ta to=$tb
meas tran qd integ i(vk) from=$ta to=$tb
let flash_ff = -qq / $vv * 1e15
let drive_ff = -qd / $vv * 1e15
echo "flash_ff = $&flash_ff"
echo "drive_ff = $&drive_ff"
.endc
.end
