# res_array: rppd unit resistors in a row inside a ptap guard ring.
#   w l     unit width and length, um (the body, between the end contacts)
#   units   active units (not counting the two dummies)
#   join    series (a Metal1 snake, PLUS at the first unit, MINUS at the last)
#           | parallel (Metal1 bars over and under the row)
#   name    cell name (default res_array_<s|p>_w<w>_l<l>_n<units>)
# One dummy unit at each end, both of its terminals tied to the ring (B).
# Units come from the kit's generator with 'bar 0' (CntB.h1); Magic writes no
# EXTBlock, which checks/extblock.py adds to the GDS (the layout signoff reads).
# Ports: PLUS MINUS B; a series array's joints are labelled n1 n2 ... (not ports).

proc fl::res_array_defaults {} {
    return [dict create w 1 l 5 units 4 join series name ""]
}

proc fl::res_array_check {p} {
    set p [dict merge [fl::res_array_defaults] $p]
    dict with p {
        if {$join ni {series parallel}} { error "res_array: join is series or parallel, not '$join'" }
        if {![string is integer -strict $units] || $units < 1} { error "res_array: units must be an integer >= 1" }
        if {$w < 0.5} { error "res_array: w = $w um is under the rppd minimum 0.5 um" }
        if {$l < 0.5} { error "res_array: l = $l um is under the rppd minimum 0.5 um" }
    }
    if {[dict get $p name] eq ""} {
        dict set p name [fl::res_array_name $p]
    }
    return $p
}

proc fl::res_array_name {p} {
    set j [string index [dict get $p join] 0]
    return [string map {. p} "res_array_${j}_w[dict get $p w]_l[dict get $p l]_n[dict get $p units]"]
}

# One rppd unit from the kit's generator (no ring, no vias, 'bar 0').
# Returns the cell and the end contacts' centre and Metal1 half sizes.
proc fl::rppd_unit {w l} {
    variable rppd_units
    set key "$w $l"
    if {[info exists rppd_units($key)]} { return $rppd_units($key) }
    pushbox
    box values 0 0 0 0
    magic::gencell sg13g2::rppd fl_rprobe w $w l $l nx 1 m 1 guard 0 bar 0 doports 0 full_metal 1 vias 0
    set cell [instance list celldef fl_rprobe]
    select cell fl_rprobe
    delete
    popbox
    # End contacts sit res_to_endcont past the body (rppd_draw); Metal1 over
    # them is 0.16 um tall and spans the width less the poly surround.
    set u [dict create cell $cell w $w l $l \
        cy [expr {$l / 2.0 + 0.28}] chh [expr {[fl::r Cnt.a] / 2.0}] \
        chw [expr {$w / 2.0 - 0.02}] hw [expr {$w / 2.0}]]
    set rppd_units($key) $u
    return $u
}

# Geometry of an array in its own frame: the unit pitch, the rows of the
# end contacts (cy), the Metal1 bars, the ring's inner box and the pins.
proc fl::res_array_frame {p} {
    set u [fl::rppd_unit [dict get $p w] [dict get $p l]]
    dict with u {}
    set n [dict get $p units]
    set bw [fl::r wire]
    # Unit pitch: the kit generator's resistor spacing (0.48 um) with margin.
    set pitch [fl::snap [expr {$w + 0.8}]]
    set gap [fl::r ring_gap]
    set ytop [expr {$cy + $chh + [fl::r M1.b] + $bw / 2.0}]
    set ybot [expr {-$ytop}]
    set xr [expr {($n + 1) * $pitch}]
    set ring_in [list [expr {-$hw - $gap}] [expr {$ybot - $bw / 2.0 - $gap}] \
                      [expr {$xr + $hw + $gap}] [expr {$ytop + $bw / 2.0 + $gap}]]
    if {[dict get $p join] eq "parallel"} {
        set plus [list $pitch $ytop]
        set minus [list $pitch $ybot]
    } else {
        set plus [list $pitch [expr {-$cy}]]
        set minus [list [expr {$n * $pitch}] [expr {($n % 2) ? $cy : -$cy}]]
    }
    return [dict create unit $u pitch $pitch ytop $ytop ybot $ybot xr $xr \
        ring_in $ring_in plus $plus minus $minus]
}

proc fl::res_array {p build} {
    set p [fl::res_array_check $p]
    set name [dict get $p name]
    load ${name}_h -silent
    set f [fl::res_array_frame $p]
    set u [dict get $f unit]
    dict with u {}
    dict with f {}
    set n [dict get $p units]
    set bw [fl::r wire]
    for {set k 0} {$k <= $n + 1} {incr k} {
        fl::place $u [expr {$k * $pitch}] 0.0 0
    }
    # Dummies: both ends to a bar that runs out to the ring.
    foreach {x xring} [list 0.0 [lindex $ring_in 0] $xr [lindex $ring_in 2]] {
        foreach y [list $cy [expr {-$cy}]] {
            fl::rect metal1 $x [expr {$y - $chh}] $xring [expr {$y + $chh}]
        }
    }
    if {[dict get $p join] eq "parallel"} {
        # Every top to the PLUS bar, every bottom to the MINUS bar.
        foreach {ys yb} [list $cy $ytop [expr {-$cy}] $ybot] {
            for {set k 1} {$k <= $n} {incr k} {
                set x [expr {$k * $pitch}]
                fl::rect metal1 [expr {$x - $bw / 2.0}] $ys [expr {$x + $bw / 2.0}] $yb
            }
            fl::wire metal1 [expr {$pitch - $bw / 2.0}] $yb [expr {$n * $pitch + $bw / 2.0}] $yb $bw
        }
    } else {
        # A snake: unit k joins unit k+1 at the top for odd k, at the bottom for even k.
        # The joints are labelled n1, n2 ... (not ports), for the matching bench.
        for {set k 1} {$k < $n} {incr k} {
            set y [expr {($k % 2) ? $cy : -$cy}]
            fl::rect metal1 [expr {$k * $pitch}] [expr {$y - $chh}] [expr {($k + 1) * $pitch}] [expr {$y + $chh}]
            set xm [expr {($k + 0.5) * $pitch}]
            box values [fl::snap [expr {$xm - $chh}]]um [fl::snap [expr {$y - $chh}]]um [fl::snap [expr {$xm + $chh}]]um [fl::snap [expr {$y + $chh}]]um
            label n$k c metal1
        }
    }
    fl::guard_ring [dict create box $ring_in kind ptap port {B 3}]
    foreach {pname idx xy} [list PLUS 1 $plus MINUS 2 $minus] {
        lassign $xy x y
        fl::pin $pname $idx metal1 [expr {$x - $chh}] [expr {$y - $chh}] [expr {$x + $chh}] [expr {$y + $chh}]
    }
    fl::write_cell $name $build
    fl::res_array_spice $p $build
    return $name
}

proc fl::res_array_spice {p build} {
    file mkdir $build/spice
    set name [dict get $p name]
    set n [dict get $p units]
    set wl "w=[dict get $p w]u l=[dict get $p l]u"
    set f [open $build/spice/$name.spice w]
    puts $f "* $name: $n rppd units in [dict get $p join], a dummy at each end tied to B"
    puts $f "* Generated by magic/prim/res_array.tcl; the dummies are shorted to B and left out."
    puts $f ".subckt $name PLUS MINUS B"
    if {[dict get $p join] eq "parallel"} {
        puts $f "XR1 PLUS MINUS B rppd $wl b=0 m=$n"
    } else {
        for {set k 1} {$k <= $n} {incr k} {
            set a [expr {$k == 1 ? "PLUS" : "n[expr {$k - 1}]"}]
            set b [expr {$k == $n ? "MINUS" : "n$k"}]
            puts $f "XR$k $a $b B rppd $wl b=0 m=1"
        }
    }
    puts $f ".ends $name"
    close $f
}
