comparator: threshold, decision times and supply current at 148 MHz
* The tail's bias is the flash's diode (5 fingers of 2/1 um on 10 uA).
* REFP and REFN sit at vcm +- vref/2, the inputs at vcm +- vid/2 with no
* source impedance; vid = vref + v(vt) + v(od) x v(sq) + v(prior) x v(first).
* CK runs at 148 MHz with 50 ps edges and rises first at 1 ns.
*   vos_mv    threshold less vref: 11 halvings of vref +- 24 mV by count,
*             each a transient to 4 ns read at its end, 3 ns after the CK
*             edge (the 0.1 mV row's limit), the output latch starting at
*             its balance point; a bracket end runs only if the halvings
*             never moved off it
*   tdec2_ns  CK rising to Q or QB rising through vdd/2 with the input
*             2 mV past the threshold, after a decision of the other sense
*             on the clock before, the slower of the two senses
*   tdec01_ns the same at 0.1 mV
*   idd_ua    mean VDD current over 3 clocks, the input stepping 20 mV
*             either side of the threshold so that the decision toggles
*             each clock
* decide = 0 leaves out the decision times and the current (the offset's
* Monte Carlo needs only the threshold).
* The decision runs preset the output latch by a decision of the other
* sense on the CK edge at 1 ns (the input 10 mV the other way until 2.5 ns)
* and measure the edge at 7.76 ns.  Switches alone would save that clock,
* but they leave the StrongARM's tail at its DC level, which made the 2 mV
* decision 0.15 ns slow at ss_cold.  Switches to the rails hold Q and QB
* until 4.95 ns all the same, so that the latch's own swing from its
* balance point (100 mV under ground) stays out of the preset.  The
* threshold moves with the last decision by tenths of a mV, so each sense
* takes its own.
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
Vprior prior 0 0
Vfirst first 0 pwl(0 1 2.5n 1 2.55n 0)
Vpreset pset 0 0
Vhold hold 0 pwl(0 1 4.9n 1 5n 0)
Bsetlow plow 0 v = v(pset) * v(hold)
Bsethigh phigh 0 v = -v(pset) * v(hold)
Sqlow q 0 plow 0 preset
Sqbhigh vdd qb plow 0 preset
Sqhigh vdd q phigh 0 preset
Sqblow qb 0 phigh 0 preset
.model preset sw vt=0.5 vh=0 ron=10 roff=1e12
Vsq sq 0 pwl(0 -1 5n -1 5.1n 1 11.8n 1 11.9n -1 18.5n -1 18.6n 1 25.3n 1 25.4n -1)
Binp inp 0 v = {vcm} + 0.5 * ({vref} + v(vt) + v(od) * v(sq) + v(prior) * v(first))
Binn inn 0 v = {vcm} - 0.5 * ({vref} + v(vt) + v(od) * v(sq) + v(prior) * v(first))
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
set lo = -0.024
set hi = 0.024
set bad = 0
repeat 11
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
if $lo = -0.024
  alter vt dc = $lo
  tran 50p 4n
  meas tran qlo find v(q) at=4n
  if qlo > $half
    echo "comparator: Q is high at the lower bracket, vref $lo V"
    set bad = 1
  end
end
if $hi = 0.024
  alter vt dc = $hi
  tran 50p 4n
  meas tran qhi find v(q) at=4n
  if qhi < $half
    echo "comparator: Q is low at the upper bracket, vref + $hi V"
    set bad = 1
  end
end
let vth = ($lo + $hi) / 2
set vth = "$&vth"
if $bad = 0
  let vos_mv = $vth * 1e3
  echo "vos_mv = $&vos_mv"
end

* Decision times, for each sense: the threshold after a decision of the
* other sense by 9 halvings of vth +- 6 mV, each run read 3 ns after the
* second CK edge, then one run at 2 mV and one at 0.1 mV past it.  The
* bracket ends run only if the halvings never moved off them.  pset = 1
* holds Q low.
if $bad = 0
  if $decide > 0.5
    let top = 2 * $half + 0.05
    set top = "$&top"
    set rails = 1
    foreach s 1 2
      let sg = 3 - 2 * $s
      set sg = "$&sg"
      let prior = -0.01 * $sg
      alter vprior dc = $&prior
      alter vpreset dc = $sg
      let lo = $vth - 0.006
      let hi = $vth + 0.006
      set lo = "$&lo"
      set hi = "$&hi"
      set lo0 = "$lo"
      set hi0 = "$hi"
      repeat 9
        let mid = ($lo + $hi) / 2
        set mid = "$&mid"
        alter vt dc = $mid
        tran 50p 10.8n
        meas tran tc when v(ck)=$half rise=2
        let tread = tc + 3n
        meas tran qmid find v(q) at=$&tread
        if qmid > $half
          set hi = "$mid"
        else
          set lo = "$mid"
        end
      end
      if $lo = $lo0
        alter vt dc = $lo
        tran 50p 10.8n
        meas tran tc when v(ck)=$half rise=2
        let tread = tc + 3n
        meas tran qmid find v(q) at=$&tread
        if qmid > $half
          echo "comparator: Q is high at vth - 6 mV after a decision of the other sense"
          set bad = 1
        end
      end
      if $hi = $hi0
        alter vt dc = $hi
        tran 50p 10.8n
        meas tran tc when v(ck)=$half rise=2
        let tread = tc + 3n
        meas tran qmid find v(q) at=$&tread
        if qmid < $half
          echo "comparator: Q is low at vth + 6 mV after a decision of the other sense"
          set bad = 1
        end
      end
      let th = ($lo + $hi) / 2
      set th = "$&th"
      let thmv = $th * 1e3
      echo "comparator: threshold after a decision of the other sense, sense $s, $&thmv mV"

      foreach od 2m 0.1m
        let vin = $th + $sg * $od
        alter vt dc = $&vin
        tran 10p 10.8n
        meas tran tc when v(ck)=$half rise=2
        if $s = 1
          meas tran tq when v(q)=$half rise=1 td=$&tc
        else
          meas tran tq when v(qb)=$half rise=1 td=$&tc
        end
        let d = (tq - tc) * 1e9
        if $od = 2m
          set d2 = "$&d"
        else
          set d01 = "$&d"
        end

* Rails: Q and QB within 50 mV of them up to the measured edge.
        meas tran qmin min v(q) to=$&tc
        meas tran qmax max v(q) to=$&tc
        meas tran qbmin min v(qb) to=$&tc
        meas tran qbmax max v(qb) to=$&tc
        let qminmv = floor(qmin * 1e3 + 0.5)
        let qmaxmv = floor(qmax * 1e3 + 0.5)
        let qbminmv = floor(qbmin * 1e3 + 0.5)
        let qbmaxmv = floor(qbmax * 1e3 + 0.5)
        if qmin < -0.05 or qmax > $top
          echo "comparator: Q left the rails during the preset, $&qminmv to $&qmaxmv mV"
          set rails = 0
        end
        if qbmin < -0.05 or qbmax > $top
          echo "comparator: QB left the rails during the preset, $&qbminmv to $&qbmaxmv mV"
          set rails = 0
        end
      end
      if $s = 1
        set tdec2 = "$d2"
        set tdec01 = "$d01"
      else
        if $d2 > $tdec2
          set tdec2 = "$d2"
        end
        if $d01 > $tdec01
          set tdec01 = "$d01"
        end
      end
    end
    if $bad = 0
      if $rails = 1
        echo "tdec2_ns = $tdec2"
        echo "tdec01_ns = $tdec01"
      end
    end
    alter vprior dc = 0
    alter vpreset dc = 0

* Supply current: the input steps 20 mV either side of the threshold
* while CK is low.
    alter vt dc = $vth
    alter vod dc = 0.02
    tran 40p 30n
    meas tran tc2 when v(ck)=$half rise=2
    meas tran tc5 when v(ck)=$half rise=5
    meas tran iavg avg i(vsup) from=$&tc2 to=$&tc5
    let idd_ua = -iavg * 1e6
    echo "idd_ua = $&idd_ua"
  end
end
.endc
.end
