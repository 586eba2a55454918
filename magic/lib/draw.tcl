# Shared drawing procs: grid snapping, rectangles, via stacks, port labels and
# the wrapper around the kit's MOS generator.  Coordinates are in um.

proc fl::snap {x} {
    set g [fl::r grid]
    return [format %.3f [expr {round($x / $g) * $g}]]
}

# Paint one layer over a rectangle given by two corners in any order.
proc fl::rect {layer x0 y0 x1 y1} {
    set xa [fl::snap [expr {min($x0, $x1)}]]
    set xb [fl::snap [expr {max($x0, $x1)}]]
    set ya [fl::snap [expr {min($y0, $y1)}]]
    set yb [fl::snap [expr {max($y0, $y1)}]]
    if {$xb <= $xa || $yb <= $ya} { error "fl::rect: empty $layer box $x0 $y0 $x1 $y1" }
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# A wire of width wd between two points on one axis (horizontal or vertical).
proc fl::wire {layer x0 y0 x1 y1 wd} {
    set h [expr {$wd / 2.0}]
    if {$y0 == $y1} {
        fl::rect $layer $x0 [expr {$y0 - $h}] $x1 [expr {$y0 + $h}]
    } elseif {$x0 == $x1} {
        fl::rect $layer [expr {$x0 - $h}] $y0 [expr {$x0 + $h}] $y1
    } else {
        error "fl::wire: $layer wire is neither horizontal nor vertical"
    }
}

# Via stack centred at (x, y) from metal $from up to metal $to (1..3), each
# via box with metal on both sides enclosing it by the rule 'enc'.
proc fl::via {x y from to} {
    set h [expr {[fl::r via_box] / 2.0}]
    set e [expr {$h + [fl::r enc]}]
    for {set m $from} {$m < $to} {incr m} {
        fl::rect metal$m [expr {$x - $e}] [expr {$y - $e}] [expr {$x + $e}] [expr {$y + $e}]
        fl::rect via$m [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        fl::rect metal[expr {$m + 1}] [expr {$x - $e}] [expr {$y - $e}] [expr {$x + $e}] [expr {$y + $e}]
    }
}

# A port label on metal over a rectangle, numbered in the order given.
proc fl::pin {name index layer x0 y0 x1 y1} {
    box values [fl::snap $x0]um [fl::snap $y0]um [fl::snap $x1]um [fl::snap $y1]um
    label $name c $layer
    select area label
    port make $index
    select clear
}

# One MOS finger from the kit's generator (nf = 1, gate contact on top, no
# vias: fanloop draws its own, see the architecture's known tool facts).
# Returns a dict: cell (the generated cell's name) and the finger's geometry
# in its own frame (origin as the generator sets it):
#   sd_x   centre of the source/drain contact strips (at -sd_x and +sd_x)
#   sd_hw  half width of the Metal1 over those strips
#   sd_y0 sd_y1  Metal1 strip bottom and top
#   pc_y   centre of the gate contact; pc_hh its half height
#   act_hw half width of the diffusion
proc fl::finger {type w l} {
    variable fingers
    set key "$type $w $l"
    if {[info exists fingers($key)]} { return $fingers($key) }
    if {$type ni {nmos pmos}} { error "fl::finger: type is nmos or pmos, not '$type'" }
    set kit $sg13g2::ruleset
    set lmin [fl::r Gat.a1]
    if {$l < $lmin} { error "fl::finger: l = $l um is under Gat.a1 ($lmin um)" }
    if {$w < 0.3} { error "fl::finger: w = $w um is under 0.3 um (the generator's contacts need it)" }
    pushbox
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$type fl_probe w $w l $l nf 1 m 1 guard 0 \
        viasrc 0 viadrn 0 viagate 0 topc 1 botc 0 full_metal 1 doports 0
    set cell [instance list celldef fl_probe]
    select cell fl_probe
    delete
    popbox
    set cs [dict get $kit contact_size]
    set ms [dict get $kit metal_surround]
    set ds [dict get $kit diff_surround]
    set up [expr {[dict get $kit gate_to_polycont] + $cs / 2.0 + [dict get $kit poly_surround]}]
    # The generator centres the poly between its bottom extension and the
    # top contact; the gate centre sits below the origin by this much.
    set yc [expr {([dict get $kit gate_extension] - $up) / 2.0}]
    set g [dict create cell $cell w $w l $l type $type \
        sd_x   [expr {$l / 2.0 + [dict get $kit gate_to_diffcont]}] \
        sd_hw  [expr {$cs / 2.0 + $ms}] \
        sd_y0  [expr {$yc - $w / 2.0 + $ds}] \
        sd_y1  [expr {$yc + $w / 2.0 - $ds}] \
        pc_y   [expr {$yc + $w / 2.0 + [dict get $kit gate_to_polycont]}] \
        pc_hh  [expr {$cs / 2.0}] \
        act_hw [expr {$l / 2.0 + [dict get $kit gate_to_diffcont] + $cs / 2.0 + $ds}] \
        poly_y0 [expr {$yc - $w / 2.0 - [dict get $kit gate_extension]}]]
    set fingers($key) $g
    return $g
}

# Place finger g with its origin at (x, y); flip = 1 mirrors it top to bottom.
proc fl::place {g x y flip} {
    set t [expr {$flip ? "v" : ""}]
    getcell [dict get $g cell] child 0 0 parent [fl::snap $x]um [fl::snap $y]um {*}$t
    select clear
}

# Write the edit cell, flattened, as build/mag/NAME.mag and build/gds/NAME.gds.
proc fl::write_cell {name build} {
    file mkdir $build/mag $build/gds
    select top cell
    flatten $name
    load $name
    select top cell
    cellname filepath $name $build/mag
    save
    gds write $build/gds/$name.gds
}
