# ota: the integrator OTA, a two-stage fully differential amplifier.
# The first stage is an nmos pair with cascodes, a tail and pmos loads; the
# second is a push-pull stage whose nmos half is AC-coupled from the first
# stage.  Miller capacitors with zero resistors compensate it, and ota1 adds
# cross-coupled positive-feedback capacitors (PFC) from each input to the
# opposite first-stage output, which keep the common-mode loop through the
# integrating capacitors stable.  The CMFB senses the output common mode on
# SENSEP and SENSEN (the integrator ties them to OUTP and OUTN) and steers a
# share of the first-stage loads.

proc fl::ota_defaults {} {
    return [dict create name ota \
        reference_ua 20 \
        input_fingers 32 input_length 0.4 \
        cascode_fingers 32 cascode_length 0.2 \
        tail_fingers 55 cmfb_tail_fingers 10 \
        load_fingers 23 cmfb_load_fingers 2 cmfb_diode_fingers 2 cmfb_load_length 0.5 \
        cmfb_pair_fingers 4 \
        pmos_out_fingers 24 nmos_out_fingers 12 out_bias_fingers 3 replica_tail_fingers 2 \
        compensation {18 1} coupling {22 4} pfc {26 2} sense_cap {26 1} \
        zero_res {2 7.5 1} pfc_res {2 3.6 1} sense_res {1 48 4} bias_res {0.5 48 8}]
}

# The three cells: ota1 for integrator 1, ota2 for integrators 2 to 4, ota5
# for integrator 5.  ota2 and ota5 take a 10 uA reference and carry no PFC.
namespace eval fl {
    variable ota_sizes [list \
        [dict create name ota1] \
        [dict create name ota2 reference_ua 10 \
            input_fingers 5 input_length 0.35 cascode_fingers 6 cascode_length 0.3 \
            tail_fingers 25 cmfb_tail_fingers 4 \
            load_fingers 8 cmfb_load_fingers 4 cmfb_diode_fingers 2 cmfb_load_length 0.13 \
            cmfb_pair_fingers 3 pmos_out_fingers 5 nmos_out_fingers 7 out_bias_fingers 2 \
            compensation {26.15 2} coupling {26 2} pfc {} sense_cap {20 1} \
            zero_res {2 7.5 1} pfc_res {} sense_res {1 48 5}] \
        [dict create name ota5 reference_ua 10 \
            input_fingers 10 cascode_fingers 10 cascode_length 0.35 \
            tail_fingers 40 cmfb_tail_fingers 9 \
            load_fingers 12 cmfb_load_fingers 6 cmfb_diode_fingers 3 cmfb_load_length 0.15 \
            cmfb_pair_fingers 2 pmos_out_fingers 14 nmos_out_fingers 5 out_bias_fingers 4 \
            compensation {25.45 2} coupling {22 2} pfc {} sense_cap {26 1} \
            zero_res {2 8.5 1} pfc_res {} sense_res {1 48 8}] \
    ]
}

proc fl::ota_check {p} {
    set p [dict merge [fl::ota_defaults] $p]
    foreach key {input_fingers cascode_fingers tail_fingers cmfb_tail_fingers load_fingers
                 cmfb_load_fingers cmfb_diode_fingers cmfb_pair_fingers pmos_out_fingers
                 nmos_out_fingers out_bias_fingers replica_tail_fingers} {
        set v [dict get $p $key]
        if {![string is integer -strict $v] || $v < 1} { error "ota: $key must be an integer >= 1, not '$v'" }
    }
    foreach key {input_length cascode_length cmfb_load_length} {
        if {[dict get $p $key] < [fl::r Gat.a1]} { error "ota: $key = [dict get $p $key] um is under Gat.a1" }
    }
    if {[dict get $p reference_ua] <= 0} { error "ota: reference_ua must be positive" }
    foreach key {compensation coupling sense_cap pfc} {
        set v [dict get $p $key]
        if {$key eq "pfc" && $v eq ""} continue
        if {[llength $v] != 2} { error "ota: $key is {unit_um count}" }
        # The units are drawn as cap_array cells.
        if {[lindex $v 0] < 2 || [lindex $v 0] > 30} { error "ota: $key unit of [lindex $v 0] um is outside cap_cmim's 2 to 30 um" }
    }
    foreach key {zero_res sense_res bias_res} {
        if {[llength [dict get $p $key]] != 3} { error "ota: $key is {w_um l_um units}" }
    }
    if {([dict get $p pfc] eq "") != ([dict get $p pfc_res] eq "")} {
        error "ota: pfc and pfc_res come together"
    }
    return $p
}

proc fl::ota_name {p} {
    return [dict get $p name]
}

# Device list: {name model nets params}; nets in SPICE order.
proc fl::ota_devices {p} {
    set p [fl::ota_check $p]
    dict with p {}
    set n sg13_lv_nmos
    set pm sg13_lv_pmos
    set out {}
    # bias: reference diode, tails, cascode replica, pmos bias, M6 bias
    lappend out [list XB0 $n {IREF IREF VSS VSS} [list 10 1 1]]
    lappend out [list XT $n {S1 IREF VSS VSS} [list 10 1 $tail_fingers]]
    lappend out [list XCT $n {SC IREF VSS VSS} [list 10 1 $cmfb_tail_fingers]]
    lappend out [list XB1 $n {SB IREF VSS VSS} [list 10 1 1]]
    lappend out [list XBC $n {VBP VCM SB VSS} [list 7 $input_length 1]]
    lappend out [list XPD $pm {VBP VBP VDD VDD} [list 10 1 1]]
    lappend out [list XP2 $pm {VBN VBP VDD VDD} [list 10 1 $out_bias_fingers]]
    lappend out [list XD6 $n {VBN VBN VSS VSS} [list 5 0.13 1]]
    lappend out [list XR1 $n {VDD VCM SR VSS} [list 10 $input_length 1]]
    lappend out [list XRT $n {SR IREF VSS VSS} [list 10 1 $replica_tail_fingers]]
    lappend out [list XP3 $pm {VBC VBP VDD VDD} [list 10 1 1]]
    lappend out [list XDC $n {VBC VBC SR VSS} [list 1 1 1]]
    # first stage
    foreach side {A B} in {INP INN} {
        lappend out [list XM1$side $n [list Y$side $in S1 VSS] [list 10 $input_length $input_fingers]]
        lappend out [list XCA$side $n [list X$side VBC Y$side VSS] [list 10 $cascode_length $cascode_fingers]]
        lappend out [list XM3$side $pm [list X$side VBP VDD VDD] [list 10 1 $load_fingers]]
        lappend out [list XM4$side $pm [list X$side VCMFB VDD VDD] [list 10 $cmfb_load_length $cmfb_load_fingers]]
    }
    # second stage
    foreach side {A B} o {OUTP OUTN} {
        lappend out [list XM5$side $pm [list $o X$side VDD VDD] [list 10 0.13 $pmos_out_fingers]]
        lappend out [list XM6$side $n [list $o G$side VSS VSS] [list 5 0.13 $nmos_out_fingers]]
    }
    # CMFB amplifier
    lappend out [list XC1 $n {VCMFB CMS SC VSS} [list 10 0.3 $cmfb_pair_fingers]]
    lappend out [list XC2 $n {DC2 VCM SC VSS} [list 10 0.3 $cmfb_pair_fingers]]
    lappend out [list XC3 $pm {VCMFB VCMFB VDD VDD} [list 10 $cmfb_load_length $cmfb_diode_fingers]]
    lappend out [list XC4 $pm {DC2 DC2 VDD VDD} [list 10 $cmfb_load_length $cmfb_diode_fingers]]
    # passives: MIM top plate first, rppd units in series
    foreach side {A B} o {OUTP OUTN} other {B A} in {INP INN} sense {SENSEP SENSEN} {
        lappend out {*}[fl::res_units XRZ$side Z$side $o $zero_res]
        lappend out [list XCC$side cap_cmim [list X$side Z$side] $compensation]
        lappend out {*}[fl::res_units XRB$side VBN G$side $bias_res]
        lappend out [list XCAC$side cap_cmim [list G$side X$side] $coupling]
        lappend out {*}[fl::res_units XRS$side $sense CMS $sense_res]
        lappend out [list XCS$side cap_cmim [list CMS $sense] $sense_cap]
        if {$pfc ne ""} {
            lappend out {*}[fl::res_units XRP$side $in P$side $pfc_res]
            lappend out [list XCP$side cap_cmim [list X$other P$side] $pfc]
        }
    }
    return $out
}

proc fl::ota_spice {p build} {
    set p [fl::ota_check $p]
    return [fl::write_subckt $build [fl::ota_name $p] "integrator OTA, generated by magic/blocks/ota.tcl" \
        {INP INN OUTP OUTN SENSEP SENSEN VCM IREF VDD VSS} [fl::ota_devices $p]]
}

# Layout: the transistors in rows drawn by fl::finger_rows (the engine of
# the transistor primitives), each resistor a res_array, each capacitor a
# cap_array, wired through a channel (magic/lib/channel.tcl).  The rows
# take their sizes and nets from fl::ota_devices, and every device's finger
# count is checked against it.

# Row plans, one list a block: each row is {pair extras}.  A pair
# {A B k} interleaves k fingers a side in the common-centroid order of
# diffpair_cc with the extras {device count} in the middle; with no pair the
# first extra is split in halves around the others.
proc fl::ota_plan {p} {
    dict with p {}
    lassign [fl::halves $input_fingers] i0 i1
    lassign [fl::halves $cascode_fingers] c0 c1
    lassign [fl::halves $tail_fingers] t0 t1
    lassign [fl::halves $cmfb_tail_fingers] s0 s1
    lassign [fl::halves $replica_tail_fingers] r0 r1
    lassign [fl::halves $load_fingers] l0 l1
    lassign [fl::halves $out_bias_fingers] b0 b1
    lassign [fl::halves $pmos_out_fingers] o0 o1
    return [dict create \
        pair    [list nmos [list [list XM1A XM1B $i0] {}] [list [list XM1A XM1B $i1] {}]] \
        cascode [list nmos [list [list XCAA XCAB $c0] {}] [list [list XCAA XCAB $c1] {}]] \
        tail    [list nmos [list {} [list [list XT $t0] [list XCT $s0] {XB0 1} [list XRT $r0]]] \
                           [list {} [list [list XT $t1] [list XCT $s1] {XB1 1} [list XRT $r1]]]] \
        cmfb    [list nmos [list [list XC1 XC2 $cmfb_pair_fingers] {}] {{} {{XR1 1}}} {{} {{XBC 1}}}] \
        nout    [list nmos [list [list XM6A XM6B $nmos_out_fingers] {{XD6 1}}] {{} {{XDC 1}}}] \
        load    [list pmos [list [list XM3A XM3B $l0] [list {XPD 1} [list XP2 $b0]]] \
                           [list [list XM3A XM3B $l1] [list {XP3 1} [list XP2 $b1]]]] \
        out     [list pmos [list [list XM5A XM5B $o0] {}] [list [list XM5A XM5B $o1] {}] \
                           [list [list XM4A XM4B $cmfb_load_fingers] [list [list XC3 $cmfb_diode_fingers] [list XC4 $cmfb_diode_fingers]]]]]
}

# Nets that carry a branch's current, with their bus width (um): the
# supplies and the tail node about 1 mA and more, the first-stage branches
# and the outputs about half that.  The 0.3 um bus drops several tens of mV
# over a row at these currents.
proc fl::ota_widths {} {
    return {VDD 1.2 VSS 1.2 S1 1.2 XA 0.8 XB 0.8 YA 0.8 YB 0.8 OUTP 0.8 OUTN 0.8}
}

proc fl::ota_layout {p build} {
    set p [fl::ota_check $p]
    set name [fl::ota_name $p]
    set devices [fl::device_dict [fl::ota_devices $p]]
    set drawn [dict create]
    set blocks [fl::mos_blocks $name [fl::ota_plan $p] $devices [fl::ota_widths] drawn]
    set res [fl::res_blocks $devices $build drawn]

    # Capacitors, in the order of the device list.
    set caps {}
    dict for {dname d} $devices {
        lassign $d model nets params
        if {$model eq "cap_cmim"} {
            lappend caps [fl::cap_block ${name}_$dname {*}$nets $params $build]
            dict incr drawn $dname [lindex $params 1]
        }
    }

    fl::count_check $devices $drawn

    # Floor plan: the pmos, CMFB and output blocks and half the resistors
    # left of the channel; the input pair, cascodes, tail and the other
    # resistors right of it, mirrored; the A-side capacitors beyond the left
    # column (mirrored), the B side beyond the right one.
    set gap 3.0
    set left [list [dict get $blocks load] [dict get $blocks out] [dict get $blocks cmfb] [dict get $blocks nout]]
    set right [list [dict get $blocks pair] [dict get $blocks cascode] [dict get $blocks tail]]
    set k 0
    foreach r $res {
        if {$k % 4 < 2} { lappend left $r } else { lappend right $r }
        incr k
    }
    set caps_left {}
    set caps_right {}
    foreach c $caps {
        if {[string index [dict get $c cell] end] eq "A"} { lappend caps_left $c } else { lappend caps_right $c }
    }
    set nets {}
    foreach b [concat $left $right $caps] {
        foreach t [dict get $b terms] { if {[dict get $t net] ni $nets} { lappend nets [dict get $t net] } }
    }
    set wl [tcl::mathfunc::max {*}[lmap b $left {lindex [fl::ch_size $b] 0}]]
    set wr [tcl::mathfunc::max {*}[lmap b $right {lindex [fl::ch_size $b] 0}]]
    set wide {}
    dict for {net w} [fl::ota_widths] {
        dict set wide $net [list [expr {$net in {VDD VSS} ? 3.0 : $w}] $w]
    }
    set xr [expr {2 * $gap + [fl::ch_width $nets $wide]}]
    load ${name}_h -silent
    set terms {}
    lappend terms {*}[lindex [fl::ch_column $left 0.0 0.0 right 0 $gap] 0]
    lappend terms {*}[lindex [fl::ch_column $right $xr 0.0 left 1 $gap] 0]
    lappend terms {*}[lindex [fl::ch_column $caps_left [expr {-$wl - $gap}] 0.0 right 1 $gap] 0]
    lappend terms {*}[lindex [fl::ch_column $caps_right [expr {$xr + $wr + $gap}] 0.0 left 0 $gap] 0]
    set ports [fl::ch_route $terms $gap $nets \
        {{INP 1} {INN 2} {OUTP 3} {OUTN 4} {SENSEP 5} {SENSEN 6} {VCM 7} {IREF 8} {VDD 9} {VSS 10}} $wide]

    # Flat, as the primitives: Magic's hierarchical GDS loses the pSD over
    # the rppd bodies of a placed res_array.  The blocks' labels stay out.
    select top cell
    flatten -nolabels $name
    load $name
    foreach port $ports { fl::pin {*}[lrange $port 0 1] metal3 {*}[lrange $port 2 5] }
    file mkdir $build/blocks
    select top cell
    gds write $build/blocks/$name.gds
    return $name
}
