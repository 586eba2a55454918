ota1: open-loop differential gain at 1 kHz with its outputs on 10 kOhm
* The DC loop-gain row's figure: (OUTP - OUTN) over (INP - INN) at 1 kHz,
* where M6's coupling capacitor is open (benches/integrator.lib, open_loop).
*   gain_1k_db   the gain at 1 kHz
.param iref = 20u
Vsup vdd 0 {vdd}
Vcm vcm 0 0.6
Iref vdd iref {iref}
Xol inp inn outp outn vcm open_loop
Xdut inp inn outp outn outp outn vcm iref vdd 0 ota1
.nodeset v(outp)=0.6 v(outn)=0.6
* The C extraction leaves each rppd body a node joined to the rest by
* capacitance only; 10 GOhm from every node to ground gives the operating
* point a DC path there; with the default 100 DC iterations Newton's method
* fails on ota1 at some corners, so it gets 1000.
.option rshunt=1e10 itl1=1000
.control
set num_threads=1
op
ac dec 10 100 1e6
let a = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac gain_1k_db find a at=1e3
echo "gain_1k_db = $&gain_1k_db"
.endc
.end
