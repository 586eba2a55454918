dff_r: clock-to-Q, setup, hold and function
* D, CK and R each come from an inv_x1 fed by an ideal source with 50 ps
* edges; Q and QB each drive four inv_x1 (a fan-out of 4).  Edges are read
* at 50 % of the supply on the flip-flop's pins.
*   tcq_ps    clock-to-Q, the larger of Q rising and Q falling
*   setup_ps  least D-to-CK time at which Q takes the new value within 1.1
*             times its clock-to-Q, the larger for a 1 and for a 0
*   hold_ps   least CK-to-D time after which D may change while Q keeps the
*             value it took, within 1.1 times its clock-to-Q; the larger
*             for a 1 and for a 0
*   func_ok   1 if Q and QB follow the fixed pattern below at each check
* Each setup and hold search brackets the source's edge time and makes 12
* halvings; the figure is read on the pins in the last passing run.  The
* tests of a 1 are judged at the first clock edge, so their runs end
* before the second.
Vsup vdd 0 {vdd}
Vck ckn 0 pulse({vdd} 0 1n 50p 50p 3.95n 8n)
Vd dn 0 pwl(0 0 5.2n 0 5.25n {vdd} 13.2n {vdd} 13.25n 0 29.2n 0 29.25n {vdd} 37.2n {vdd} 37.25n 0 70n 0)
Vr rn 0 pwl(0 0 0.5n 0 0.55n {vdd} 42.5n {vdd} 42.55n 0 44n 0 44.05n {vdd} 54n {vdd} 54.05n 0 55.5n 0 55.55n {vdd})
XID dn d vdd 0 inv_x1
XIC ckn ck vdd 0 inv_x1
XIR rn r vdd 0 inv_x1
Xdut d ck r q qb vdd 0 dff_r
XQ1 q l1 vdd 0 inv_x1
XQ2 q l2 vdd 0 inv_x1
XQ3 q l3 vdd 0 inv_x1
XQ4 q l4 vdd 0 inv_x1
XB1 qb m1 vdd 0 inv_x1
XB2 qb m2 vdd 0 inv_x1
XB3 qb m3 vdd 0 inv_x1
XB4 qb m4 vdd 0 inv_x1
.control
set num_threads=1
op
let half = v(vdd) / 2
let vv = v(vdd)
set half = "$&half"
set vv = "$&vv"

* Function and clock-to-Q.  CK rises near 1, 9, ... 57 ns; D for those
* edges is 1 0 1 1 0 1 1 1; R is high for 1.5 ns from 42.5 ns (CK high, Q
* high) and from 54 ns (CK low, Q high).
tran 20p 61n
meas tran c1 when v(ck)=$half rise=1
meas tran q1 when v(q)=$half rise=1
meas tran c2 when v(ck)=$half rise=2
meas tran q2 when v(q)=$half fall=1
let tr = q1 - c1
let tf = q2 - c2
let tcq_ps = max(tr, tf) * 1e12
set tr = "$&tr"
set tf = "$&tf"
echo "tcq_ps = $&tcq_ps"
compose times values 2.5e-9 10.5e-9 18.5e-9 26.5e-9 34.5e-9 42.4e-9 44.5e-9 50.5e-9 56.5e-9 59.5e-9
compose want values 1 0 1 1 0 1 0 1 0 1
set ok = 1
let i = 0
while i < length(times)
  let tq = times[i]
  set tq = "$&tq"
  meas tran qv find v(q) at=$tq
  meas tran qbv find v(qb) at=$tq
  if (qv gt $half) ne want[i]
    set ok = 0
  end
  if (qbv gt $half) eq want[i]
    set ok = 0
  end
  let i = i + 1
end
echo "func_ok = $ok"

* Setup and hold, tests 1 to 4: setup of a 1 and of a 0, hold of a 1 and
* of a 0.  CK rises near 1 ns and 3 ns; the tests of a 0 take a 1 at the
* first edge and are judged at the second.  R is released at 0.3 ns.  Each
* transient opens a plot of its own, so the search keeps its numbers in
* variables.
alter @vck[pulse] = [ $vv 0 1n 50p 50p 0.95n 2n ]
alter @vr[pwl] = [ 0 0 0.3n 0 0.35n $vv 20n $vv ]
set worst_setup = -1e9
set worst_hold = -1e9
foreach test 1 2 3 4
  * a: a source edge time that passes, b: one that fails
  if $test = 1
    set a = 0.2e-9
    set b = 1.1e-9
    set ca = 0.5e-9
    set w = 1
    set stop = 3n
  end
  if $test = 2
    set a = 2.0e-9
    set b = 3.1e-9
    set ca = 2.5e-9
    set w = 0
    set stop = 5n
  end
  if $test = 3
    set a = 1.6e-9
    set b = 0.5e-9
    set ca = 0.5e-9
    set w = 1
    set stop = 3n
  end
  if $test = 4
    set a = 3.6e-9
    set b = 2.5e-9
    set ca = 2.5e-9
    set w = 0
    set stop = 5n
  end
  set margin = 0
  set step = 0
  repeat 14
    * the two ends of the bracket, then 12 halvings
    let x = ($a + $b) / 2
    if $step = 0
      let x = $a
    end
    if $step = 1
      let x = $b
    end
    set ts = "$&x"
    let x = $ts + 50p
    set te = "$&x"
    if $test = 1
      alter @vd[pwl] = [ 0 $vv $ts $vv $te 0 20n 0 ]
    end
    if $test = 2
      alter @vd[pwl] = [ 0 $vv 0.3n $vv 0.35n 0 $ts 0 $te $vv 20n $vv ]
    end
    if $test = 3
      alter @vd[pwl] = [ 0 $vv 0.3n $vv 0.35n 0 $ts 0 $te $vv 20n $vv ]
    end
    if $test = 4
      alter @vd[pwl] = [ 0 $vv 0.3n $vv 0.35n 0 2.3n 0 2.35n $vv $ts $vv $te 0 20n 0 ]
    end
    tran 20p $stop
    meas tran tc when v(ck)=$half rise=1 from=$ca
    let tsample = tc + 1.5n
    set tsample = "$&tsample"
    meas tran qend find v(q) at=$tsample
    let took = (qend gt $half) eq $w
    if took = 1
      if $w = 1
        meas tran tqx when v(q)=$half rise=last
        let late = (tqx - tc) gt 1.1 * $tr
      else
        meas tran tqx when v(q)=$half fall=last
        let late = (tqx - tc) gt 1.1 * $tf
      end
      if late = 1
        let took = 0
      end
    end
    if $step = 0
      if took = 0
        echo "dff: test $test fails at its passing end"
        quit
      end
    end
    if $step = 1
      if took = 1
        echo "dff: test $test passes at its failing end"
        quit
      end
    end
    if $step > 1
      if took = 1
        set a = $ts
      else
        set b = $ts
      end
    end
    * the D pin's edge in a passing run
    if took = 1
      if $test = 1
        meas tran td when v(d)=$half rise=1
        let m = tc - td
      end
      if $test = 2
        meas tran td when v(d)=$half fall=1
        let m = tc - td
      end
      if $test = 3
        meas tran td when v(d)=$half fall=1
        let m = td - tc
      end
      if $test = 4
        meas tran td when v(d)=$half rise=2
        let m = td - tc
      end
      set margin = "$&m"
    end
    let x = $step + 1
    set step = "$&x"
  end
  let mps = $margin * 1e12
  echo "test $test: $&mps ps"
  if $test < 3
    let x = max($worst_setup, mps)
    set worst_setup = "$&x"
  else
    let x = max($worst_hold, mps)
    set worst_hold = "$&x"
  end
end
echo "setup_ps = $worst_setup"
echo "hold_ps = $worst_hold"
.endc
.end
