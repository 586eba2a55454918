flash: thresholds and supply current at 148 MHz
* VREFP and VREFN at vcm +- 0.3 V, IREF 10 uA, the inputs at vcm +- vid/2
* with no source impedance; CKQ at 148 MHz with 50 ps edges, rising first
* at 0.5 ns.  Comparator k's nominal threshold is (k - 3) x 2/7 x
* (VREFP - VREFN).
*   thr_ok    1 if each T[k] is low 10 mV under its nominal threshold and
*             high 10 mV over it, T[k] read 3 ns after the CKQ edge; the
*             check stops at the first comparator that fails
*   idd_ua    mean current of VDD, VREFP and the IREF source over 2 clocks,
*             the input toggling between -0.6 and +0.6 V so that every
*             comparator decides anew each clock
* full = 1 also prints each threshold's error, by 7 halvings of the
* bracket, for the datasheet.
.param vcm = 0.6
.param full = 0
.param tck = 6.757n
Vsup vdd 0 {vdd}
Vbias vb 0 {vdd}
Iref vb iref 10u
Vrp vrefp 0 {vcm + 0.3}
Vrn vrefn 0 {vcm - 0.3}
Vt vt 0 0
Vsw sw 0 pwl(0 -0.6 5n -0.6 5.1n 0.6 11.8n 0.6 11.9n -0.6 18.5n -0.6 18.6n 0.6 25.3n 0.6 25.4n -0.6 32n -0.6 32.1n 0.6)
Vmode mode 0 0
Vfull flag 0 {full}
Bqp vqp 0 v = {vcm} + 0.5 * (v(vt) + v(mode) * v(sw))
Bqn vqn 0 v = {vcm} - 0.5 * (v(vt) + v(mode) * v(sw))
Vck ckq 0 pulse(0 {vdd} 0.5n 50p 50p {tck / 2 - 50p} {tck})
Xdut vqp vqn vrefp vrefn ckq iref t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 vdd 0 flash
.control
set num_threads=1

* Source stepping finds each run's operating point in a third of the
* iterations of ngspice's default gmin stepping, and the same point to
* 0.3 mV.
option noopiter gminsteps=0

* Thresholds, one comparator at a time from the outermost inwards; each
* transient opens a plot of its own, so the check keeps its numbers in
* variables.  T[k] must be low 10 mV under its nominal threshold and high
* 10 mV over it (the row's limit); the first comparator that is not ends
* the check.  full = 1 finds each threshold by bisection in its place.
op
let vfs = v(vrefp) - v(vrefn)
let half = v(vdd) / 2
let full = v(flag)
set vfs = "$&vfs"
set half = "$&half"
set full = "$&full"
set ok = 1
foreach k 0 6 1 5 2 4 3
  if $ok = 1
    let nom = ($k - 3) * 2 / 7 * $vfs
    let lo = nom - 0.010
    let hi = nom + 0.010
    set nom = "$&nom"
    set lo = "$&lo"
    set hi = "$&hi"
    alter vt dc = $lo
    tran 100p 3.5n
    meas tran qlo find v(t$k) at=3.5n
    if qlo > $half
      echo "flash: T$k is high 10 mV under its threshold"
      set ok = 0
    end
    alter vt dc = $hi
    tran 100p 3.5n
    meas tran qhi find v(t$k) at=3.5n
    if qhi < $half
      echo "flash: T$k is low 10 mV over its threshold"
      set ok = 0
    end
    if $ok = 1
      if $full > 0.5
        repeat 7
          let mid = ($lo + $hi) / 2
          set mid = "$&mid"
          alter vt dc = $mid
          tran 100p 3.5n
          meas tran qmid find v(t$k) at=3.5n
          if qmid > $half
            set hi = "$mid"
          else
            set lo = "$mid"
          end
        end
        let err = (($lo + $hi) / 2 - $nom) * 1e3
        echo "flash: comparator $k threshold error $&err mV"
      end
    end
  end
end
echo "thr_ok = $ok"

* Supply current, every comparator toggling.
alter vt dc = 0
alter vmode dc = 1
tran 100p 24n
let half = v(vdd)[0] / 2
set half = "$&half"
meas tran tc2 when v(ckq)=$half rise=2
meas tran tc4 when v(ckq)=$half rise=4
let itot = i(vsup) + i(vrp) + i(vbias)
meas tran iavg avg itot from=$&tc2 to=$&tc4
let idd_ua = -iavg * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
