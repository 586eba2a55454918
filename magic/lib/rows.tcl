# finger_rows: rows of single MOS fingers with their buses, straps, dummies
# and guard ring; the common body of every transistor primitive.
#   p: dict with
#     rows    list of row dicts:
#               g        finger geometry from fl::finger (one size a row)
#               fingers  list of {gate left right}: the nets of each finger's
#                        gate and left and right source/drain strips
#               gates    gate bus nets, nearest the fingers first
#               chans    channel bus nets (under the strips), nearest first
#     ring    ptap | ntap
#     bulk    {NAME INDEX} port of the ring
#     ports   list of {NAME INDEX}: port labels on the Metal3 straps
#     labels  nets labelled on their strap but not ports (for the layout check)
#     widths  {NET WIDTH} for buses and straps wider than the rule 'wire'
#             (nets that carry a branch's current); optional
# Every row gets one dummy finger at each end, tied to the ring by Metal1.
# Row 0 has its gates up; row 1 is mirrored under it with the channels
# adjacent; rows 2 and 3 repeat that under row 1.  Each net runs on a Metal2
# bus per row, and a Metal3 strap per net at the right joins its buses.
# Returns the geometry that a block's wiring needs: per net the strap's x,
# its span and the y of its buses; the ring's outer and inner boxes.

# Width of a net's bus and strap.
proc fl::bus_width {widths net} {
    return [expr {[dict exists $widths $net] ? [dict get $widths $net] : [fl::r wire]}]
}

proc fl::row_frame {row {widths {}}} {
    set g [dict get $row g]
    set bw [fl::r wire]
    set sp [fl::r wire_sp]
    set pb [expr {$bw + $sp}]
    set ext [expr {[fl::r via_box] / 2.0 + [fl::r enc]}]
    set act [dict get $g act_hw]
    set sdx [dict get $g sd_x]
    # Finger pitch: two diffusions at Act.b; the via landings keep M1.b.
    set pitch [fl::snap [expr {max(2 * $act + [fl::r Act.b], 2 * ($sdx + $ext) + [fl::r M1.b])}]]
    # Buses stack at the bus spacing, the first gate bus pb - bw/2 over the
    # gate contacts and the first channel bus pb/2 - bw/2 under the strips.
    set gb [dict create]
    set edge [expr {[dict get $g pc_y] + [dict get $g pc_hh] + $pb - $bw / 2.0 - $sp}]
    foreach net [dict get $row gates] {
        set w [fl::bus_width $widths $net]
        dict set gb $net [expr {$edge + $sp + $w / 2.0}]
        set edge [expr {$edge + $sp + $w}]
    }
    set cb [dict create]
    set edge [expr {[dict get $g sd_y0] - $pb / 2.0 + $bw / 2.0 + $sp}]
    foreach net [dict get $row chans] {
        set w [fl::bus_width $widths $net]
        dict set cb $net [expr {$edge - $sp - $w / 2.0}]
        set edge [expr {$edge - $sp - $w}]
    }
    set hi [expr {[dict get $g pc_y] + [dict get $g pc_hh]}]
    if {[dict size $gb] > 0} {
        set net [lindex [dict keys $gb] end]
        set hi [expr {max($hi, [dict get $gb $net] + [fl::bus_width $widths $net] / 2.0)}]
    }
    set lo [dict get $g poly_y0]
    if {[dict size $cb] > 0} {
        set net [lindex [dict keys $cb] end]
        set lo [expr {min($lo, [dict get $cb $net] - [fl::bus_width $widths $net] / 2.0)}]
    }
    set n [llength [dict get $row fingers]]
    return [dict create pitch $pitch gb $gb cb $cb hi $hi lo $lo n $n \
        xd1 [expr {($n + 1) * $pitch}] ext $ext]
}

proc fl::finger_rows_check {p} {
    foreach key {rows ring bulk ports} {
        if {![dict exists $p $key]} { error "finger_rows: parameter '$key' is missing" }
    }
    if {[llength [dict get $p rows]] < 1 || [llength [dict get $p rows]] > 4} {
        error "finger_rows: 1 to 4 rows"
    }
    set r 0
    foreach row [dict get $p rows] {
        foreach f [dict get $row fingers] {
            lassign $f gate left right
            if {$gate ni [dict get $row gates]} { error "finger_rows: row $r: gate net $gate has no gate bus" }
            foreach net [list $left $right] {
                if {$net ni [dict get $row chans]} { error "finger_rows: row $r: strip net $net has no channel bus" }
            }
        }
        if {[llength [dict get $row fingers]] < 1} { error "finger_rows: row $r has no finger" }
        incr r
    }
}

proc fl::finger_rows {p} {
    fl::finger_rows_check $p
    set widths [expr {[dict exists $p widths] ? [dict get $p widths] : {}}]
    set bw [fl::r wire]
    set pb [expr {$bw + [fl::r wire_sp]}]
    set gap [fl::r ring_gap]
    # Frames, row origins and senses.
    set frames {}
    set origins {}
    set senses {}
    set bottom 0.0
    set r 0
    foreach row [dict get $p rows] {
        set f [fl::row_frame $row $widths]
        set s [expr {($r % 2) == 0 ? 1 : -1}]
        if {$r == 0} {
            set y0 0.0
        } elseif {$s > 0} {
            set y0 [expr {$bottom - [fl::r wire_sp] - [dict get $f hi]}]
        } else {
            set y0 [expr {$bottom - [fl::r wire_sp] + [dict get $f lo]}]
        }
        set bottom [expr {$s > 0 ? $y0 + [dict get $f lo] : $y0 - [dict get $f hi]}]
        if {$r == 0} { set top [expr {$y0 + [dict get $f hi]}] }
        lappend frames $f
        lappend origins $y0
        lappend senses $s
        incr r
    }
    # Rows end at one x (the right dummy of the longest row), so the buses of
    # a short row out to the straps stay short; one strap per net beyond it.
    set xd1_max [tcl::mathfunc::max {*}[lmap f $frames {dict get $f xd1}]]
    set act_max [tcl::mathfunc::max {*}[lmap row [dict get $p rows] {dict get [dict get $row g] act_hw}]]
    set xl 0.0
    set nets {}
    foreach row [dict get $p rows] f $frames {
        set xl [expr {min($xl, $xd1_max - [dict get $f xd1] - [dict get [dict get $row g] act_hw])}]
        foreach net [concat [dict get $row gates] [dict get $row chans]] {
            if {$net ni $nets} { lappend nets $net }
        }
    }
    set strap [dict create]
    set edge [expr {$xd1_max + $act_max + $gap - $bw / 2.0 - [fl::r wire_sp]}]
    foreach net $nets {
        set w [fl::bus_width $widths $net]
        dict set strap $net [expr {$edge + [fl::r wire_sp] + $w / 2.0}]
        set edge [expr {$edge + [fl::r wire_sp] + $w}]
    }
    set xs_end $edge
    set ring_in [list [expr {$xl - $gap}] [expr {$bottom - $gap}] [expr {$xs_end + $gap}] [expr {$top + $gap}]]
    set busy [dict create]
    foreach row [dict get $p rows] f $frames y0 $origins s $senses {
        set x0 [expr {$xd1_max - [dict get $f xd1]}]
        fl::draw_row $row $f $x0 $y0 $s $ring_in $strap $widths
        foreach {net yl} [concat [dict get $f gb] [dict get $f cb]] {
            dict lappend busy $net [expr {$y0 + $s * $yl}]
        }
    }
    set ext [expr {[fl::r via_box] / 2.0 + [fl::r enc]}]
    set span [dict create]
    foreach net $nets {
        set w [fl::bus_width $widths $net]
        set ys [lsort -real [dict get $busy $net]]
        set ya [expr {[lindex $ys 0] - max($ext, $w / 2.0)}]
        set yb [expr {[lindex $ys end] + max($ext, $w / 2.0)}]
        if {$yb - $ya < 1.0} {
            set ym [expr {($ya + $yb) / 2.0}]
            set ya [expr {$ym - 0.5}]
            set yb [expr {$ym + 0.5}]
        }
        fl::wire metal3 [dict get $strap $net] $ya [dict get $strap $net] $yb $w
        dict set span $net [list $ya $yb]
    }
    set outer [fl::guard_ring [dict create box $ring_in kind [dict get $p ring] port [dict get $p bulk]]]
    set named [dict get $p ports]
    if {[dict exists $p labels]} {
        foreach net [dict get $p labels] { lappend named [list $net 0] }
    }
    foreach item $named {
        lassign $item net index
        if {![dict exists $strap $net]} { error "finger_rows: port $net has no bus" }
        set x [dict get $strap $net]
        set y [lindex [lsort -real [dict get $busy $net]] end]
        set box [list [expr {$x - $bw / 2.0}] [expr {$y - $bw / 2.0}] [expr {$x + $bw / 2.0}] [expr {$y + $bw / 2.0}]]
        if {$index > 0} {
            fl::pin $net $index metal3 {*}$box
        } else {
            box values {*}[lmap v $box {string cat [fl::snap $v] um}]
            label $net c metal3
        }
    }
    return [dict create strap $strap span $span busy $busy ring $outer ring_in $ring_in]
}

# One row from x0: dummies tied to the ring, fingers with their strips and gate
# stubs down to their buses, the buses out to the straps.
proc fl::draw_row {row f x0 y0 s ring_in strap {widths {}}} {
    set g [dict get $row g]
    dict with g {}
    set pitch [dict get $f pitch]
    set ext [dict get $f ext]
    set bw [fl::r wire]
    # The dummy's strips rise to a Metal1 bar over its gate contact, and the
    # bar runs out to the ring: narrow lines only (a plate over a wide finger
    # would need M1.f's 0.6 um to its neighbour).
    set h [expr {[fl::r wire] / 2.0}]
    foreach {x side} [list $x0 left [expr {$x0 + [dict get $f xd1]}] right] {
        fl::place $g $x $y0 [expr {$s < 0}]
        set yp [expr {$y0 + $s * $pc_y}]
        foreach xs [list [expr {$x - $sd_x}] [expr {$x + $sd_x}]] {
            fl::rect metal1 [expr {$xs - $sd_hw}] [expr {$y0 + $s * $sd_y1}] [expr {$xs + $sd_hw}] $yp
        }
        if {$side eq "left"} {
            fl::rect metal1 [lindex $ring_in 0] [expr {$yp - $h}] [expr {$x + $sd_x + $sd_hw}] [expr {$yp + $h}]
        } else {
            fl::rect metal1 [expr {$x - $sd_x - $sd_hw}] [expr {$yp - $h}] [lindex $ring_in 2] [expr {$yp + $h}]
        }
    }
    set k 1
    foreach finger [dict get $row fingers] {
        lassign $finger gnet nl nr
        set x [expr {$x0 + $k * $pitch}]
        fl::place $g $x $y0 [expr {$s < 0}]
        foreach {xs net} [list [expr {$x - $sd_x}] $nl [expr {$x + $sd_x}] $nr] {
            set yb [expr {$y0 + $s * [dict get $f cb $net]}]
            fl::rect metal1 [expr {$xs - $ext}] [expr {$y0 + $s * ($sd_y0 + 0.1)}] [expr {$xs + $ext}] $yb
            fl::via $xs $yb 1 2
        }
        set yb [expr {$y0 + $s * [dict get $f gb $gnet]}]
        fl::rect metal1 [expr {$x - $ext}] [expr {$y0 + $s * $pc_y}] [expr {$x + $ext}] $yb
        fl::via $x $yb 1 2
        incr k
    }
    set x_first [expr {$x0 + $pitch - $act_hw}]
    foreach {net yl} [concat [dict get $f gb] [dict get $f cb]] {
        set yb [expr {$y0 + $s * $yl}]
        set w [fl::bus_width $widths $net]
        fl::wire metal2 $x_first $yb [expr {[dict get $strap $net] + $w / 2.0}] $yb $w
        if {$w > $bw} {
            fl::ch_array [dict get $strap $net] $yb 2 3 $w $w
        } else {
            fl::via [dict get $strap $net] $yb 2 3
        }
    }
}
