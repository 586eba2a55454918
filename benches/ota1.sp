ota1 in integrator 1: loop gain, common-mode loop, CMFB step and bias
* Loads of the first estimate of the loop values, a side: the mixer model
* (1 kOhm differential), a 10 pF cap_cmim shunt behind 25 Ohm, seven
* dac_unit_17p14u with both switches on (each splits its current: the
* balanced midpoint), a 60 uA sink, 100 kOhm to VCM; C1 = 10 pF from each
* output to the opposite summing node, as a fixed part, the MODE section
* (C1/2) and a 6-bit trim section of C1/2 at code 32, each section switched on
* the OTA-output side (benches/integrator.lib); R2 = 10 kOhm into a virtual
* ground and 0.2 pF of wiring.  sw = 0 takes the gates' parasitics away.
* A DC servo through 1 GH closes the differential loop at DC only.
* Zero-volt probes at OUTP and OUTN: Tian's method, differential and common
* mode.  The CMFB senses on the far side of the probes, so the common-mode
* probe breaks both the CMFB loop and the loop through C1.
*   idd_ma            supply current of the OTA (VDD pin)
*   out_cm_mv         output common mode from VCM
*   fc_mhz pm_deg     differential loop-gain crossover and phase margin
*   cm_fc_mhz cm_pm_deg  common-mode loop crossover and phase margin
*   cm_settle_ns      output common mode within 1 % of its final change after a
*                     50 mV step of the VCM pin
*   sw_phase          Ron x C x 2 pi x 74 MHz of the MODE gate, from a 10 um replica
.param c1 = 10p
.param sw = 1
.param iref = 20u
Vsup vdd 0 {vdd}
Vota vddo 0 {vdd}
Vcm vcm 0 0.6
Vcmo vcmo 0 dc 0.6 pulse(0.6 0.65 20n 0.1n 0.1n 1 2)
Iref vdd iref {iref}

* input network
Rmix pp pn 1k
XCSP pp 0 cap_cmim w=30u l=30u m=7
XCSN pn 0 cap_cmim w=30u l=30u m=7
Rsp pp inp 25
Rsn pn inn 25
Rcp inp vcm 100k
Rcn inn vcm 100k

* DAC1 units and their bias (a reference branch of the unit's devices)
Idb vbd 0 17.14u
XRS x1r vbd vdd vdd sg13_lv_pmos w=4u l=15u ng=1 m=12
XRC x2r vbd x1r vdd sg13_lv_pmos w=4u l=1u ng=1 m=16
XRW vbd 0 x2r vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=2
XD1 inp inn 0 0 vbd vbd vdd vdd dac_unit_17p14u
XD2 inp inn 0 0 vbd vbd vdd vdd dac_unit_17p14u
XD3 inp inn 0 0 vbd vbd vdd vdd dac_unit_17p14u
XD4 inp inn 0 0 vbd vbd vdd vdd dac_unit_17p14u
XD5 inp inn 0 0 vbd vbd vdd vdd dac_unit_17p14u
XD6 inp inn 0 0 vbd vbd vdd vdd dac_unit_17p14u
XD7 inp inn 0 0 vbd vbd vdd vdd dac_unit_17p14u
Isp inp 0 60u
Isn inn 0 60u

* C1: fixed part, MODE section on, trim code 32 (bit 5 on)
Cfp fp inn {c1 / 2 - 32 * c1 / 126}
Cfn fn inp {c1 / 2 - 32 * c1 / 126}
XMp inn fp vdd 0 vdd 0 switched_cap c={c1 / 2} on=1 gates={sw}
XMn inp fn vdd 0 vdd 0 switched_cap c={c1 / 2} on=1 gates={sw}
XT5p inn fp vdd 0 vdd 0 switched_cap c={32 * c1 / 126} on=1 gates={sw}
XT5n inp fn vdd 0 vdd 0 switched_cap c={32 * c1 / 126} on=1 gates={sw}
XT4p inn fp 0 vdd vdd 0 switched_cap c={16 * c1 / 126} on=0 gates={sw}
XT4n inp fn 0 vdd vdd 0 switched_cap c={16 * c1 / 126} on=0 gates={sw}
XT3p inn fp 0 vdd vdd 0 switched_cap c={8 * c1 / 126} on=0 gates={sw}
XT3n inp fn 0 vdd vdd 0 switched_cap c={8 * c1 / 126} on=0 gates={sw}
XT2p inn fp 0 vdd vdd 0 switched_cap c={4 * c1 / 126} on=0 gates={sw}
XT2n inp fn 0 vdd vdd 0 switched_cap c={4 * c1 / 126} on=0 gates={sw}
XT1p inn fp 0 vdd vdd 0 switched_cap c={2 * c1 / 126} on=0 gates={sw}
XT1n inp fn 0 vdd vdd 0 switched_cap c={2 * c1 / 126} on=0 gates={sw}
XT0p inn fp 0 vdd vdd 0 switched_cap c={c1 / 126} on=0 gates={sw}
XT0n inp fn 0 vdd vdd 0 switched_cap c={c1 / 126} on=0 gates={sw}

* next stage
R2p fp vcm 10k
R2n fn vcm 10k
Cwp fp 0 0.2p
Cwn fn 0 0.2p

* probes
Vpp outp fp dc 0 ac 0
Vpn outn fn dc 0 ac 0
Ipp 0 outp dc 0 ac 0
Ipn 0 outn dc 0 ac 0

* DC servo, open at every .ac frequency
Eo eo 0 fp fn 1
Lo eo m 1G
Ro m 0 1
Gp vcm inn m 0 1m
Gn vcm inp m 0 -1m

* MODE gate replica: 10 um of each device at mid-rail
Vra ra 0 0.6
Vrb rb 0 0.6
XRN ra vdd rb 0 sg13_lv_nmos w=10u l=0.13u ng=1 m=1
XRP ra 0 rb vdd sg13_lv_pmos w=10u l=0.13u ng=1 m=1

Xdut inp inn outp outn fp fn vcmo iref vddo 0 ota1
.nodeset v(outp)=0.6 v(outn)=0.6 v(fp)=0.6 v(fn)=0.6 v(inp)=0.6 v(inn)=0.6
* Newton's starting point: the bench's operating point at the ss, tt and ff
* supplies, read off the C extraction at 6546ac9 and rounded to 10 mV.
* Without it Newton failed at two to five of the seven corners, as the
* extraction's net numbering changed from build to build, and ngspice's
* transient fallback then left the 1 GH servo unsettled (supply current up
* to 1 % off) or failed outright (CI of 6546ac9 at sf).
.func guess(ss, tt, ff) {vdd < 1.14 ? ss : vdd > 1.26 ? ff : tt}
.nodeset v(vbd)={guess(0.32, 0.49, 0.66)} v(x1r)={guess(0.82, 0.94, 1.06)}
+ v(x2r)={guess(0.61, 0.59, 0.68)} v(xdut.cms)=0.6
+ v(xdut.s1)={guess(0.20, 0.25, 0.29)} v(xdut.sc)={guess(0.19, 0.24, 0.29)}
+ v(xdut.sr)={guess(0.23, 0.28, 0.32)} v(xdut.sb)={guess(0.19, 0.24, 0.28)}
+ v(xdut.xa)={guess(0.53, 0.72, 0.91)} v(xdut.xb)={guess(0.53, 0.72, 0.91)}
+ v(xdut.ya)={guess(0.42, 0.49, 0.56)} v(xdut.yb)={guess(0.42, 0.49, 0.56)}
+ v(xdut.ga)={guess(0.58, 0.53, 0.48)} v(xdut.gb)={guess(0.58, 0.53, 0.48)}
+ v(xdut.vbn)={guess(0.58, 0.53, 0.48)} v(xdut.vbc)={guess(0.88, 0.90, 0.91)}
+ v(xdut.vbp)={guess(0.48, 0.64, 0.80)} v(xdut.vcmfb)={guess(0.44, 0.60, 0.76)}
+ v(xdut.dc2)={guess(0.44, 0.59, 0.76)}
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

* MODE gate
dc Vrb 0.59 0.61 0.01
let ron10 = abs(0.02 / (i(vrb)[2] - i(vrb)[0]))
let fingers = ceil(5.94e3 * 10e-6 * 2 * pi * 74e6 * 5e-12 / 0.05 / 10e-6)
let sw_phase = ron10 / fingers * 5e-12 * 2 * pi * 74e6
echo "sw_phase = $&sw_phase"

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
