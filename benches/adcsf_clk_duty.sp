adcsf_clk_duty: phases and CKQ duty over the CLK2X duty cycle
* benches/adcsf_clk.sp with the flash's CKQ input as a capacitor (164 fF,
* from benches/clk_loads.sp at tt; 157 to 172 fF over the corners) and the
* seven dac_drive gates holding D low, plus the same wiring, so that the
* duty cycles and the 296 MHz mode run in a few minutes.  At 50 % duty its
* skew_ps and idd_ma are compared with those of benches/adcsf_clk.sp, which
* carries the extracted flash (docs/datasheets/adcsf_clk.md).  The seven
* gates are one instance of m = 7: they share every node but their
* unloaded outputs, so each carries the same waveforms.
* CLK2X at fclk (296 MHz) with 50 ps edges and the given duty, first rising
* at 1 ns; RST high until 0.75 of the first CLK2X period, high again from
* 10.75 to 11.75 periods (released 11 periods, an odd count, after the
* first release).
*   skew_ps       CKD rising minus CQ rising minus Ts/2, mean of 2 periods;
*                 CQ is the node that feeds the CKQ path's dac_drive copies,
*                 the point in that path equivalent to CKD
*   ckq_duty_pct  CKQ high time over its period at the flash, mean of 2
*   rst_edge      the CLK2X rising edge, counted from RST falling, that
*                 gives the first CKQ rising edge; -1 unless both releases
*                 give the same count
*   idd_ma        mean supply current of adcsf_clk over 2 CKQ periods
*   toggle_ok     1 if CKQ rises 5 times from 0.75 to 10.5 periods and its
*                 4 periods are 2/fclk within 5 %
* Above 400 MHz (the 296 MHz mode's CLK2X) only toggle_ok is printed.  The
* reset and the current are rows at 50 % duty only, so at other duty
* cycles the run ends after the phases and the CKQ duty.
.param fclk = 296e6
.param cflash = 164f
.param duty = 0.5
.param t2 = {1 / fclk}
Vsup vdd 0 {vdd}
Vclk vclk 0 {vdd}
Vfc fc 0 {fclk}
Vdu du 0 {duty}
Vc clk2x 0 pulse(0 {vdd} 1n 50p 50p {duty * t2 - 50p} {t2})
Vr rst 0 pwl(0 {vdd} {1n + 0.75 * t2} {vdd} {1n + 0.75 * t2 + 50p} 0
+ {1n + 10.75 * t2} 0 {1n + 10.75 * t2 + 50p} {vdd} {1n + 11.75 * t2} {vdd} {1n + 11.75 * t2 + 50p} 0)
Xdut clk2x rst ckq ckd vclk 0 adcsf_clk
Cwq ckq 0 20f
Cwd ckd 0 40f
Cfl ckq 0 {cflash}
Vdrv vdrv 0 {vdd}
XDR 0 ckd p n vdrv 0 dac_drive m=7
.control
set num_threads=1
let half = @vsup[dc] / 2
let f = @vfc[dc]
let full = abs(@vdu[dc] - 0.5) lt 1e-6
set half = "$&half"
set f = "$&f"
set full = "$&full"
let t2 = 1 / $f
let stop = 1n + 13.5 * t2
if $full = 0
  let stop = 1n + 8 * t2
end
if $f gt 400e6
  let stop = 1n + 10.5 * t2
end
set t2 = "$&t2"
set stop = "$&stop"
tran 20p $stop

* 296 MHz mode: CKQ's rising crossings from the release to 10.5 T2 counted
* on the waveform's points, so that a CKQ that stops gives 0 rather than a
* failed measure
if $f gt 400e6
  let from = 1n + 0.75 * $t2
  let to = 1n + 10.5 * $t2
  let x = (v(ckq) gt $half) * (time ge from) * (time le to)
  let n = length(x)
  let rises = mean((x[1,n-1] - x[0,n-2]) gt 0) * (n - 1)
  let ok = rises eq 5
  if ok = 1
    set from = "$&from"
    let k = 1
    while k < 5
      let kk = k + 1
      set k = "$&k"
      set kk = "$&kk"
      meas tran ka when v(ckq)=$half rise=$k from=$from
      meas tran kb when v(ckq)=$half rise=$kk from=$from
      if abs((kb - ka) / (2 * $t2) - 1) gt 0.05
        let ok = 0
      end
      let k = k + 1
    end
  end
  echo "toggle_ok = $&ok"
  quit
end

* phases: two CQ rises from 2.5 T2, each with the first CKD rise after it,
* so that a divider in either phase pairs the right edges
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

* CKQ duty
let sum = 0
foreach k 1 2
  let kk = $k + 1
  set kk = "$&kk"
  meas tran ra when v(ckq)=$half rise=$k from=$from
  meas tran fa when v(ckq)=$half fall=1 from=ra
  meas tran rb when v(ckq)=$half rise=$kk from=$from
  let sum = sum + (fa - ra) / (rb - ra)
end
let ckq_duty_pct = sum / 2 * 100
echo "ckq_duty_pct = $&ckq_duty_pct"
if $full = 0
  quit
end

* reset alignment
let n1 = -1
let n2 = -2
foreach rel 0.75 11.75
  let tr = 1n + $rel * $t2 + 25p
  set tr = "$&tr"
  meas tran e1 when v(clk2x)=$half rise=1 from=$tr
  meas tran q1 when v(ckq)=$half rise=1 from=$tr
  let n = floor((q1 - e1) / $t2) + 1
  if $rel lt 5
    let n1 = n
  else
    let n2 = n
  end
end
let rst_edge = n1
if n1 ne n2
  let rst_edge = -1
end
echo "rst_edge = $&rst_edge"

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
