# channel: blocks in columns on both sides of a routing channel.  Each net
# has a Metal3 track in the channel; each terminal of a block reaches its
# track by a horizontal Metal4 stub (Metal5 for the MIM arrays' terminals).
#
# A block is a dict: cell, box {x0 y0 x1 y1} (its extent in its own frame,
# wells included) and terms, a list of terminal dicts in that frame:
#   net   the net
#   kind  strap  Metal3 at x from s0 to s1, w wide, extended when the stub
#                leaves outside that (lo to hi)
#         ring   Metal1 at x (a guard ring's side), lo to hi
#         pin    Metal1 at x, y; a Metal3 jog takes it to a height lo to hi
#         m5     Metal5 at x, lo to hi
#         tm2    TopMetal2 at x, lo to hi: a stack down to Metal5 there
#   x y lo hi    y is the preferred height (for a pin, the pin's)

namespace eval fl {
    variable ch_m4 {}
    variable ch_m5 {}
}

# Place a block with its box's lower left corner at (X, Y); flip = 1 mirrors
# it left to right.  Returns its terminals in the parent's frame.
proc fl::ch_place {block X Y flip} {
    lassign [dict get $block box] x0 y0 x1 y1
    set oy [expr {$Y - $y0}]
    if {$flip} {
        set ox [expr {$X + $x1}]
        getcell [dict get $block cell] child 0 0 parent [fl::snap $ox]um [fl::snap $oy]um h
    } else {
        set ox [expr {$X - $x0}]
        getcell [dict get $block cell] child 0 0 parent [fl::snap $ox]um [fl::snap $oy]um
    }
    select clear
    set out {}
    foreach t [dict get $block terms] {
        set x [dict get $t x]
        dict set t x [expr {$flip ? $ox - $x : $ox + $x}]
        foreach k {y lo hi s0 s1} {
            if {![dict exists $t $k]} continue
            dict set t $k [expr {[dict get $t $k] + $oy}]
        }
        lappend out $t
    }
    return $out
}

# Width and height of a block's box.
proc fl::ch_size {block} {
    lassign [dict get $block box] x0 y0 x1 y1
    return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}

# Stack blocks downwards from Ytop, 'gap' apart, each box's left or right
# edge at X (align); flip = 1 mirrors each block.  Returns {terms bottom}.
proc fl::ch_column {blocks X Ytop align flip gap} {
    set terms {}
    set y $Ytop
    foreach b $blocks {
        lassign [fl::ch_size $b] w h
        set y [expr {$y - $h}]
        set x [expr {$align eq "right" ? $X - $w : $X}]
        lappend terms {*}[fl::ch_place $b $x $y $flip]
        set y [expr {$y - $gap}]
    }
    return [list $terms [expr {$y + $gap}]]
}

# True if a stub on 'layer' at height y, hw either side, from xa to xb would
# come within the bus spacing of one already taken.
proc fl::ch_clash {layer y hw xa xb} {
    variable ch_$layer
    set sp [fl::r wire_sp]
    foreach s [set ch_$layer] {
        lassign $s ys hs a b
        if {abs($ys - $y) < $hs + $hw + $sp - 1e-9 && $a < $xb + $sp && $xa < $b + $sp} { return 1 }
    }
    return 0
}

# Heights from lo to hi on the grid, nearest the preferred one first.
proc fl::ch_heights {t} {
    set g [fl::r grid]
    set lo [dict get $t lo]
    set hi [dict get $t hi]
    set y0 [expr {min(max([dict get $t y], $lo), $hi)}]
    set out {}
    set n [expr {int(round(($hi - $lo) / $g))}]
    for {set k 0} {$k <= $n} {incr k} {
        lappend out [fl::snap [expr {$lo + $k * $g}]]
    }
    return [lsort -command [list apply {{y0 a b} {
        set d [expr {abs($a - $y0) - abs($b - $y0)}]
        expr {$d < 0 ? -1 : ($d > 0 ? 1 : 0)}
    }} $y0] $out]
}

# A via stack from metal 'from' to 'to' whose middle pads meet the metals'
# least area (M2.d, M3.d, M4.d: 0.144 um2): 0.5 um long, along y on Metal2
# and Metal3, along x on Metal4 (where the channel's stubs pass above and
# below).
proc fl::ch_via {x y from to} {
    fl::via $x $y $from $to
    set h [expr {[fl::r via_box] / 2.0 + [fl::r enc]}]
    for {set m [expr {$from + 1}]} {$m < $to} {incr m} {
        if {$m == 4} {
            fl::rect metal4 [expr {$x - 0.25}] [expr {$y - $h}] [expr {$x + 0.25}] [expr {$y + $h}]
        } else {
            fl::rect metal$m [expr {$x - $h}] [expr {$y - 0.25}] [expr {$x + $h}] [expr {$y + 0.25}]
        }
    }
}

# Vias at the via pitch (V1.b and the like, 0.22 um apart) that fit in a
# span: their offsets from its centre.
proc fl::ch_offsets {span} {
    set pitch [expr {[fl::r via_box] + [fl::r V1.b]}]
    set n [expr {max(1, int(($span - 2 * [fl::r enc]) / $pitch + 1e-9))}]
    set out {}
    for {set k 0} {$k < $n} {incr k} { lappend out [expr {($k - ($n - 1) / 2.0) * $pitch}] }
    return $out
}

# An array of via stacks centred at (x, y), as many as fit wx by wy, each
# metal from 'from' to 'to' one plate over the array (its pads would
# otherwise stand closer than the metal spacing).  One via alone takes the
# pads of fl::ch_via.
proc fl::ch_array {x y from to wx wy} {
    set xs [fl::ch_offsets $wx]
    set ys [fl::ch_offsets $wy]
    if {[llength $xs] == 1 && [llength $ys] == 1} {
        fl::ch_via $x $y $from $to
        return
    }
    foreach dx $xs {
        foreach dy $ys { fl::via [expr {$x + $dx}] [expr {$y + $dy}] $from $to }
    }
    set e [expr {[fl::r via_box] / 2.0 + [fl::r enc]}]
    for {set m $from} {$m <= $to} {incr m} {
        fl::rect metal$m [expr {$x + [lindex $xs 0] - $e}] [expr {$y + [lindex $ys 0] - $e}] \
            [expr {$x + [lindex $xs end] + $e}] [expr {$y + [lindex $ys end] + $e}]
    }
}

# TopMetal2 down to Metal5 at (x, y): TopVia2 and TopVia1 with their pads.
proc fl::ch_top_stack {x y} {
    set hp [expr {[fl::r tm2_strap] / 2.0}]
    set v2 [expr {[fl::r tv2_box] / 2.0}]
    set v1 [expr {[fl::r tv1_box] / 2.0}]
    set m5 [expr {$v1 + 0.2}]
    fl::rect metal7 [expr {$x - $hp}] [expr {$y - $hp}] [expr {$x + $hp}] [expr {$y + $hp}]
    fl::rect via6 [expr {$x - $v2}] [expr {$y - $v2}] [expr {$x + $v2}] [expr {$y + $v2}]
    fl::rect metal6 [expr {$x - $hp}] [expr {$y - $hp}] [expr {$x + $hp}] [expr {$y + $hp}]
    fl::rect via5 [expr {$x - $v1}] [expr {$y - $v1}] [expr {$x + $v1}] [expr {$y + $v1}]
    fl::rect metal5 [expr {$x - $m5}] [expr {$y - $m5}] [expr {$x + $m5}] [expr {$y + $m5}]
}

# Width of the tracks of 'nets' with their spaces (see fl::ch_route).
proc fl::ch_width {nets wide} {
    set total 0.0
    foreach net $nets {
        set w [expr {[dict exists $wide $net] ? [lindex [dict get $wide $net] 0] : [fl::r wire]}]
        set total [expr {$total + $w + [fl::r wire_sp]}]
    }
    return $total
}

# Route terminals to tracks from x0, in the order of 'nets' (every
# terminal's net must be there).  wide: {NET {track_width stub_width}} for
# nets that carry current (others take the bus width); top, if given, is
# the height to which the ports' tracks run.  Returns, for each of 'ports'
# ({NAME INDEX}), {NAME INDEX x0 y0 x1 y1}: a box on its track's top.
proc fl::ch_route {terms x0 nets ports {wide {}} {top ""}} {
    variable ch_m4
    variable ch_m5
    set ch_m4 {}
    set ch_m5 {}
    set bw [fl::r wire]
    set sp [fl::r wire_sp]
    set track [dict create]
    set tw [dict create]
    set sw [dict create]
    set x $x0
    foreach net $nets {
        lassign [expr {[dict exists $wide $net] ? [dict get $wide $net] : [list $bw $bw]}] a b
        dict set tw $net $a
        dict set sw $net $b
        dict set track $net [expr {$x + $a / 2.0}]
        set x [expr {$x + $a + $sp}]
    }
    foreach t $terms {
        if {![dict exists $track [dict get $t net]]} { error "ch_route: net [dict get $t net] has no track" }
    }
    # Metal5 stubs first (the MIM landings have one height each); each also
    # takes a Metal4 landing on its track, which the Metal4 stubs avoid.
    set placed {}
    foreach pass {m5 m4} {
        foreach t $terms {
            set kind [dict get $t kind]
            if {($pass eq "m5") != ($kind in {m5 tm2})} continue
            set net [dict get $t net]
            set hw [expr {[dict get $sw $net] / 2.0}]
            set ht [expr {[dict get $tw $net] / 2.0}]
            # A lone via's Metal4 pad reaches 0.25 um (fl::ch_via).
            set hl [expr {max($ht, 0.25)}]
            set x [dict get $t x]
            set xt [dict get $track $net]
            set xa [expr {min($x - $hw, $xt - $ht)}]
            set xb [expr {max($x + $hw, $xt + $ht)}]
            # A wide stub keeps its whole width inside the terminal's range.
            set room [expr {$hw - $bw / 2.0}]
            set range [dict replace $t lo [expr {[dict get $t lo] + $room}] hi [expr {[dict get $t hi] - $room}]]
            if {[dict get $range lo] > [dict get $range hi] + 1e-9} { error "ch_route: $net's stub is wider than its terminal at $x" }
            set found ""
            foreach y [fl::ch_heights $range] {
                if {$pass eq "m4"} {
                    if {[fl::ch_clash m4 $y $hw $xa $xb]} continue
                } else {
                    if {[fl::ch_clash m5 $y $hw $xa $xb]} continue
                    if {[fl::ch_clash m4 $y $hw [expr {$xt - $hl}] [expr {$xt + $hl}]]} continue
                }
                set found $y
                break
            }
            if {$found eq ""} { error "ch_route: no free height for $net ($kind at $x, [dict get $t lo] to [dict get $t hi])" }
            if {$pass eq "m4"} {
                lappend ch_m4 [list $found $hw $xa $xb]
            } else {
                lappend ch_m5 [list $found $hw $xa $xb]
                lappend ch_m4 [list $found $hw [expr {$xt - $hl}] [expr {$xt + $hl}]]
            }
            dict set t y_stub $found
            lappend placed $t
        }
    }
    # Stubs with their vias.
    set ends [dict create]
    foreach t $placed {
        set net [dict get $t net]
        set x [dict get $t x]
        set y [dict get $t y_stub]
        set xt [dict get $track $net]
        set w [dict get $sw $net]
        set hw [expr {$w / 2.0}]
        switch [dict get $t kind] {
            strap {
                set yc [expr {min(max($y, [dict get $t s0]), [dict get $t s1])}]
                set ws [expr {[dict exists $t w] ? [dict get $t w] : $bw}]
                fl::rect metal3 [expr {$x - $ws / 2.0}] [expr {min($yc, $y - $hw)}] [expr {$x + $ws / 2.0}] [expr {max($yc, $y + $hw)}]
                fl::ch_array $x $y 3 4 $ws $w
            }
            ring  { fl::ch_array $x $y 1 4 $bw $w }
            pin {
                set yp [dict get $t y]
                fl::ch_via $x $yp 1 3
                fl::rect metal3 [expr {$x - $bw / 2.0}] [expr {$yp - 0.25}] [expr {$x + $bw / 2.0}] [expr {$yp + 0.25}]
                if {abs($yp - $y) > 1e-9} { fl::wire metal3 $x $yp $x $y $bw }
                fl::ch_array $x $y 3 4 $bw $w
            }
            m5 {}
            tm2 { fl::ch_top_stack $x $y }
            default { error "ch_route: terminal kind [dict get $t kind]" }
        }
        set layer [expr {[dict get $t kind] in {m5 tm2} ? "metal5" : "metal4"}]
        set mtop [expr {$layer eq "metal5" ? 5 : 4}]
        set ht [expr {[dict get $tw $net] / 2.0}]
        fl::rect $layer [expr {min($x, $xt - $ht)}] [expr {$y - $hw}] [expr {max($x, $xt + $ht)}] [expr {$y + $hw}]
        fl::ch_array $xt $y 3 $mtop [dict get $tw $net] $w
        dict lappend ends $net [list [expr {$y - $hw}] [expr {$y + $hw}]]
    }
    # Tracks, and the port boxes at each track's top.
    set named [dict create]
    set boxes {}
    foreach p $ports { dict set named [lindex $p 0] [lindex $p 1] }
    foreach net $nets {
        if {![dict exists $ends $net]} { error "ch_route: net $net has no terminal" }
        set ya [tcl::mathfunc::min {*}[lmap e [dict get $ends $net] {lindex $e 0}]]
        set yb [tcl::mathfunc::max {*}[lmap e [dict get $ends $net] {lindex $e 1}]]
        set xt [dict get $track $net]
        set ht [expr {[dict get $tw $net] / 2.0}]
        if {$yb - $ya < 1.0} { set yb [expr {$ya + 1.0}] }
        if {$top ne "" && [dict exists $named $net]} { set yb [expr {max($yb, $top)}] }
        fl::rect metal3 [expr {$xt - $ht}] $ya [expr {$xt + $ht}] $yb
        if {[dict exists $named $net]} {
            lappend boxes [list $net [dict get $named $net] [expr {$xt - $ht}] [expr {$yb - $bw}] [expr {$xt + $ht}] $yb]
        }
    }
    return $boxes
}
