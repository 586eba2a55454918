# logic: fanloop's own logic cells, the DAC retiming gate and adcsf_clk,
# each a device list drawn as one strip of kit fingers (magic/lib/strip.tcl).

namespace eval fl {
    variable logic_sizes [lmap n {inv_x1 inv_x4 nand2 dff_r dac_drive adcsf_clk} {dict create name $n}]
    variable logic_drawn [dict create]
    # One finger size a type: nmos 0.6/0.13 um, pmos 1.2/0.13 um.
    variable logic_n {0.6 0.13}
    variable logic_p {1.2 0.13}
    # Copies of dac_drive in parallel in the CKQ path: the flash's clock
    # load is about twice a dac_drive output's (docs/datasheets/adcsf_clk.md).
    variable clk_copies 2
    variable clk_dummies 11
    # Gate loads on CKQ, so that each copy drives what a dac_drive output
    # drives and the two paths' delays track over the corners.
    variable clk_ckq_loads 4
}

proc fl::logic_check {p} {
    set name [dict get $p name]
    if {$name ni [lmap s $fl::logic_sizes {dict get $s name}]} { error "logic: no cell named '$name'" }
    return $p
}

proc fl::logic_name {p} {
    return [dict get $p name]
}

proc fl::logic_ports {name} {
    switch $name {
        inv_x1 - inv_x4 { return {A Y VDD VSS} }
        nand2     { return {A B Y VDD VSS} }
        dff_r     { return {D CK R Q QB VDD VSS} }
        dac_drive { return {D CK SWP SWN VDD VSS} }
        adcsf_clk { return {CLK2X RST CKQ CKD VDD VSS} }
    }
    error "logic: no cell named '$name'"
}

# One device: {name model nets {w l m}}.
proc fl::nfet {name d g s m} {
    return [list $name sg13_lv_nmos [list $d $g $s VSS] [list {*}$fl::logic_n $m]]
}

proc fl::pfet {name d g s m} {
    return [list $name sg13_lv_pmos [list $d $g $s VDD] [list {*}$fl::logic_p $m]]
}

# An inverter and a clocked inverter (on while en is high, enb low); the
# clock devices sit next to the output.
proc fl::inv {tag a y m} {
    return [list [fl::pfet XP$tag $y $a VDD $m] [fl::nfet XN$tag $y $a VSS $m]]
}

proc fl::cinv {tag a y en enb {m 1}} {
    return [list [fl::pfet XP${tag}1 p$tag $a VDD $m] [fl::pfet XP${tag}2 $y $enb p$tag $m] \
                 [fl::nfet XN${tag}2 $y $en n$tag $m] [fl::nfet XN${tag}1 n$tag $a VSS $m]]
}

# A cell's devices under a prefix, its ports mapped to nets of the parent
# and its inner nets renamed PREFIX_NET.
proc fl::logic_use {prefix name map} {
    set ports [fl::logic_ports $name]
    set out {}
    foreach dev [fl::logic_devices $name] {
        lassign $dev dname model nets params
        set nets [lmap n $nets {
            expr {[dict exists $map $n] ? [dict get $map $n] : ($n in {VDD VSS} ? $n : "${prefix}_$n")}
        }]
        lappend out [list X${prefix}_[string range $dname 1 end] $model $nets $params]
    }
    return $out
}

proc fl::logic_devices {name} {
    set out {}
    switch $name {
        inv_x1 { set out [fl::inv "" A Y 1] }
        inv_x4 { set out [fl::inv "" A Y 4] }
        nand2 {
            lappend out [fl::pfet XPA Y A VDD 1] [fl::pfet XPB Y B VDD 1]
            lappend out [fl::nfet XNA Y A X 2] [fl::nfet XNB X B VSS 2]
        }
        dff_r {
            # Master open while CK is low, slave while it is high.  The
            # slave's two nodes are each written from the master by a
            # clocked inverter, so Q and QB switch together; R forces the
            # master and both slave nodes (Q low) whatever the clock.
            # The clock inverters drive eight clocked devices each.
            lappend out {*}[fl::inv C CK CKN 4] {*}[fl::inv K CKN CKP 4]
            lappend out {*}[fl::cinv M D M1 CKN CKP 2]
            lappend out [fl::pfet XPR1 r1 R VDD 2] [fl::pfet XPR2 M2 M1 r1 2]
            lappend out [fl::nfet XNR1 M2 M1 VSS 2] [fl::nfet XNR2 M2 R VSS 2]
            lappend out {*}[fl::cinv F M2 M1 CKP CKN]
            lappend out {*}[fl::cinv S M2 S1 CKP CKN 2] {*}[fl::cinv T M1 S2 CKP CKN 2]
            # Slave keepers, on while CK is low: S2 = NOR(S1, R) and
            # S1 = NAND(S2, RB), so that R sets both nodes at once.
            lappend out {*}[fl::inv B R RB 1]
            lappend out [fl::pfet XPH1 h1 R VDD 1] [fl::pfet XPH2 h2 S1 h1 1] [fl::pfet XPH3 S2 CKP h2 1]
            lappend out [fl::nfet XNH3 S2 CKN h3 1] [fl::nfet XNH1 h3 S1 VSS 1] [fl::nfet XNH2 h3 R VSS 1]
            lappend out [fl::pfet XPG1 g1 S2 VDD 1] [fl::pfet XPG2 g1 RB VDD 1] [fl::pfet XPG3 S1 CKP g1 1]
            lappend out [fl::nfet XNG3 S1 CKN g2 1] [fl::nfet XNG1 g2 S2 g3 1] [fl::nfet XNG2 g3 RB VSS 1]
            lappend out {*}[fl::inv Q S1 Q 2] {*}[fl::inv QB S2 QB 2]
        }
        dac_drive {
            # A latch open while CK is high, both nodes written at once, its
            # keepers on while CK is low; two inverters to each switch gate
            # (SWP low steers the unit to OUTP, so SWP = not D, SWN = D).
            lappend out {*}[fl::inv C CK CKB 2] {*}[fl::inv D D DB 2]
            lappend out {*}[fl::cinv A D X1 CK CKB 2] {*}[fl::cinv B DB X2 CK CKB 2]
            lappend out {*}[fl::cinv H X2 X1 CKB CK] {*}[fl::cinv G X1 X2 CKB CK]
            lappend out {*}[fl::inv U X1 Y1 3] {*}[fl::inv V X2 Y2 3]
            lappend out {*}[fl::inv P Y1 SWP 6] {*}[fl::inv N Y2 SWN 6]
        }
        adcsf_clk {
            # The divider's flip-flop takes its own QB; Q carries a copy of
            # QB's load.  Equal buffers give CQ (even edges) and CKD (odd).
            # dac_drive copies, held open by HI, pass CQ to CKQ through
            # the devices that pass CKD to a DAC switch gate.
            # QD's load stands before the flip-flop, so that its wire
            # crosses the flip-flop as QBD's does on its way back to D.
            lappend out [fl::pfet XPLQ VDD QD VDD 2] [fl::nfet XNLQ VSS QD VSS 2]
            lappend out {*}[fl::logic_use DIV dff_r {D QBD CK CLK2X R RST Q QD QB QBD}]
            lappend out {*}[fl::logic_use BQ1 inv_x1 {A QD Y Q1}] {*}[fl::logic_use BQ4 inv_x4 {A Q1 Y CQ}]
            lappend out {*}[fl::logic_use BD1 inv_x1 {A QBD Y D1}] {*}[fl::logic_use BD4 inv_x4 {A D1 Y CKD}]
            # HI: a tie for the copies' clock inputs.
            lappend out [fl::nfet XNTIE TL TL VSS 1] [fl::pfet XPTIE HI TL VDD 1]
            for {set k 1} {$k <= $fl::clk_copies} {incr k} {
                lappend out {*}[fl::logic_use CP$k dac_drive {D CQ CK HI SWN CKQ}]
            }
            # CKD clocks seven dac_drive gates on their wiring, CQ feeds the
            # copies' D inputs: gate loads on CQ make up the difference
            # (benches/clk_loads.sp).
            for {set k 1} {$k <= $fl::clk_dummies} {incr k} {
                lappend out [fl::pfet XPL$k VDD CQ VDD 4] [fl::nfet XNL$k VSS CQ VSS 4]
            }
            for {set k 1} {$k <= $fl::clk_ckq_loads} {incr k} {
                lappend out [fl::pfet XPK$k VDD CKQ VDD 4] [fl::nfet XNK$k VSS CKQ VSS 4]
            }
        }
        default { error "logic: no cell named '$name'" }
    }
    return $out
}

proc fl::logic_spice {p build} {
    set name [fl::logic_name [fl::logic_check $p]]
    return [fl::write_subckt $build $name "generated by magic/cells/logic.tcl" \
        [fl::logic_ports $name] [fl::logic_devices $name]]
}

# Layout: one strip of fingers, written as build/cells/NAME.gds.
proc fl::logic_layout {p build} {
    variable logic_drawn
    set name [fl::logic_name [fl::logic_check $p]]
    if {[dict exists $logic_drawn $name]} { return [dict get $logic_drawn $name] }
    dict set logic_drawn $name [fl::strip_cell $name [fl::logic_devices $name] [fl::logic_ports $name] $build]
    return [dict get $logic_drawn $name]
}
