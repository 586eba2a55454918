* Bench elements of the integrator benches (not part of any signed-off cell)

* One switched capacitor of a trim or MODE section: the capacitor from the
* summing node, its transmission gate on the OTA-output side, the gates on gn
* and gp.  The gate width meets Ron x C x 2 pi x 74 MHz <= 0.05 at ss_cold: a
* gate of one 10 um finger a device measures 5.94 kOhm at 0.6 V there (the
* replica in benches/ota1.sp), so W = 5.94 kOhm x 10 um x 2 pi x 74 MHz x C / 0.05.
* The gates are drawn in 10 um fingers: a single 20 um finger measures
* 7.6 kOhm, higher than one of 10 um, in the kit's models.
* on tells whether the gates hold the section on.  gates = 0 shrinks each
* gate to one finger and, for a section that is on, shorts it (an ideal
* section, for the figures without the gates' parasitics).
.subckt switched_cap sum out gn gp vdd vss c=1p on=1 gates=1
.param wsw={5.94e3*10e-6*2*3.14159265*74e6*c/0.05}
.param fingers={max(1,ceil(gates*wsw/10e-6))}
Cx sum bottom {c}
XN bottom gn out vss sg13_lv_nmos w=10u l=0.13u ng=1 m={fingers}
XP bottom gp out vdd sg13_lv_pmos w=10u l=0.13u ng=1 m={fingers}
Rleak bottom out 1e12
Rshort bottom out {gates > 0.5 || on < 0.5 ? 1e15 : 1e-3}
.ends switched_cap

* The OTA in open loop for its DC gain: the inputs at VCM through 1 kOhm and
* 1 F each, the outputs on 10 kOhm to VCM and 2 pF, and a servo through 1 GH
* that holds the differential output at VCM for the operating point and is
* open at every .ac frequency.  The AC source drives INP.  The servo feeds
* back 100 times the output difference: at once, Newton's method failed on
* the extracted ota1 at tt and ff_cold.
.subckt open_loop inp inn outp outn vcm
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
.ends open_loop
