# guard_ring: a closed ring of substrate (ptap) or well (ntap) contacts around
# a box, strapped with Metal1 all round, its port labelled on the Metal1.
#   p: dict with
#     box   {x0 y0 x1 y1}  the enclosed area (the ring's inner edge), um
#     kind  ptap | ntap    ntap also paints the n-well over ring and interior
#     width               diffusion and Metal1 width (default: rule tap_w)
#     port  {NAME INDEX}   port label on the ring's Metal1 (optional)
# Returns the ring's outer box.

proc fl::guard_ring_check {p} {
    set p [dict merge [dict create width [fl::r tap_w] port {}] $p]
    foreach key {box kind} {
        if {![dict exists $p $key]} { error "guard_ring: parameter '$key' is missing" }
    }
    if {[dict get $p kind] ni {ptap ntap}} { error "guard_ring: kind is ptap or ntap" }
    lassign [dict get $p box] x0 y0 x1 y1
    if {$x1 <= $x0 || $y1 <= $y0} { error "guard_ring: box $x0 $y0 $x1 $y1 is empty" }
    set wmin [fl::snap [expr {[fl::r Cnt.a] + 2 * [fl::r Cnt.c]}]]
    if {[dict get $p width] < $wmin - 1e-9} { error "guard_ring: width under $wmin um (Cnt.a + 2 Cnt.c)" }
    return $p
}

proc fl::guard_ring {p} {
    set p [fl::guard_ring_check $p]
    lassign [dict get $p box] x0 y0 x1 y1
    set wd [dict get $p width]
    if {[dict get $p kind] eq "ptap"} {
        set diff psd
        set cont psc
    } else {
        set diff nsd
        set cont nsc
        set e [expr {[fl::r NW.c] + $wd}]
        fl::rect nwell [expr {$x0 - $e}] [expr {$y0 - $e}] [expr {$x1 + $e}] [expr {$y1 + $e}]
    }
    set X0 [expr {$x0 - $wd}]
    set Y0 [expr {$y0 - $wd}]
    set X1 [expr {$x1 + $wd}]
    set Y1 [expr {$y1 + $wd}]
    # Four sides: diffusion, then a contact strip down the middle, Metal1 over all.
    set sides [list \
        [list $X0 $Y0 $X1 $y0] [list $X0 $y1 $X1 $Y1] \
        [list $X0 $Y0 $x0 $Y1] [list $x1 $Y0 $X1 $Y1]]
    set c [expr {($wd - [fl::r Cnt.a]) / 2.0}]
    foreach s $sides {
        lassign $s a b cc d
        fl::rect $diff $a $b $cc $d
    }
    foreach s $sides {
        lassign $s a b cc d
        fl::rect $cont [expr {$a + $c}] [expr {$b + $c}] [expr {$cc - $c}] [expr {$d - $c}]
    }
    foreach s $sides {
        lassign $s a b cc d
        fl::rect metal1 $a $b $cc $d
    }
    if {[dict get $p port] ne ""} {
        lassign [dict get $p port] name index
        set ym [expr {($y0 + $y1) / 2.0}]
        fl::pin $name $index metal1 $X0 [expr {$ym - $wd / 2.0}] $x0 [expr {$ym + $wd / 2.0}]
    }
    return [list $X0 $Y0 $X1 $Y1]
}
