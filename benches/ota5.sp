ota5 in integrator 5: loop gain, common-mode loop, CMFB step, bias and swing
* Loads of the first estimate of the loop values, a side: 10 kOhm from the
* previous stage (a source at VCM), C5 = 0.67 pF in series with Rpi =
* 5.86 kOhm from each output to the opposite summing node, and the flash
* input, 340 fF a side (the flash_cin row's limit in signoff/comparator.toml,
* over its largest extracted figure, 331 fF at ss_hot).  Probes, servo and
* figures as in benches/ota1.sp; the servo's set point vset also holds the
* outputs at +-0.37 V a side for the swing margins.
*   swing_pos_mv swing_neg_mv  least saturation margin with OUTP - OUTN held
*                              at +0.74 V and at -0.74 V
.param iref = 10u
Vsup vdd 0 {vdd}
Vota vddo 0 {vdd}
Vcm vcm 0 0.6
Vcmo vcmo 0 dc 0.6 pulse(0.6 0.65 20n 0.1n 0.1n 1 2)
Iref vdd iref {iref}

* previous stage
Rip vcm inp 10k
Rin vcm inn 10k

* PI element
C5p fp ip 0.67p
C5n fn in 0.67p
Rpip ip inn 5.86k
Rpin in inp 5.86k

* flash input
Cqp fp 0 340f
Cqn fn 0 340f

* probes
Vpp outp fp dc 0 ac 0
Vpn outn fn dc 0 ac 0
Ipp 0 outp dc 0 ac 0
Ipn 0 outn dc 0 ac 0

* DC servo, open at every .ac frequency; vset is its differential set point
Eo eo 0 fp fn 1
Vset eo es 0
Lo es m 1G
Ro m 0 1
Gp vcm inn m 0 1m
Gn vcm inp m 0 -1m

Xdut inp inn outp outn fp fn vcmo iref vddo 0 ota5
.nodeset v(outp)=0.6 v(outn)=0.6 v(fp)=0.6 v(fn)=0.6 v(inp)=0.6 v(inn)=0.6
* The C extraction leaves each rppd body a node joined to the rest by
* capacitance only; 10 GOhm from every node to ground gives the operating
* point a DC path there.
.option rshunt=1e10
.control
set num_threads=1
op
let idd_ma = -i(vota) * 1e3
let out_cm_mv = ((v(outp) + v(outn)) / 2 - v(vcmo)) * 1e3
echo "idd_ma = $&idd_ma"
echo "out_cm_mv = $&out_cm_mv"
echo "margin: margin_mv"
show all : vds vdss ids
echo "margin: end"
* A bias outside the output common-mode row's 30 mV leaves nothing for the
* other analyses to measure; on such a circuit they fall back to slow
* transient operating points or find no crossover, so the run ends here.
if abs(out_cm_mv) > 30
  echo "out_cm_mv is off by more than 30 mV: no further analysis"
  quit
end
alter vset dc = 0.74
op
echo "margin: swing_pos_mv"
show all : vds vdss ids
echo "margin: end"
alter vset dc = -0.74
op
echo "margin: swing_neg_mv"
show all : vds vdss ids
echo "margin: end"
alter vset dc = 0
op

* differential loop: voltage, then current injection
alter @vpp[acmag] = 0.5
alter @vpn[acmag] = -0.5
ac dec 20 1e3 10e9
let vd1 = v(outp) - v(outn)
let id1 = i(vpp) - i(vpn)
set dmplot = $curplot
alter @vpp[acmag] = 0
alter @vpn[acmag] = 0
alter @ipp[acmag] = 0.5
alter @ipn[acmag] = -0.5
ac dec 20 1e3 10e9
let vd2 = v(outp) - v(outn)
let id2 = i(vpp) - i(vpn)
let t = -1 / (1 - 1 / (2 * ({$dmplot}.id1 * vd2 - {$dmplot}.vd1 * id2) + {$dmplot}.vd1 + id2))
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac fc when tdb=0 fall=1
set fcs = "$&fc"
meas ac ph find tph at=$fcs
let phw = ph - 360 * floor((ph + 180) / 360)
let pm_deg = 180 - abs(phw)
let fc_mhz = fc / 1e6
echo "fc_mhz = $&fc_mhz"
echo "pm_deg = $&pm_deg"

* common-mode loop
alter @ipp[acmag] = 0
alter @ipn[acmag] = 0
alter @vpp[acmag] = 0.5
alter @vpn[acmag] = 0.5
ac dec 20 1e3 10e9
let vc1 = v(outp) + v(outn)
let ic1 = i(vpp) + i(vpn)
set cmplot = $curplot
alter @vpp[acmag] = 0
alter @vpn[acmag] = 0
alter @ipp[acmag] = 0.5
alter @ipn[acmag] = 0.5
ac dec 20 1e3 10e9
let vc2 = v(outp) + v(outn)
let ic2 = i(vpp) + i(vpn)
let tc = -1 / (1 - 1 / (2 * ({$cmplot}.ic1 * vc2 - {$cmplot}.vc1 * ic2) + {$cmplot}.vc1 + ic2))
let tcdb = db(tc)
let tcph = 180 / pi * cph(tc)
meas ac cfc when tcdb=0 fall=1
set cfcs = "$&cfc"
meas ac cmph find tcph at=$cfcs
let cphw = cmph - 360 * floor((cmph + 180) / 360)
let cm_pm_deg = 180 - abs(cphw)
let cm_fc_mhz = cfc / 1e6
echo "cm_fc_mhz = $&cm_fc_mhz"
echo "cm_pm_deg = $&cm_pm_deg"

* CMFB step
alter @ipp[acmag] = 0
alter @ipn[acmag] = 0
tran 0.1n 300n
let cm = (v(outp) + v(outn)) / 2
meas tran cm0 avg cm from=10n to=19n
meas tran cm1 avg cm from=280n to=300n
let err = abs(cm - cm1) / abs(cm1 - cm0)
meas tran tlast when err=0.01 fall=last
let cm_settle_ns = (tlast - 20n) * 1e9
echo "cm_settle_ns = $&cm_settle_ns"
.endc
.end
