ota1: input-referred noise density
* ota1 open loop with its outputs loaded as in integrator 1 (10 kOhm and
* 2 pF a side); a DC servo through 1 GH into a node held by 1 F at AC (its
* 1 kOhm to VCM makes no noise there) sets the operating point.  noise_nv is
* the differential output noise over the gain from Vin, at 1 MHz; thermal_nv
* is the same at 10 MHz, where flicker noise has fallen away.
.param iref = 20u
Vsup vdd 0 {vdd}
Vcm vcm 0 0.6
Iref vdd iref {iref}
Rsp sp vcm 1k
Csp sp 0 1
Rsn sn vcm 1k
Csn sn 0 1
Vin inp sp dc 0 ac 1
Vinn inn sn dc 0
Rlp outp vcm 10k
Rln outn vcm 10k
Clp outp 0 2p
Cln outn 0 2p
Eo eo 0 outp outn 1
Lo eo m 1G
Ro m 0 1
Gp vcm sn m 0 0.1
Gn vcm sp m 0 -0.1
Xdut inp inn outp outn outp outn vcm iref vdd 0 ota1
.nodeset v(outp)=0.6 v(outn)=0.6
* The C extraction leaves each rppd body a node joined to the rest by
* capacitance only; 10 GOhm from every node to ground gives the operating
* point a DC path there; with the default 100 DC iterations Newton's method
* fails on ota1 at some corners, so it gets 1000.
.option rshunt=1e10 itl1=1000
.control
set num_threads=1
noise v(outp,outn) Vin dec 10 1e5 1e8
setplot noise1
let nin = inoise_spectrum * 1e9
let noise_nv = nin[10]
let thermal_nv = nin[20]
let f1 = frequency[10]
let f2 = frequency[20]
echo "noise_at_hz = $&f1"
echo "noise_nv = $&noise_nv"
echo "thermal_at_hz = $&f2"
echo "thermal_nv = $&thermal_nv"
.endc
.end
