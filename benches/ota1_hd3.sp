ota1 in integrator 1: third harmonic at 0.6 V differential peak, 1 MHz
* The loads of benches/ota1.sp, with the trim and MODE gates.  A 1 MHz
* floating current into the pins gives 0.6 V differential peak at the
* outputs; a 3.175 pC pulse at the start cancels the mean of the sine's
* integral, so the outputs swing about VCM.  The DC servo is frozen in the
* transient (its 1 GH inductor).  The fundamental and third harmonic are the
* Fourier coefficients of OUTP - OUTN over the last period (5 to 6 us).
*   out_peak_v  differential output amplitude, V
*   hd3_dbc     third harmonic against the fundamental, dBc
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

* signal
Iin pn pp dc 0 sin(0 19.95u 1meg)
Iq pn pp pwl(0 0 10n -31.75u 100n -31.75u 110n 0)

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
tran 2n 6u 4u 2n
let vd = v(outp) - v(outn)
let s1 = vd * sin(2 * pi * 1e6 * time)
let c1v = vd * cos(2 * pi * 1e6 * time)
let s3 = vd * sin(2 * pi * 3e6 * time)
let c3v = vd * cos(2 * pi * 3e6 * time)
meas tran is1 integ s1 from=5u to=6u
meas tran ic1 integ c1v from=5u to=6u
meas tran is3 integ s3 from=5u to=6u
meas tran ic3 integ c3v from=5u to=6u
let a1 = 2e6 * sqrt(is1 * is1 + ic1 * ic1)
let a3 = 2e6 * sqrt(is3 * is3 + ic3 * ic3)
let out_peak_v = a1
let hd3_dbc = 20 * log10(a3 / a1)
echo "out_peak_v = $&out_peak_v"
echo "hd3_dbc = $&hd3_dbc"
fourier 1meg vd
.endc
.end
