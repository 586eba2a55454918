comparator: threshold, decision times and supply current at 148 MHz
* The tail's bias is the flash's diode (5 fingers of 2/1 um on 10 uA).
* REFP and REFN sit at vcm +- vref/2, the inputs at vcm +- vid/2 with no
* source impedance; vid = vref + v(vt) + v(od) x v(sq).  CK runs at 148 MHz with
* 50 ps edges and rises first at 1 ns.
*   vos_mv    threshold less vref: two bracket runs at vref +- 48 mV and
*             12 halvings by count, each a transient to 4 ns read at its end,
*             3 ns after the CK edge (the 0.1 mV row's limit), the output
*             latch starting at its balance point
*   tdec2_ns  CK rising to Q or QB rising through vdd/2 with the input
*             held 2 mV past the threshold, the output latch set the other
*             way before the edge, the slower of the two senses
*   tdec01_ns the same at 0.1 mV
*   idd_ua    mean VDD current over 3 clocks, the input stepping 20 mV
*             either side of the threshold so that the decision toggles
*             each clock
* decide = 0 leaves out the decision times and the current (the offset's
* Monte Carlo needs only the threshold).
.param vref = 0
.param vcm = 0.6
.param decide = 1
.param tck = 6.757n
Vsup vdd 0 {vdd}
Vbias vb 0 {vdd}
Iref vb vbn 10u
XD vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=5
Vrp refp 0 {vcm + vref / 2}
Vrn refn 0 {vcm - vref / 2}
Vt vt 0 0
Vod od 0 0
Vdecide flag 0 {decide}
Vpreset pset 0 0
Bq q 0 i = v(pset) * 1m * (time < 0.5n)
Bqb qb 0 i = -v(pset) * 1m * (time < 0.5n)
Vsq sq 0 pwl(0 -1 5n -1 5.1n 1 11.8n 1 11.9n -1 18.5n -1 18.6n 1 25.3n 1 25.4n -1)
Binp inp 0 v = {vcm} + 0.5 * ({vref} + v(vt) + v(od) * v(sq))
Binn inn 0 v = {vcm} - 0.5 * ({vref} + v(vt) + v(od) * v(sq))
Vck ck 0 pulse(0 {vdd} 1n 50p 50p {tck / 2 - 50p} {tck})
Xdut inp inn refp refn ck q qb vbn vdd 0 comparator
.control
set num_threads=1

* Threshold: Q is read at 4 ns with v(sq) = -1 and v(od) = 0.  Each
* transient opens a plot of its own, so the search keeps its numbers in
* variables; v(vt) is the input less vref.
op
let vref = v(refp) - v(refn)
let half = v(vdd) / 2
let decide = v(flag)
set vref = "$&vref"
set half = "$&half"
set decide = "$&decide"
set lo = -0.048
set hi = 0.048
set bad = 0
alter vt dc = $lo
tran 50p 4n
meas tran qlo find v(q) at=4n
if qlo > $half
  echo "comparator: Q is high at the lower bracket, vref $lo V"
  set bad = 1
end
alter vt dc = $hi
tran 50p 4n
meas tran qhi find v(q) at=4n
if qhi < $half
  echo "comparator: Q is low at the upper bracket, vref + $hi V"
  set bad = 1
end
let k = 0
repeat 12
  let mid = ($lo + $hi) / 2
  set mid = "$&mid"
  alter vt dc = $mid
  tran 50p 4n
  meas tran qmid find v(q) at=4n
  if qmid > $half
    set hi = "$mid"
  else
    set lo = "$mid"
  end
end
let vth = ($lo + $hi) / 2
set vth = "$&vth"
if $bad = 0
  let vos_mv = $vth * 1e3
  echo "vos_mv = $&vos_mv"
end

* Decision times: one transient for each sense and overdrive, the input
* held past the threshold and the output latch set the other way by 1 mA
* into Q and QB until 0.5 ns (pset = 1 sets Q low).
if $bad = 0
  if $decide > 0.5
    foreach od 2m 0.1m
      foreach s 1 2
        let sg = 3 - 2 * $s
        let vin = $vth + sg * $od
        alter vt dc = $&vin
        alter vpreset dc = $&sg
        tran 5p 4n
        meas tran tc when v(ck)=$half rise=1
        if $s = 1
          meas tran tq when v(q)=$half rise=1 td=$&tc
        else
          meas tran tq when v(qb)=$half rise=1 td=$&tc
        end
        let d = (tq - tc) * 1e9
        if $s = 1
          set d1 = "$&d"
        else
          if d > $d1
            set d1 = "$&d"
          end
        end
      end
      if $od = 2m
        echo "tdec2_ns = $d1"
      else
        echo "tdec01_ns = $d1"
      end
    end

* Supply current: the input steps 20 mV either side of the threshold
* while CK is low.
    alter vpreset dc = 0
    alter vt dc = $vth
    alter vod dc = 0.02
    tran 20p 30n
    meas tran tc2 when v(ck)=$half rise=2
    meas tran tc5 when v(ck)=$half rise=5
    meas tran iavg avg i(vsup) from=$&tc2 to=$&tc5
    let idd_ua = -iavg * 1e6
    echo "idd_ua = $&idd_ua"
  end
end
.endc
.end
