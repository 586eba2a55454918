# RC settling of a DAC unit's switch node from its extracted netlist.

source [file join [file dirname [info script]] kitvalues.tcl]

namespace eval settle {
    variable model ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib
    # F/m, the model's epsroxo times eps0
    variable eps_ox [expr {3.9 * 8.854e-12}]
    variable keys {cjorbot cjorsti cjorgat vbirbot vbirsti vbirgat pbot psti pgat toxo toxovo lov}
    variable prefixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
}

# A model value as the extraction simulates it: corner factors 1, pre_layout 0.
proc settle::model_value {text} {
    set text [string trim [string trim $text] {'"}]
    regsub -all {\ysg13g2_\w+\y} $text 1 text
    return [kitvalues::number [string map {pre_layout 0} $text]]
}

# Junction and overlap parameters of sg13g2_lv_pmos_psp, as the extraction simulates them.
proc settle::kit_pmos {{path ""}} {
    variable model
    variable keys
    if {$path eq ""} {
        set path [kitvalues::kit_path $model]
    }
    set text [kitvalues::read_file $path]

    # The model runs from its .model line to the next one or the end.
    if {![regexp -lineanchor -indices {^\.model\s+sg13g2_lv_pmos_psp\s} $text found]} {
        throw {FANLOOP VALUE} "$path: no model sg13g2_lv_pmos_psp"
    }
    set stop [string length $text]
    if {[regexp -lineanchor -indices -start [expr {[lindex $found 1] + 1}] {^\.model} $text next]} {
        set stop [lindex $next 0]
    }
    set block [string range $text [lindex $found 0] $stop-1]

    # A key counts after a blank that does not follow a word character.
    set kit {}
    foreach key $keys {
        if {![regexp [format {(?:^|\W)\s%s\s*=\s*('[^']*'|\S+)} $key] $block -> value]} {
            throw {FANLOOP VALUE} "$path: sg13g2_lv_pmos_psp has no $key"
        }
        # A quoted value ends at its closing quote; Tcl's longest match may run past it.
        regexp {^'[^']*'} $value value
        set value [model_value $value]
        if {!($value > 0)} {
            throw {FANLOOP VALUE} "$path: $key = $value is not positive"
        }
        dict set kit $key $value
    }
    return $kit
}

# A netlist value with an optional SI prefix (f p n u m).
proc settle::si {text} {
    variable prefixes
    set text [string trim $text]
    set prefix [string index $text end]
    if {[dict exists $prefixes $prefix]} {
        return [expr {[kitvalues::decimal [string range $text 0 end-1]] * [dict get $prefixes $prefix]}]
    }
    return [kitvalues::decimal $text]
}

proc settle::starts_with {text prefix} {
    return [string equal -length [string length $prefix] [string tolower $text] [string tolower $prefix]]
}

# The net itself or one of its pieces (NET__a); net in lower case.
proc settle::on_net {node net} {
    set node [string tolower $node]
    return [expr {$node eq $net || [starts_with $node ${net}__]}]
}

# Junction grading at the reverse bias: (1 + V / vbi)^-p.
proc settle::grade {reverse_v vbi p} {
    return [expr {(1 + $reverse_v / $vbi) ** -$p}]
}

# {wiring F junction F overlap F channel F} of one net of an extracted netlist:
# the wiring capacitance, each device terminal's junctions (area, STI side wall
# and gate edge, graded to the reverse bias) and gate overlap, and half the
# channel of the on switch (gate name starting with on_gate).
proc settle::node_capacitance {netlist net kit reverse_v on_gate} {
    variable eps_ox
    kitvalues::doubles reverse_v
    set net [string tolower $net]
    set parts [dict create wiring 0.0 junction 0.0 overlap 0.0 channel 0.0]
    set cov [expr {$eps_ox * [dict get $kit lov] / [dict get $kit toxovo]}]
    set cox [expr {$eps_ox / [dict get $kit toxo]}]
    set devices 0

    set handle [open $netlist]
    try {
        while {[gets $handle line] >= 0} {
            set words [regexp -all -inline {\S+} $line]
            set kind [string index [lindex $words 0] 0]
            if {$kind in {"" *}} {
                continue
            }

            if {$kind in {C c}} {
                if {[llength $words] < 4} {
                    throw {FANLOOP VALUE} "$netlist: unreadable capacitor line: [string trim $line]"
                }
                if {[on_net [lindex $words 1] $net] != [on_net [lindex $words 2] $net]} {
                    dict set parts wiring [expr {[dict get $parts wiring] + [si [lindex $words 3]]}]
                }
                continue
            }

            if {$kind ni {X x} || "sg13_lv_pmos" ni $words} {
                continue
            }
            if {[llength $words] < 4} {
                throw {FANLOOP VALUE} "$netlist: unreadable device line: [string trim $line]"
            }
            lassign $words - drain gate source
            set values {}
            foreach word [lrange $words 5 end] {
                set at [string first = $word]
                if {$at >= 0} {
                    dict set values [string range $word 0 $at-1] [string range $word $at+1 end]
                }
            }
            set w [si [dict get $values w]]
            set l [si [dict get $values l]]

            foreach {node area perimeter} [list $drain ad pd $source as ps] {
                if {![on_net $node $net]} {
                    continue
                }
                incr devices
                set a [si [dict get $values $area]]
                set p [si [dict get $values $perimeter]]
                set junction [expr {
                    $a * [dict get $kit cjorbot] * [grade $reverse_v [dict get $kit vbirbot] [dict get $kit pbot]]
                    + max($p - $w, 0.0) * [dict get $kit cjorsti]
                        * [grade $reverse_v [dict get $kit vbirsti] [dict get $kit psti]]
                    + $w * [dict get $kit cjorgat] * [grade $reverse_v [dict get $kit vbirgat] [dict get $kit pgat]]}]
                dict set parts junction [expr {[dict get $parts junction] + $junction}]
                dict set parts overlap [expr {[dict get $parts overlap] + $w * $cov}]
                if {[starts_with $gate $on_gate]} {
                    dict set parts channel [expr {[dict get $parts channel] + 0.5 * $w * $l * $cox}]
                }
            }
        }
    } finally {
        close $handle
    }

    if {$devices == 0} {
        throw {FANLOOP VALUE} "$netlist: no device terminal on net $net"
    }
    return $parts
}

# Time constant of a node discharged through a switch in deep triode, ns:
# tau = C / (Iu / Vsd).
proc settle::tau_triode_ns {capacitance_f vsd_v current_a} {
    kitvalues::doubles capacitance_f vsd_v current_a
    if {$capacitance_f <= 0 || $vsd_v <= 0 || $current_a <= 0} {
        throw {FANLOOP VALUE} "capacitance, drop and current must be positive"
    }
    return [expr {$capacitance_f * $vsd_v / $current_a * 1e9}]
}

if {[info script] eq $::argv0} {
    if {[llength $argv] < 4} {
        error "usage: tclsh analysis/settle.tcl NETLIST NET VSD_MV IU_UA ?REVERSE_V?"
    }
    lassign $argv netlist net vsd_mv iu_ua reverse_v
    set vsd_mv [kitvalues::decimal $vsd_mv]
    set iu_ua [kitvalues::decimal $iu_ua]
    set reverse_v [expr {[llength $argv] > 4 ? [kitvalues::decimal $reverse_v] : 0.55}]

    set parts [settle::node_capacitance $netlist $net [settle::kit_pmos] $reverse_v SWP]
    set total 0.0
    dict for {name value} $parts {
        set total [expr {$total + $value}]
        puts [format "c_%s_ff = %.2f" $name [expr {$value * 1e15}]]
    }
    puts [format "c_total_ff = %.2f" [expr {$total * 1e15}]]
    puts [format "tau_ns = %.4f" [settle::tau_triode_ns $total [expr {$vsd_mv * 1e-3}] [expr {$iu_ua * 1e-6}]]]
}
