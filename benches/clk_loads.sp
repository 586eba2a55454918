clk_loads: clock-input capacitance of the flash and of seven dac_drive gates
* Each clock input is driven by an ideal source with 50 ps edges at
* 148 MHz; the capacitance is the charge that the source gives on a rising
* edge (over 1 ns) over the supply.  The flash is biased as in
* benches/adcsf_clk.sp; the dac_drive gates hold D low.  These figures size
* the capacitors that stand for the loads in benches/adcsf_clk_duty.sp.
*   flash_ff   the flash's CKQ pin
*   drive_ff   seven dac_drive CK pins together
Vsup vdd 0 {vdd}
Vfl vfl 0 {vdd}
Vdrv vdrv 0 {vdd}
Vq ckq 0 pulse(0 {vdd} 1n 50p 50p 3.33n 6.757n)
Vk ckd 0 pulse(0 {vdd} 1n 50p 50p 3.33n 6.757n)
Vbias vb 0 {vdd}
Iref vb iref 10u
Vrp vrefp 0 0.9
Vrn vrefn 0 0.3
Vqp vqp 0 0.65
Vqn vqn 0 0.55
Xflash vqp vqn vrefp vrefn ckq iref th0 th1 th2 th3 th4 th5 th6 tl0 tl1 tl2 tl3 tl4 tl5 tl6 vfl 0 flash
XDR1 0 ckd p1 n1 vdrv 0 dac_drive
XDR2 0 ckd p2 n2 vdrv 0 dac_drive
XDR3 0 ckd p3 n3 vdrv 0 dac_drive
XDR4 0 ckd p4 n4 vdrv 0 dac_drive
XDR5 0 ckd p5 n5 vdrv 0 dac_drive
XDR6 0 ckd p6 n6 vdrv 0 dac_drive
XDR7 0 ckd p7 n7 vdrv 0 dac_drive
.control
set num_threads=1
tran 10p 9n
meas tran qq integ i(vq) from=7.7n to=8.7n
meas tran qd integ i(vk) from=7.7n to=8.7n
let flash_ff = -qq / v(vdd)[0] * 1e15
let drive_ff = -qd / v(vdd)[0] * 1e15
echo "flash_ff = $&flash_ff"
echo "drive_ff = $&drive_ff"
.endc
.end
