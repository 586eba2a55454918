comparator: kickback at the inputs from a 500 Ohm // 0.5 pF source
* Each input is driven from vcm +- (vref + 5 mV)/2 through 500 Ohm with
* 0.5 pF to ground; REFP and REFN as in benches/comparator.sp; CK at
* 148 MHz.  The input lies 5 mV over the threshold, so every clock makes
* the same decision; the other sense is the same circuit mirrored.
*   kick_mv  peak of |v(inp) - v(sp)| and |v(inn) - v(sn)| from the 2nd to
*            the 3rd CK rising edge, the larger side
* The clocks after the first are alike, so one gives the peak of three.
.param vref = 0
.param vcm = 0.6
.param tck = 6.757n
Vsup vdd 0 {vdd}
Vbias vb 0 {vdd}
Iref vb vbn 10u
XD vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=5
Vrp refp 0 {vcm + vref / 2}
Vrn refn 0 {vcm - vref / 2}
Vsp sp 0 {vcm + (vref + 5m) / 2}
Vsn sn 0 {vcm - (vref + 5m) / 2}
Rsp sp inp 500
Rsn sn inn 500
Csp inp 0 0.5p
Csn inn 0 0.5p
Vck ck 0 pulse(0 {vdd} 1n 50p 50p {tck / 2 - 50p} {tck})
Xdut inp inn refp refn ck q qb vbn vdd 0 comparator
.control
set num_threads=1
tran 10p 14.6n
let half = v(vdd)[0] / 2
set half = "$&half"
meas tran tc2 when v(ck)=$half rise=2
meas tran tc3 when v(ck)=$half rise=3
let kp = abs(v(inp) - v(sp))
let kn = abs(v(inn) - v(sn))
meas tran kpmax max kp from=$&tc2 to=$&tc3
meas tran knmax max kn from=$&tc2 to=$&tc3
meas tran qend find v(q) at=$&tc3
if qend < $half
  echo "comparator_kick: Q is low 5 mV over the threshold"
else
  let kick_mv = kpmax * 1e3
  if knmax > kpmax
    let kick_mv = knmax * 1e3
  end
  echo "kick_mv = $&kick_mv"
end
.endc
.end
