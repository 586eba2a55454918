# Pelgrom figures with the kit's own mismatch coefficients.

source [file join [file dirname [info script]] kitvalues.tcl]

namespace eval pelgrom {
    variable lib ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib
    variable names {delvto_mm factuo_mm dw_mm dl_mm}
}

# {nmos {delvto_mm .. factuo_mm .. dw_mm .. dl_mm ..} pmos {..}}, each drawn
# per device (finger): threshold sigma delvto_mm / sqrt(W L) in V um, beta
# sigma factuo_mm / sqrt(W L) in um, width and length sigmas dw_mm, dl_mm in m.
proc pelgrom::kit_coefficients {{path ""}} {
    variable lib
    variable names
    if {$path eq ""} {
        set path [kitvalues::kit_path $lib]
    }
    set text [kitvalues::read_file $path]

    set found {}
    foreach mos {nmos pmos} {
        foreach name $names {
            set pattern [format {^\.param\s+sg13g2_lv_%s_%s\s*=\s*(\S+)\s*$} $mos $name]
            if {![regexp -lineanchor $pattern $text -> value]} {
                throw {FANLOOP VALUE} "$path: no sg13g2_lv_${mos}_$name"
            }
            set value [kitvalues::decimal $value]
            if {!(0 < $value && $value < 1)} {
                throw {FANLOOP VALUE} "$path: sg13g2_lv_${mos}_$name = $value is no mismatch coefficient"
            }
            dict set found $mos $name $value
        }
    }
    return $found
}

# Input offset sigma of a pair, mV, fingers of w x l um a side, at Id/gm:
#   sigma(Vos) = sqrt(2) sqrt(delvto_mm^2 + (Id/gm)^2 factuo_mm^2) / sqrt(W L)
proc pelgrom::offset_sigma_mv {coefficients w_um l_um fingers id_over_gm_v} {
    kitvalues::doubles w_um l_um fingers id_over_gm_v
    if {min($w_um, $l_um, $fingers) <= 0 || $id_over_gm_v < 0} {
        throw {FANLOOP VALUE} "w, l and fingers must be positive and Id/gm not negative"
    }
    set area [expr {$w_um * $l_um * $fingers}]
    set vt [dict get $coefficients delvto_mm]
    set beta [expr {[dict get $coefficients factuo_mm] * $id_over_gm_v}]
    return [expr {1e3 * sqrt(2.0) * hypot($vt, $beta) / sqrt($area)}]
}

# Relative current sigma of a cascoded source, %: nf fingers w x l at gm/Id and
# gds/Id, cascode of nfc fingers wc x lc. A cascode threshold shift moves the
# source's drain by as much, which moves the current by gds/Id per volt.
#   (sigma I / I)^2 = ((gm/Id delvto)^2 + factuo^2) / (nf w l) + (dw / w)^2 / nf
#                     + (dl / l)^2 / nf + (gds/Id delvto)^2 / (nfc wc lc)
proc pelgrom::source_sigma_pct {coefficients w_um l_um fingers gm_id gds_id wc_um lc_um cascode_fingers} {
    kitvalues::doubles w_um l_um fingers gm_id gds_id wc_um lc_um cascode_fingers
    if {min($w_um, $l_um, $fingers, $wc_um, $lc_um, $cascode_fingers) <= 0 || $gm_id < 0 || $gds_id < 0} {
        throw {FANLOOP VALUE} "sizes must be positive and gm/Id, gds/Id not negative"
    }
    set vt [dict get $coefficients delvto_mm]
    set area [expr {$w_um * $l_um * $fingers}]
    set sum [expr {($gm_id * $vt) ** 2 / $area
        + [dict get $coefficients factuo_mm] ** 2 / $area
        + ([dict get $coefficients dw_mm] * 1e6 / $w_um) ** 2 / $fingers
        + ([dict get $coefficients dl_mm] * 1e6 / $l_um) ** 2 / $fingers
        + ($gds_id * $vt) ** 2 / ($wc_um * $lc_um * $cascode_fingers)}]
    return [expr {100.0 * sqrt($sum)}]
}

if {[info script] eq $::argv0} {
    if {[llength $argv] < 5} {
        error "usage: tclsh analysis/pelgrom.tcl nmos|pmos W L NF IDGM"
    }
    lassign $argv mos w l fingers id_over_gm
    set sizes [lmap value [list $w $l $fingers $id_over_gm] {kitvalues::decimal $value}]
    set coefficients [dict get [pelgrom::kit_coefficients] $mos]
    puts [format "sigma_vos_mv = %.4f" [pelgrom::offset_sigma_mv $coefficients {*}$sizes]]
}
