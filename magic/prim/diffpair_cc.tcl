# diffpair_cc: common-centroid differential pair inside a guard ring.
#   type   nmos | pmos
#   w      finger width, um
#   l      gate length, um
#   nf     fingers per side (A = side 1, B = side 2)
#   rows   1 (ABBA...) or 2 (ABBA... over BAAB...); nf/rows must be even
#   name   cell name (default diffpair_cc_<n|p>_w<w>_l<l>_nf<nf>)
# Every row ends in one dummy finger at each side, its gate, drain and source
# tied to the bulk ring.  Ports: D1 D2 G1 G2 S B, the same in layout and netlist.
# Each net runs on a Metal2 bus per row, joined by a Metal3 strap at the right.

proc fl::diffpair_cc_defaults {} {
    return [dict create type nmos w 2 l 0.5 nf 4 rows 1 name ""]
}

proc fl::diffpair_cc_check {p} {
    set p [dict merge [fl::diffpair_cc_defaults] $p]
    dict with p {
        if {$type ni {nmos pmos}} { error "diffpair_cc: type is nmos or pmos, not '$type'" }
        if {$rows ni {1 2}} { error "diffpair_cc: rows is 1 or 2, not '$rows'" }
        if {![string is integer -strict $nf] || $nf < 2} { error "diffpair_cc: nf must be an integer >= 2" }
        if {($nf % (2 * $rows)) != 0} { error "diffpair_cc: nf = $nf per side is no multiple of 2 x rows ($rows)" }
        if {$l < [fl::r Gat.a1]} { error "diffpair_cc: l = $l um is under Gat.a1" }
        if {$w < 0.3} { error "diffpair_cc: w = $w um is under 0.3 um" }
    }
    if {[dict get $p name] eq ""} {
        dict set p name [fl::diffpair_cc_name $p]
    }
    return $p
}

proc fl::diffpair_cc_name {p} {
    set t [string index [dict get $p type] 0]
    set n "diffpair_cc_${t}_w[dict get $p w]_l[dict get $p l]_nf[dict get $p nf]"
    return [string map {. p} $n]
}

# The finger order of each row: A and B share their centroid in every row,
# and odd rows mirror even ones so that the centroids also meet in y.
proc fl::cc_pattern {nf rows} {
    set unit [expr {$nf / $rows / 2}]
    set out {}
    for {set r 0} {$r < $rows} {incr r} {
        set quad [expr {($r % 2) == 0 ? "ABBA" : "BAAB"}]
        lappend out [string repeat $quad $unit]
    }
    return $out
}

proc fl::diffpair_cc {p build} {
    set p [fl::diffpair_cc_check $p]
    set name [dict get $p name]
    load ${name}_h -silent
    set g [fl::finger [dict get $p type] [dict get $p w] [dict get $p l]]
    dict with g {}
    set bw [fl::r wire]
    set pitch_bus [expr {$bw + [fl::r wire_sp]}]
    set ext [expr {[fl::r via_box] / 2.0 + [fl::r enc]}]
    # Finger pitch: two diffusions at Act.b; the via landings keep M1.b.
    set pitch [fl::snap [expr {2 * $act_hw + [fl::r Act.b]}]]
    set pitch [expr {max($pitch, 2 * ($sd_x + $ext) + [fl::r M1.b])}]
    # Bus centres in the finger frame: gate buses over the gate contact,
    # channel buses under the source/drain strips.
    set gate_bus [dict create G1 [expr {$pc_y + $pc_hh + $pitch_bus}] \
                              G2 [expr {$pc_y + $pc_hh + 2 * $pitch_bus}]]
    set chan_bus [dict create D1 [expr {$sd_y0 - $pitch_bus / 2.0}] \
                              D2 [expr {$sd_y0 - 1.5 * $pitch_bus}] \
                              S  [expr {$sd_y0 - 2.5 * $pitch_bus}]]
    set top [expr {[dict get $gate_bus G2] + $bw / 2.0}]
    set bot [expr {[dict get $chan_bus S] - $bw / 2.0}]
    set pattern [fl::cc_pattern [dict get $p nf] [dict get $p rows]]
    set n [string length [lindex $pattern 0]]
    set xd1 [expr {($n + 1) * $pitch}]
    set strap_x0 [expr {$xd1 + $act_hw + [fl::r ring_gap]}]
    set nets {G1 G2 D1 D2 S}
    set strap [dict create]
    set i 0
    foreach net $nets {
        dict set strap $net [expr {$strap_x0 + $i * $pitch_bus}]
        incr i
    }
    set xr [expr {[dict get $strap S] + $bw / 2.0}]
    set x_first [expr {$pitch - $act_hw}]
    # Row origins and senses: row 1 is mirrored under row 0, channels adjacent.
    set rowy [list 0.0]
    set rows [dict get $p rows]
    if {$rows == 2} { lappend rowy [expr {2 * $bot - [fl::r wire_sp]}] }
    set ymin [expr {$rows == 2 ? [lindex $rowy 1] - $top : $bot}]
    set ymax $top
    set ring_in [list [expr {-$act_hw - [fl::r ring_gap]}] [expr {$ymin - [fl::r ring_gap]}] \
                      [expr {$xr + [fl::r ring_gap]}] [expr {$ymax + [fl::r ring_gap]}]]
    set busy [dict create]
    for {set r 0} {$r < $rows} {incr r} {
        set y0 [lindex $rowy $r]
        set s [expr {$r == 0 ? 1 : -1}]
        set order [lindex $pattern $r]
        # Dummies at both row ends, tied to the ring by a Metal1 block.
        foreach {x side} [list 0.0 left $xd1 right] {
            fl::place $g $x $y0 [expr {$s < 0}]
            set ya [expr {$y0 + $s * $sd_y0}]
            set yb [expr {$y0 + $s * ($pc_y + $pc_hh)}]
            if {$side eq "left"} {
                fl::rect metal1 [lindex $ring_in 0] $ya [expr {$x + $sd_x + $sd_hw}] $yb
            } else {
                fl::rect metal1 [expr {$x - $sd_x - $sd_hw}] $ya [lindex $ring_in 2] $yb
            }
        }
        for {set k 0} {$k < $n} {incr k} {
            set x [expr {($k + 1) * $pitch}]
            set side [string index $order $k]
            set gnet [expr {$side eq "A" ? "G1" : "G2"}]
            set dnet [expr {$side eq "A" ? "D1" : "D2"}]
            fl::place $g $x $y0 [expr {$s < 0}]
            # Left half: source on the left strip; right half mirrored.
            if {$k < $n / 2} { set nl S; set nr $dnet } else { set nl $dnet; set nr S }
            foreach {xs net} [list [expr {$x - $sd_x}] $nl [expr {$x + $sd_x}] $nr] {
                set yb [expr {$y0 + $s * [dict get $chan_bus $net]}]
                fl::rect metal1 [expr {$xs - $ext}] [expr {$y0 + $s * ($sd_y0 + 0.1)}] [expr {$xs + $ext}] $yb
                fl::via $xs $yb 1 2
            }
            set yb [expr {$y0 + $s * [dict get $gate_bus $gnet]}]
            fl::rect metal1 [expr {$x - $ext}] [expr {$y0 + $s * $pc_y}] [expr {$x + $ext}] $yb
            fl::via $x $yb 1 2
        }
        foreach {net yl} [concat $gate_bus $chan_bus] {
            set yb [expr {$y0 + $s * $yl}]
            dict lappend busy $net $yb
            fl::wire metal2 $x_first $yb [expr {[dict get $strap $net] + $bw / 2.0}] $yb $bw
            fl::via [dict get $strap $net] $yb 2 3
        }
    }
    # Metal3 straps join each net's buses; the ports sit on them.
    set idx 1
    foreach net $nets {
        set ys [lsort -real [dict get $busy $net]]
        set ya [expr {[lindex $ys 0] - $ext}]
        set yb [expr {[lindex $ys end] + $ext}]
        if {$yb - $ya < 1.0} {
            set ym [expr {($ya + $yb) / 2.0}]
            set ya [expr {$ym - 0.5}]
            set yb [expr {$ym + 0.5}]
        }
        set x [dict get $strap $net]
        fl::wire metal3 $x $ya $x $yb $bw
    }
    set kind [expr {[dict get $p type] eq "nmos" ? "ptap" : "ntap"}]
    fl::guard_ring [dict create box $ring_in kind $kind port {B 6}]
    foreach net {D1 D2 G1 G2 S} {
        set ys [lsort -real [dict get $busy $net]]
        set x [dict get $strap $net]
        set y [lindex $ys end]
        fl::pin $net $idx metal3 [expr {$x - $bw / 2.0}] [expr {$y - $bw / 2.0}] \
            [expr {$x + $bw / 2.0}] [expr {$y + $bw / 2.0}]
        incr idx
    }
    fl::write_cell $name $build
    fl::diffpair_cc_spice $p $build
    return $name
}

proc fl::diffpair_cc_spice {p build} {
    file mkdir $build/spice
    set name [dict get $p name]
    set dev sg13_lv_[dict get $p type]
    set f [open $build/spice/$name.spice w]
    puts $f "* $name: common-centroid differential pair ([join [fl::cc_pattern [dict get $p nf] [dict get $p rows]] /])"
    puts $f "* Generated by magic/prim/diffpair_cc.tcl; dummy fingers are shorted to B and left out."
    puts $f ".subckt $name D1 D2 G1 G2 S B"
    puts $f "XA D1 G1 S B $dev w=[dict get $p w]u l=[dict get $p l]u ng=1 m=[dict get $p nf]"
    puts $f "XB D2 G2 S B $dev w=[dict get $p w]u l=[dict get $p l]u ng=1 m=[dict get $p nf]"
    puts $f ".ends $name"
    close $f
}
