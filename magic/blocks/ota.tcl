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
            input_fingers 8 cascode_fingers 8 tail_fingers 28 cmfb_tail_fingers 6 \
            load_fingers 8 cmfb_load_fingers 4 cmfb_diode_fingers 2 cmfb_pair_fingers 1 \
            pmos_out_fingers 8 nmos_out_fingers 4 out_bias_fingers 4 \
            compensation {23 1} coupling {26 1} pfc {} sense_cap {26 1} \
            zero_res {2 7.5 1} pfc_res {} sense_res {1 48 8}] \
        [dict create name ota5 reference_ua 10 \
            input_fingers 12 cascode_fingers 12 tail_fingers 42 cmfb_tail_fingers 9 \
            load_fingers 12 cmfb_load_fingers 6 cmfb_diode_fingers 3 cmfb_pair_fingers 2 \
            pmos_out_fingers 12 nmos_out_fingers 6 out_bias_fingers 4 \
            compensation {26 1} coupling {22 2} pfc {} sense_cap {26 1} \
            zero_res {2 5.2 1} pfc_res {} sense_res {1 48 8}] \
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
    foreach key {compensation coupling sense_cap} {
        if {[llength [dict get $p $key]] != 2} { error "ota: $key is {unit_um count}" }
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
        lappend out {*}[fl::ota_res XRZ$side Z$side $o $zero_res]
        lappend out [list XCC$side cap_cmim [list X$side Z$side] $compensation]
        lappend out {*}[fl::ota_res XRB$side VBN G$side $bias_res]
        lappend out [list XCAC$side cap_cmim [list G$side X$side] $coupling]
        lappend out {*}[fl::ota_res XRS$side $sense CMS $sense_res]
        lappend out [list XCS$side cap_cmim [list CMS $sense] $sense_cap]
        if {$pfc ne ""} {
            lappend out {*}[fl::ota_res XRP$side $in P$side $pfc_res]
            lappend out [list XCP$side cap_cmim [list X$other P$side] $pfc]
        }
    }
    return $out
}

# A resistor of 'units' rppd units in series from a to b.
proc fl::ota_res {name a b spec} {
    lassign $spec w l units
    set out {}
    for {set k 1} {$k <= $units} {incr k} {
        set from [expr {$k == 1 ? $a : "${name}_$k"}]
        set to [expr {$k == $units ? $b : "${name}_[expr {$k + 1}]"}]
        lappend out [list $name$k rppd [list $from $to VSS] [list $w $l]]
    }
    return $out
}

proc fl::ota_spice {p build} {
    set p [fl::ota_check $p]
    file mkdir $build/spice
    set name [fl::ota_name $p]
    set f [open $build/spice/$name.spice w]
    puts $f "* $name: integrator OTA, generated by magic/blocks/ota.tcl"
    puts $f ".subckt $name INP INN OUTP OUTN SENSEP SENSEN VCM IREF VDD VSS"
    foreach dev [fl::ota_devices $p] {
        lassign $dev dname model nets params
        switch $model {
            cap_cmim {
                lassign $params u count
                puts $f "$dname [join $nets] cap_cmim w=${u}u l=${u}u m=$count"
            }
            rppd {
                lassign $params w l
                puts $f "$dname [join $nets] rppd w=${w}u l=${l}u b=0 m=1"
            }
            default {
                lassign $params w l m
                puts $f "$dname [join $nets] $model w=${w}u l=${l}u ng=1 m=$m"
            }
        }
    }
    puts $f ".ends $name"
    close $f
    return $name
}
