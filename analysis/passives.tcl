# Hand figures of the rppd and cap_cmim units from the kit's model cards.

source [file join [file dirname [info script]] kitvalues.tcl]

namespace eval passives {
    variable models ihp-sg13g2/libs.tech/ngspice/models
    variable tnom 27.0
}

proc passives::kit_file {name root} {
    variable models
    if {$root eq ""} {
        set root [kitvalues::kit_path $models]
    }
    return [kitvalues::read_file [file join $root $name]]
}

# The text between the first match of start and the next match of end.
# Two searches, because Tcl gives a whole pattern the greediness of its
# first quantifier: start\s*(.*?)end would run on to the last end.
proc passives::block {text start end what} {
    if {![regexp -lineanchor -indices $start $text found]
            || ![regexp -lineanchor -indices -start [expr {[lindex $found 1] + 1}] $end $text stop]} {
        throw {FANLOOP VALUE} "no $what in the kit's file"
    }
    return [string range $text [lindex $found 1]+1 [lindex $stop 0]-1]
}

# name = value of a block, name not inside a longer word.
proc passives::param {block name what} {
    if {![regexp [format {(?:^|\W)%s\s*=\s*('[^']*'|\S+)} $name] $block -> value]} {
        throw {FANLOOP VALUE} "$what has no $name"
    }

    # A quoted value ends at its closing quote; Tcl's longest match may run past it.
    regexp {^'[^']*'} $value value
    return [kitvalues::number $value]
}

# {typ V bcs V wcs V}: one parameter of the .LIB sections KIND_typ, KIND_bcs, KIND_wcs.
proc passives::by_corner {text kind name} {
    set values {}
    foreach corner {typ bcs wcs} {
        set section [block $text [format {^\.LIB %s_%s\s*$} $kind $corner] {^\.ENDL} "section ${kind}_$corner"]
        dict set values $corner [param $section $name ${kind}_$corner]
    }
    return $values
}

# rsh by resistor corner (cornerRES.lib), the rppd subcircuit's and the r3_cmc model's numbers.
proc passives::rppd_card {{root ""}} {
    set card [dict create rsh [by_corner [kit_file cornerRES.lib $root] res rsh_rppd]]

    set sub [block [kit_file resistors_mod.lib $root] {^\.subckt rppd\y} {^\.ends rppd} "subcircuit rppd"]
    dict set card rzspec [param $sub rzspec rppd]
    dict set card rqrc [param $sub rqrc rppd]
    if {![regexp {weff\s*=\s*w\s*\+\s*([0-9.eE+-]+)} $sub -> dw]} {
        throw {FANLOOP VALUE} "rppd has no weff = w + ..."
    }
    dict set card dw_sub [kitvalues::decimal $dw]
    foreach name {xw tc1 tc2 tc1rc} {
        dict set card $name [param $sub $name res_rppd]
    }
    # The model card gives xw in um.
    dict set card xw [expr {[dict get $card xw] * 1e-6}]

    set mismatch [block [kit_file resistors_mod_mismatch.lib $root] {^\.subckt rppd\y} {^\.ends rppd} \
        "subcircuit rppd (mismatch)"]
    foreach name {smm_rsh smm_w smm_l} {
        dict set card $name [param $mismatch $name "res_rppd (mismatch)"]
    }
    return $card
}

# One unit, Ohm, body and both end contacts:
#   R = rsh L / (W + dw_sub + xw) (1 + tc1 dT + tc2 dT^2) + 2 rz (1 + tc1rc dT)
#   rz = (rzspec - rqrc) / W extracted, rzspec / W schematic, dT = T - 27 C.
proc passives::rppd_ohm {card w_um l_um corner temp_c {extracted 1}} {
    variable tnom
    kitvalues::doubles w_um l_um temp_c
    if {$w_um <= 0 || $l_um <= 0} {
        throw {FANLOOP VALUE} "w and l must be positive"
    }
    set dt [expr {$temp_c - $tnom}]
    set w [expr {$w_um * 1e-6}]
    set body [expr {[dict get $card rsh $corner] * $l_um * 1e-6
        / ($w + [dict get $card dw_sub] + [dict get $card xw])}]
    set body [expr {$body * (1 + [dict get $card tc1] * $dt + [dict get $card tc2] * $dt * $dt)}]
    set rz [expr {([dict get $card rzspec] - ($extracted ? [dict get $card rqrc] : 0.0)) / $w}]
    return [expr {$body + 2 * $rz * (1 + [dict get $card tc1rc] * $dt)}]
}

# Relative sigma of one unit, %, W and L in um, smm_rsh in %:
#   (sigma R / R)^2 = smm_rsh^2 / (W L) + (smm_w / (W sqrt L))^2 + (smm_l / (L sqrt W))^2
proc passives::rppd_sigma_pct {card w_um l_um} {
    kitvalues::doubles w_um l_um
    if {$w_um <= 0 || $l_um <= 0} {
        throw {FANLOOP VALUE} "w and l must be positive"
    }
    set area [expr {[dict get $card smm_rsh] ** 2 / ($w_um * $l_um)}]
    set width [expr {(100 * [dict get $card smm_w] / ($w_um * sqrt($l_um))) ** 2}]
    set length [expr {(100 * [dict get $card smm_l] / ($l_um * sqrt($w_um))) ** 2}]
    return [expr {sqrt($area + $width + $length)}]
}

# Area coefficient by capacitor corner (cornerCAP.lib), cmim_core's side wall and temperature coefficients.
proc passives::cmim_card {{root ""}} {
    set card [dict create carea [by_corner [kit_file cornerCAP.lib $root] cap cap_carea]]

    set model [block [kit_file capacitors_mod.lib $root] {^\.model cmim_core C \(} {\)} "model cmim_core"]
    foreach {name key} {CJSW cjsw TC1 tc1 TC2 tc2 TNOM tnom} {
        dict set card $key [param $model $name cmim_core]
    }

    set mismatch [block [kit_file capacitors_mod_mismatch.lib $root] {^\.subckt cap_cmim\y} {^\.ends cap_cmim} \
        "cap_cmim (mismatch)"]
    if {![regexp {cap_carea_mm\s*=\s*'agauss\(1,\s*([0-9.eE+-]+)} $mismatch -> sigma]} {
        throw {FANLOOP VALUE} "cap_cmim (mismatch) has no cap_carea_mm = agauss(1, sigma, ...)"
    }
    dict set card sigma_um [kitvalues::decimal $sigma]
    return $card
}

# One u x u um unit, fF, area and side wall (the model's, no wiring):
#   C = (cap_carea u^2 + cjsw 4 u) (1 + tc1 dT + tc2 dT^2)
proc passives::cmim_ff {card u_um corner temp_c} {
    kitvalues::doubles u_um temp_c
    if {$u_um <= 0} {
        throw {FANLOOP VALUE} "u must be positive"
    }
    set dt [expr {$temp_c - [dict get $card tnom]}]
    set c [expr {[dict get $card carea $corner] * $u_um * $u_um + [dict get $card cjsw] * 4 * $u_um}]
    return [expr {1e15 * $c * (1 + [dict get $card tc1] * $dt + [dict get $card tc2] * $dt * $dt)}]
}

# Relative sigma of one u x u um unit, %: sigma C / C = sigma_um / u.
proc passives::cmim_sigma_pct {card u_um} {
    kitvalues::doubles u_um
    if {$u_um <= 0} {
        throw {FANLOOP VALUE} "u must be positive"
    }
    return [expr {100 * [dict get $card sigma_um] / $u_um}]
}
