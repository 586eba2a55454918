devices: saturation current and gate capacitance of the logic cells' fingers
* One nmos finger of 0.6/0.13 um and one pmos finger of 1.2/0.13 um with
* gate and drain at the rails, and a 10 um pair of each at mid-rail for the
* gate capacitance (.ac at 1 GHz), and the input of an extracted inv_x1,
* the mean of its input low and high (at mid-rail its gain multiplies the
* gate-drain capacitance).  The hand calculations of docs/datasheets/logic.md take these
* figures.
*   in_ua ip_ua   drain current of the nmos and the pmos finger
*   cg_ff_um      gate capacitance a um of width, nmos and pmos together
*   cin_ff        input capacitance of inv_x1, its wiring included
Vsup vdd 0 {vdd}
Vdn dn 0 {vdd}
Vdp dp 0 0
XN dn vdd 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XP dp 0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
Vg g 0 dc {vdd / 2} ac 1
XCN 0 g 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 m=1
XCP vdd g vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 m=1
Va a 0 dc 0 ac 1
Xinv a y vdd 0 inv_x1
.control
set num_threads=1
op
let in_ua = -i(vdn) * 1e6
let ip_ua = i(vdp) * 1e6
echo "in_ua = $&in_ua"
echo "ip_ua = $&ip_ua"
ac lin 1 1e9 1e9
let cg_ff_um = -imag(i(vg)) / (2 * pi * 1e9) / 20e-6 * 1e9
echo "cg_ff_um = $&cg_ff_um"
let clow = -imag(i(va)) / (2 * pi * 1e9) * 1e15
set clow = "$&clow"
alter va dc = $&vdd
ac lin 1 1e9 1e9
let cin_ff = ($clow - imag(i(va)) / (2 * pi * 1e9) * 1e15) / 2
echo "cin_ff = $&cin_ff"
.endc
.end
