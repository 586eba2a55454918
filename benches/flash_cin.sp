flash_cin: input capacitance of the flash, a side, in differential drive
* The flash biased as in benches/flash.sp with CKQ low (the comparators'
* reset phase, in which the preamps track the input); VQP and VQN each
* carry 0.5 V of opposite AC at 100 MHz.  The capacitance of a side is the
* imaginary part of its source's current over 2 pi f x 0.5 V, at the input
* 0, +0.3 and +0.6 V (the latter past the top threshold); the larger side
* at the worst input is printed.
*   cin_ff    the flash's input capacitance a side, the largest of the three
.param vcm = 0.6
.param vid = 0
Vsup vdd 0 {vdd}
Vbias vb 0 {vdd}
Iref vb iref 10u
Vrp vrefp 0 {vcm + 0.3}
Vrn vrefn 0 {vcm - 0.3}
Vck ckq 0 0
Vqp vqp 0 dc {vcm + vid / 2} ac 0.5
Vqn vqn 0 dc {vcm - vid / 2} ac 0.5 180
Xdut vqp vqn vrefp vrefn ckq iref t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 vdd 0 flash
.control
set num_threads=1
let worst = 0
foreach v 0 0.3 0.6
  alterparam vid = $v
  reset
  ac lin 1 100meg 100meg
  let cp = abs(imag(i(vqp))) / (2 * pi * 100e6 * 0.5) * 1e15
  let cn = abs(imag(i(vqn))) / (2 * pi * 100e6 * 0.5) * 1e15
  echo "flash_cin: input $v V, VQP $&cp fF, VQN $&cn fF"
  if cp > worst
    let worst = cp
  end
  if cn > worst
    let worst = cn
  end
end
let cin_ff = worst
echo "cin_ff = $&cin_ff"
.endc
.end
