# block: transistor, resistor and capacitor blocks of a leaf cell, placed
# by the routing channel (magic/lib/channel.tcl).  A device list holds
# {name model nets params}, nets in SPICE order.

# A resistor of 'units' rppd units in series from a to b.
proc fl::res_units {name a b spec} {
    lassign $spec w l units
    set out {}
    for {set k 1} {$k <= $units} {incr k} {
        set from [expr {$k == 1 ? $a : "${name}_$k"}]
        set to [expr {$k == $units ? $b : "${name}_[expr {$k + 1}]"}]
        lappend out [list $name$k rppd [list $from $to VSS] [list $w $l]]
    }
    return $out
}

proc fl::halves {n} {
    set a [expr {($n + 1) / 2}]
    return [list $a [expr {$n - $a}]]
}

# Device names of one row, finger by finger.
proc fl::row_order {pair extras} {
    set extras [lmap e $extras {expr {[lindex $e 1] > 0 ? $e : [continue]}}]
    set mid {}
    foreach e $extras {
        lassign $e dev n
        lappend mid {*}[lrepeat $n $dev]
    }
    if {[llength $pair]} {
        lassign $pair a b k
        set seq [string repeat ABBA [expr {$k / 2}]]
        if {$k % 2} { append seq AB }
        set names [lmap c [split $seq ""] {expr {$c eq "A" ? $a : $b}}]
    } else {
        set first [lindex $mid 0]
        set names [lsearch -all -inline -exact $mid $first]
        set mid [lsearch -all -inline -not -exact $mid $first]
    }
    set half [expr {[llength $names] / 2}]
    return [concat [lrange $names 0 [expr {$half - 1}]] $mid [lrange $names $half end]]
}

# One transistor block as a cell of its own, with its terminals for the channel.
proc fl::mos_block {cell type rows devices widths} {
    load $cell -silent
    set frows {}
    foreach row $rows {
        set order [fl::row_order {*}$row]
        set n [llength $order]
        if {$n == 0} { error "$cell has an empty row" }
        lassign [dict get $devices [lindex $order 0]] model nets params
        lassign $params w l
        set fingers {}
        set gates {}
        set chans {}
        set k 0
        foreach dev $order {
            lassign [dict get $devices $dev] model nets params
            if {$model ne "sg13_lv_$type" || [lrange $params 0 1] ne [list $w $l]} {
                error "$dev ($model [lrange $params 0 1]) does not fit the $type $w/$l row of $cell"
            }
            lassign $nets d g s
            lappend fingers [expr {$k < $n / 2 ? [list $g $s $d] : [list $g $d $s]}]
            if {$g ni $gates} { lappend gates $g }
            foreach net [list $s $d] { if {$net ni $chans} { lappend chans $net } }
            incr k
        }
        lappend frows [dict create g [fl::finger $type $w $l] fingers $fingers gates $gates chans $chans]
    }
    set ring [expr {$type eq "nmos" ? "ptap" : "ntap"}]
    set bulk [expr {$type eq "nmos" ? "VSS" : "VDD"}]
    set geo [fl::finger_rows [dict create rows $frows ring $ring bulk [list $bulk 1] ports {} widths $widths]]
    set terms {}
    set h [expr {[fl::r via_box] / 2.0 + [fl::r enc]}]
    lassign [dict get $geo ring] X0 Y0 X1 Y1
    lassign [dict get $geo ring_in] x0 y0 x1 y1
    # A strap may run on to the ring: no other Metal3 shares its x.
    dict for {net x} [dict get $geo strap] {
        lassign [dict get $geo span $net] ya yb
        lappend terms [dict create net $net kind strap x $x w [fl::bus_width $widths $net] \
            y [tcl::mathfunc::max {*}[dict get $geo busy $net]] \
            s0 [expr {$ya + $h}] s1 [expr {$yb - $h}] lo [expr {$y0 + $h}] hi [expr {$y1 - $h}]]
    }
    lappend terms [dict create net $bulk kind ring x [expr {($x1 + $X1) / 2.0}] \
        y [expr {($y0 + $y1) / 2.0}] lo [expr {$y0 + $h}] hi [expr {$y1 - $h}]]
    # An n-well reaches NW.c past its ring (fl::guard_ring).
    set e [expr {$ring eq "ntap" ? [fl::r NW.c] : 0.0}]
    return [dict create cell $cell terms $terms \
        box [list [expr {$X0 - $e}] [expr {$Y0 - $e}] [expr {$X1 + $e}] [expr {$Y1 + $e}]]]
}

# One resistor: a res_array of its units in series, PLUS on its first net.
# The pins leave through Metal3 jogs anywhere along the array; where both
# pins share a unit (one unit), the lower one keeps to the lower half.
proc fl::res_block {a b spec build} {
    lassign $spec w l units
    set rp [fl::res_array_check [dict create w $w l $l units $units join series]]
    set cell [dict get $rp name]
    if {[cellname list exists $cell] eq 0} { fl::res_array $rp $build }
    set f [fl::res_array_frame $rp]
    lassign [dict get $f ring_in] x0 y0 x1 y1
    set wd [fl::r tap_w]
    set h [expr {[fl::r via_box] / 2.0 + [fl::r enc]}]
    set lo [expr {$y0 + $h}]
    set hi [expr {$y1 - $h}]
    set mid [expr {($y0 + $y1) / 2.0}]
    lassign [dict get $f plus] xp yp
    lassign [dict get $f minus] xm ym
    set terms {}
    if {$xp == $xm} {
        set low [expr {$yp <= $ym ? "a" : "b"}]
        lappend terms [dict create net $a kind pin x $xp y $yp \
            lo [expr {$low eq "a" ? $lo : $mid + 0.5}] hi [expr {$low eq "a" ? $mid - 0.5 : $hi}]]
        lappend terms [dict create net $b kind pin x $xm y $ym \
            lo [expr {$low eq "b" ? $lo : $mid + 0.5}] hi [expr {$low eq "b" ? $mid - 0.5 : $hi}]]
    } else {
        lappend terms [dict create net $a kind pin x $xp y $yp lo $lo hi $hi]
        lappend terms [dict create net $b kind pin x $xm y $ym lo $lo hi $hi]
    }
    lappend terms [dict create net VSS kind ring x [expr {$x1 + $wd / 2.0}] \
        y [expr {($y0 + $y1) / 2.0}] lo [expr {$y0 + $h}] hi [expr {$y1 - $h}]]
    return [dict create cell $cell terms $terms \
        box [list [expr {$x0 - $wd}] [expr {$y0 - $wd}] [expr {$x1 + $wd}] [expr {$y1 + $wd}]]]
}

# One capacitor: a cap_array of its units, top plates T on 'top', the sheet
# on 'bottom'.  The top's stub leaves from its TopMetal2 strap above the
# array, the bottom's from the sheet's left edge.
proc fl::cap_block {cell top bottom spec build} {
    lassign $spec u count
    set cols [expr {int(ceil(sqrt($count)))}]
    set rows [expr {($count + $cols - 1) / $cols}]
    set map {}
    set left $count
    for {set j 0} {$j < $rows} {incr j} {
        set k [expr {min($cols, $left)}]
        lappend map "[string repeat A $k][string repeat - [expr {$cols - $k}]]"
        set left [expr {$left - $k}]
    }
    set cp [fl::cap_array_check [dict create u $u map $map]]
    set array [dict get $cp name]
    if {[cellname list exists $array] eq 0} { fl::cap_array $cp $build }
    set f [fl::cap_array_frame $cp]
    dict with f {}
    lassign [dict get $straps A] xc ya yb
    load $cell -silent
    getcell $array child 0 0 parent 0 0
    select clear
    # The strap runs on past the array; the channel puts the stack down to
    # Metal5 on it where its stub finds room.  The stack's TopMetal1 keeps
    # TM1.b (1.64 um) from the array's band.
    set hp [expr {[fl::r tm2_strap] / 2.0}]
    set lo [expr {$y1 + 1.8 + $hp}]
    set hi [expr {$lo + 3.0}]
    fl::rect metal7 [expr {$xc - $hp}] $yb [expr {$xc + $hp}] [expr {$hi + $hp}]
    set terms [list \
        [dict create net $top kind tm2 x $xc y $lo lo $lo hi $hi] \
        [dict create net $bottom kind m5 x $x0 y [expr {($y0 + $y1) / 2.0}] lo [expr {$y0 + 0.5}] hi [expr {$y1 - 0.5}]]]
    return [dict create cell $cell terms $terms box [list $x0 $y0 $x1 [expr {$hi + $hp}]]]
}

# Device lines of a subcircuit: MIM top plate first, rppd units one by one.
proc fl::spice_devices {f devices} {
    foreach dev $devices {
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
}

# Every device of the schematic drawn with its count: fingers of a
# transistor, units of a capacitor, one for each rppd unit.
proc fl::count_check {devices drawn} {
    dict for {dev d} $devices {
        lassign $d model nets params
        set want [expr {$model eq "rppd" ? 1 : [lindex $params end]}]
        set got [expr {[dict exists $drawn $dev] ? [dict get $drawn $dev] : 0}]
        if {$got != $want} { error "$dev drawn $got times, the schematic has $want" }
    }
    dict for {dev n} $drawn {
        if {![dict exists $devices $dev]} { error "$dev drawn $n times, the schematic has none" }
    }
}

# A subcircuit file build/spice/NAME.spice: a title line, then the devices.
proc fl::write_subckt {build name title ports devices} {
    file mkdir $build/spice
    set f [open $build/spice/$name.spice w]
    puts $f "* $name: $title"
    puts $f ".subckt $name [join $ports]"
    fl::spice_devices $f $devices
    puts $f ".ends $name"
    close $f
    return $name
}

# The device list as a dict: name -> {model nets params}.
proc fl::device_dict {devices} {
    set out [dict create]
    foreach dev $devices { dict set out [lindex $dev 0] [lrange $dev 1 end] }
    return $out
}

# One transistor block a plan entry, cells NAME_BLOCK; counts each finger
# drawn into the dict named by drawn_var.
proc fl::mos_blocks {name plan devices widths drawn_var} {
    upvar $drawn_var drawn
    set blocks [dict create]
    dict for {blk rows} $plan {
        set type [lindex $rows 0]
        dict set blocks $blk [fl::mos_block ${name}_$blk $type [lrange $rows 1 end] $devices $widths]
        foreach row [lrange $rows 1 end] {
            foreach dev [fl::row_order {*}$row] { dict incr drawn $dev }
        }
    }
    return $blocks
}

# One res_array block a resistor (rppd units XNAME1 ... in series), in the
# order of the device list; counts each unit drawn.
proc fl::res_blocks {devices build drawn_var} {
    upvar $drawn_var drawn
    set groups [dict create]
    dict for {dname d} $devices {
        if {[lindex $d 0] eq "rppd"} { dict lappend groups [regsub {[0-9]+$} $dname ""] $dname }
    }
    set out {}
    dict for {group units} $groups {
        lassign [dict get $devices [lindex $units 0]] model nets params
        set b [lindex [dict get $devices [lindex $units end]] 1 1]
        lappend out [fl::res_block [lindex $nets 0] $b [list {*}$params [llength $units]] $build]
        foreach u $units { dict incr drawn $u }
    }
    return $out
}
