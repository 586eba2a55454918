# cap_array: cap_cmim unit capacitors in an array with a full ring of dummy
# units, a common bottom plate (BOT) and top plates grouped by a map.
#   u      unit side, um (w = l)
#   map    list of row strings, one character a unit: a group letter or
#          digit (its top plates join port T<char>), or '-' for an inner
#          dummy (it must touch the dummy ring through other dummies)
#   name   cell name (default cap_array_u<u>_<rows>x<cols>_<tag>)
#   tag    name suffix (default: the groups, e.g. AB)
# The bottom plate is one Metal5 sheet under every unit.  A group's units in
# one row share a TopMetal1 plate; a TopMetal2 strap over one column joins a
# group's rows (TopVia2) and carries its port.  Dummy units (the ring and the
# '-' units) have their TopMetal1 merged into one ring that TopVia1 ties to the
# Metal5 sheet outside the array: both plates on BOT.  No 'guard 1' (that
# makes a cap_rfcmim).  Ports: T<char> for each group, in map order, then BOT.

proc fl::cap_array_defaults {} {
    return [dict create u 5 map {AB} name "" tag ""]
}

proc fl::cap_array_groups {map} {
    set groups {}
    foreach row $map {
        foreach c [split $row ""] {
            if {$c ne "-" && $c ni $groups} { lappend groups $c }
        }
    }
    return $groups
}

proc fl::cap_array_check {p} {
    set p [dict merge [fl::cap_array_defaults] $p]
    set map [dict get $p map]
    if {[llength $map] < 1} { error "cap_array: map has no row" }
    set nx [string length [lindex $map 0]]
    foreach row $map {
        if {[string length $row] != $nx} { error "cap_array: map rows differ in length" }
        if {![regexp {^[A-Z0-9-]+$} $row]} { error "cap_array: map row '$row' holds a character other than A-Z, 0-9, -" }
    }
    if {[llength [fl::cap_array_groups $map]] < 1} { error "cap_array: map has no active unit" }
    set u [dict get $p u]
    if {$u < 2 || $u > 30} { error "cap_array: u = $u um is outside cap_cmim's 2 to 30 um" }
    if {[dict get $p tag] eq ""} { dict set p tag [join [fl::cap_array_groups $map] ""] }
    if {[dict get $p name] eq ""} { dict set p name [fl::cap_array_name $p] }
    return $p
}

proc fl::cap_array_name {p} {
    set map [dict get $p map]
    return [string map {. p} "cap_array_u[dict get $p u]_[llength $map]x[string length [lindex $map 0]]_[dict get $p tag]"]
}

# Grid of characters with the dummy ring: rows 0..ny+1, columns 0..nx+1.
proc fl::cap_grid {map} {
    set nx [string length [lindex $map 0]]
    set ring [string repeat "-" [expr {$nx + 2}]]
    set grid [list $ring]
    foreach row $map { lappend grid "-$row-" }
    lappend grid $ring
    return $grid
}

# Every '-' must reach the ring through '-' cells (their TopMetal1 joins).
proc fl::cap_dummies_reach_ring {grid} {
    set ny [llength $grid]
    set nx [string length [lindex $grid 0]]
    set seen [dict create]
    set todo {}
    for {set j 0} {$j < $ny} {incr j} {
        for {set i 0} {$i < $nx} {incr i} {
            if {$j == 0 || $i == 0 || $j == $ny - 1 || $i == $nx - 1} {
                dict set seen $i,$j 1
                lappend todo [list $i $j]
            }
        }
    }
    while {[llength $todo]} {
        set todo [lassign $todo cell]
        lassign $cell i j
        foreach {di dj} {1 0 -1 0 0 1 0 -1} {
            set a [expr {$i + $di}]
            set b [expr {$j + $dj}]
            if {$a < 0 || $b < 0 || $a >= $nx || $b >= $ny || [dict exists $seen $a,$b]} continue
            if {[string index [lindex $grid $b] $a] eq "-"} {
                dict set seen $a,$b 1
                lappend todo [list $a $b]
            }
        }
    }
    for {set j 0} {$j < $ny} {incr j} {
        for {set i 0} {$i < $nx} {incr i} {
            if {[string index [lindex $grid $j] $i] eq "-" && ![dict exists $seen $i,$j]} {
                error "cap_array: inner dummy at row [expr {$j - 1}], column [expr {$i - 1}] does not reach the ring"
            }
        }
    }
}

# Runs of one group within each row: {char row first last} (map coordinates).
proc fl::cap_segments {map} {
    set out {}
    set j 0
    foreach row $map {
        set i 0
        while {$i < [string length $row]} {
            set c [string index $row $i]
            set k $i
            while {$k + 1 < [string length $row] && [string index $row [expr {$k + 1}]] eq $c} { incr k }
            if {$c ne "-"} { lappend out [list $c $j $i $k] }
            set i [expr {$k + 1}]
        }
        incr j
    }
    return $out
}

# The column of each group's strap: the last column that all its runs cover.
proc fl::cap_strap_columns {map} {
    set cols [dict create]
    foreach c [fl::cap_array_groups $map] {
        set lo 0
        set hi 1000000
        foreach s [fl::cap_segments $map] {
            lassign $s g j a b
            if {$g ne $c} continue
            set lo [expr {max($lo, $a)}]
            set hi [expr {min($hi, $b)}]
        }
        if {$lo > $hi} { error "cap_array: the runs of group $c share no column for its strap" }
        dict set cols $c $hi
    }
    return $cols
}

# Geometry of an array in its own frame: the unit pitch, the Metal5 sheet
# (band included) and each group's TopMetal2 strap {x y_bottom y_top}.
proc fl::cap_array_frame {p} {
    set map [dict get $p map]
    set grid [fl::cap_grid $map]
    set cols [fl::cap_strap_columns $map]
    set u [dict get $p u]
    set pitch [expr {$u + [fl::r mim_gap]}]
    set band [fl::r mim_band]
    set ny [llength $grid]
    set nx [string length [lindex $grid 0]]
    set h [expr {$u / 2.0}]
    set sw [fl::r tm2_strap]
    set straps [dict create]
    foreach c [fl::cap_array_groups $map] {
        set rows {}
        foreach s [fl::cap_segments $map] {
            lassign $s g j a b
            if {$g eq $c} { lappend rows [expr {-($j + 1) * $pitch}] }
        }
        dict set straps $c [list [expr {([dict get $cols $c] + 1) * $pitch}] \
            [expr {[tcl::mathfunc::min {*}$rows] - $sw / 2.0}] [expr {[tcl::mathfunc::max {*}$rows] + $sw / 2.0}]]
    }
    return [dict create pitch $pitch nx $nx ny $ny \
        x0 [expr {-$h - $band}] x1 [expr {($nx - 1) * $pitch + $h + $band}] \
        y0 [expr {-($ny - 1) * $pitch - $h - $band}] y1 [expr {$h + $band}] straps $straps]
}

proc fl::cap_array {p build} {
    set p [fl::cap_array_check $p]
    set name [dict get $p name]
    set map [dict get $p map]
    set grid [fl::cap_grid $map]
    fl::cap_dummies_reach_ring $grid
    load ${name}_h -silent
    set u [dict get $p u]
    set f [fl::cap_array_frame $p]
    dict with f {}
    set inset [fl::r tm1_inset]
    set band [fl::r mim_band]
    # Units: the kit's generator, no ports, no guard; centres on the pitch.
    pushbox
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim fl_cprobe w $u l $u nx 1 ny 1 doports 0
    set cell [instance list celldef fl_cprobe]
    select cell fl_cprobe
    delete
    popbox
    for {set j 0} {$j < $ny} {incr j} {
        for {set i 0} {$i < $nx} {incr i} {
            getcell $cell child 0 0 parent [fl::snap [expr {$i * $pitch}]]um [fl::snap [expr {-$j * $pitch}]]um
            select clear
        }
    }
    set h [expr {$u / 2.0}]
    # The bottom plate: one Metal5 sheet.
    fl::rect metal5 $x0 $y0 $x1 $y1
    # Dummy TopMetal1: the ring band out to the sheet's edge, and each '-' joined
    # to its dummy neighbours.
    set pi [expr {$h - $inset}]
    fl::rect metal6 $x0 [expr {-$pi}] $x1 $y1
    fl::rect metal6 $x0 $y0 $x1 [expr {-($ny - 1) * $pitch + $pi}]
    fl::rect metal6 $x0 $y0 $pi $y1
    fl::rect metal6 [expr {($nx - 1) * $pitch - $pi}] $y0 $x1 $y1
    for {set j 1} {$j < $ny - 1} {incr j} {
        for {set i 1} {$i < $nx - 1} {incr i} {
            if {[string index [lindex $grid $j] $i] ne "-"} continue
            set xc [expr {$i * $pitch}]
            set yc [expr {-$j * $pitch}]
            foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                if {[string index [lindex $grid [expr {$j + $dj}]] [expr {$i + $di}]] ne "-"} continue
                set xn [expr {$xc + $di * $pitch}]
                set yn [expr {$yc - $dj * $pitch}]
                fl::rect metal6 [expr {min($xc, $xn) - $pi}] [expr {min($yc, $yn) - $pi}] \
                    [expr {max($xc, $xn) + $pi}] [expr {max($yc, $yn) + $pi}]
            }
        }
    }
    # TopVia1 rows in the outer band tie the dummies' TopMetal1 to the sheet.
    set vb [fl::r tv1_box]
    set vpitch [fl::r tv1_pitch]
    set yv [expr {$h + $band / 2.0}]
    for {set x [expr {$x0 + $band / 2.0}]} {$x <= $x1 - $band / 2.0 + 1e-9} {set x [expr {$x + $vpitch}]} {
        foreach y [list $yv [expr {$y0 + $band / 2.0}]] {
            fl::rect via5 [expr {$x - $vb / 2.0}] [expr {$y - $vb / 2.0}] [expr {$x + $vb / 2.0}] [expr {$y + $vb / 2.0}]
        }
    }
    # Active runs: one TopMetal1 plate over each run's units.
    foreach s [fl::cap_segments $map] {
        lassign $s c j a b
        set yc [expr {-($j + 1) * $pitch}]
        fl::rect metal6 [expr {($a + 1) * $pitch - $pi}] [expr {$yc - $pi}] [expr {($b + 1) * $pitch + $pi}] [expr {$yc + $pi}]
    }
    # Group straps: TopMetal2 over the chosen column, TopVia2 on each run.
    set sw [fl::r tm2_strap]
    set v2 [fl::r tv2_box]
    set idx 1
    foreach c [fl::cap_array_groups $map] {
        lassign [dict get $straps $c] xc ya yb
        foreach s [fl::cap_segments $map] {
            lassign $s g j a b
            if {$g ne $c} continue
            set yc [expr {-($j + 1) * $pitch}]
            fl::rect via6 [expr {$xc - $v2 / 2.0}] [expr {$yc - $v2 / 2.0}] [expr {$xc + $v2 / 2.0}] [expr {$yc + $v2 / 2.0}]
        }
        fl::rect metal7 [expr {$xc - $sw / 2.0}] $ya [expr {$xc + $sw / 2.0}] $yb
        fl::pin T$c $idx metal7 [expr {$xc - $sw / 2.0}] [expr {$yb - $sw}] [expr {$xc + $sw / 2.0}] $yb
        incr idx
    }
    fl::pin BOT $idx metal6 $x0 [expr {$y1 - $band}] [expr {$x0 + $band}] $y1
    fl::write_cell $name $build
    fl::cap_array_spice $p $build
    return $name
}

proc fl::cap_array_spice {p build} {
    file mkdir $build/spice
    set name [dict get $p name]
    set map [dict get $p map]
    set u [dict get $p u]
    set groups [fl::cap_array_groups $map]
    set f [open $build/spice/$name.spice w]
    puts $f "* $name: cap_cmim units [join $map /], a ring of dummy units on BOT"
    puts $f "* Generated by magic/prim/cap_array.tcl; the dummies are shorted to BOT and left out."
    puts $f ".subckt $name [join [lmap c $groups {string cat T $c}]] BOT"
    foreach c $groups {
        set n [regexp -all $c [join $map ""]]
        puts $f "XC$c T$c BOT cap_cmim w=${u}u l=${u}u m=$n"
    }
    puts $f ".ends $name"
    close $f
}
