# strip: a logic cell as one row of pmos fingers over one row of nmos
# fingers, a ptap rail under them and an ntap rail over them, and Metal2
# tracks between the rows.  Each finger is a generated device of its own,
# its gate contact facing the tracks.  A source or drain on the rail's net
# is strapped to the rail, and two facing strips of neighbours on one net
# are joined by a Metal1 jumper on the rail side.  The rest reach the
# tracks: gates on Metal1, sources and drains on Metal3 from a via stack at
# the strip's inner end.  The nmos fingers sit half a pitch right of the
# pmos ones, so that no two verticals of the rows share an x; the pitch is
# twice a finger's own (Metal3 at its 0.21 um spacing).  A net of several
# groups (strips joined by a jumper, or single terminals) takes a track.
# Ports are labelled on their track, or where they have none on their
# gate contact or strip.
# opts (optional): tracks, nets that get a track of their own in that order
# from the nmos row up ("-" leaves one empty); exits, {NET {left right}} for such tracks that run
# on to the cell's edge; height, the least height of the cell; measure = 1
# returns the height that the cell would take, and draws nothing.

namespace eval fl {
    variable strip_pitch 2.04
}

# Fingers of one type in list order: {device gate s d}.
proc fl::strip_fingers {devices type} {
    set out {}
    foreach dev $devices {
        lassign $dev dname model nets params
        if {$model ne "sg13_lv_$type"} continue
        lassign $nets d g s
        if {$g in {VDD VSS}} { error "strip: $dname has its gate on $g (use a tie)" }
        for {set k 0} {$k < [lindex $params 2]} {incr k} { lappend out [list $dname $g $s $d] }
    }
    return $out
}

# Left and right strip nets of each finger of a row: a net shared with the
# left neighbour's right strip goes left, else the rail's net goes left.
proc fl::strip_orient {fingers rail} {
    set out {}
    set prev ""
    foreach f $fingers {
        lassign $f dev g s d
        if {$prev ne "" && $d eq $prev && $s ne $prev} {
            set lr [list $d $s]
        } elseif {$prev ne "" && $s eq $prev} {
            set lr [list $s $d]
        } elseif {$d eq $rail && $s ne $rail} {
            set lr [list $d $s]
        } else {
            set lr [list $s $d]
        }
        lappend out $lr
        set prev [lindex $lr 1]
    }
    return $out
}

proc fl::strip_cell {name devices ports build {opts {}}} {
    set own [expr {[dict exists $opts tracks] ? [dict get $opts tracks] : {}}]
    set exits [expr {[dict exists $opts exits] ? [dict get $opts exits] : {}}]
    set types [dict create]
    foreach dev $devices {
        lassign $dev dname model nets params
        dict set types [string range $model 8 end] [lrange $params 0 1]
    }
    if {[dict size $types] != 2} { error "strip: $name needs one pmos and one nmos finger size" }
    set geo [dict create n [fl::finger nmos {*}[dict get $types nmos]] p [fl::finger pmos {*}[dict get $types pmos]]]
    set gn [dict get $geo n]
    set gp [dict get $geo p]
    set pitch $fl::strip_pitch
    set tw [fl::r tap_w]
    set bw [fl::r wire]
    set ext [expr {[fl::r via_box] / 2.0 + [fl::r enc]}]
    # Gate verticals as wide as the gate contact's Metal1: a narrower wire
    # leaves a notch that M1.b flags.
    set gw 0.26
    set sdx [dict get $gn sd_x]
    if {abs($sdx - [dict get $gp sd_x]) > 1e-6} { error "strip: $name: the two finger sizes place their strips apart" }
    set rows [dict create p [fl::strip_fingers $devices pmos] n [fl::strip_fingers $devices nmos]]
    set sides [dict create p [fl::strip_orient [dict get $rows p] VDD] n [fl::strip_orient [dict get $rows n] VSS]]
    set x0 [dict create p 0.0 n [expr {$pitch / 2.0}]]

    # Terminals {net kind x side}; rail straps; jumpers {side xa xb net}.
    set terms {}
    set rails {}
    set jumps {}
    foreach side {p n} {
        set rail [expr {$side eq "p" ? "VDD" : "VSS"}]
        set i 0
        set prev ""
        foreach f [dict get $rows $side] lr [dict get $sides $side] {
            set x [expr {[dict get $x0 $side] + $i * $pitch}]
            lappend terms [list [lindex $f 1] g [format %.3f $x] $side]
            foreach net $lr dx {-1 1} {
                set xs [format %.3f [expr {$x + $dx * $sdx}]]
                if {$net eq $rail} {
                    lappend rails [list $side $xs]
                } else {
                    lappend terms [list $net sd $xs $side]
                }
            }
            if {$prev ne "" && [lindex $lr 0] eq $prev && $prev ne $rail} {
                lappend jumps [list $side [format %.3f [expr {$x - $pitch + $sdx}]] [format %.3f [expr {$x - $sdx}]] $prev]
            }
            set prev [lindex $lr 1]
            incr i
        }
    }
    # Groups: strips joined by a jumper.
    set owner [dict create]
    for {set k 0} {$k < [llength $terms]} {incr k} { dict set owner $k $k }
    foreach j $jumps {
        lassign $j js xa xb net
        set ka [lsearch -exact $terms [list $net sd $xa $js]]
        set kb [lsearch -exact $terms [list $net sd $xb $js]]
        if {$ka < 0 || $kb < 0} { error "strip: $name: jumper of $net has no strips" }
        set ra [fl::strip_find owner $ka]
        set rb [fl::strip_find owner $kb]
        if {$ra != $rb} { dict set owner $rb $ra }
    }
    set roots [dict create]
    for {set k 0} {$k < [llength $terms]} {incr k} {
        set r [fl::strip_find owner $k]
        if {![dict exists $roots [lindex $terms $k 0] $r]} { dict set roots [lindex $terms $k 0] $r $k }
    }
    # One pin a group for each net of several groups; tracks by the left edge.
    set pins [dict create]
    set spans {}
    dict for {net rs} $roots {
        if {[dict size $rs] < 2 && $net ni $own} continue
        dict set pins $net [dict values $rs]
        set xs [lmap k [dict values $rs] {lindex $terms $k 2}]
        lappend spans [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $net]
    }
    set spans [lsort -real -index 0 $spans]
    set track [dict create]
    set t 0
    foreach net $own {
        if {$net eq "-"} { incr t; continue }
        if {![dict exists $pins $net]} { error "strip: $name: net $net has no terminal for its track" }
        dict set track $net $t
        incr t
    }
    set spans [lmap sp $spans {expr {[lindex $sp 2] in $own ? [continue] : $sp}}]
    dict for {net sides} $exits {
        if {$net ni $own} { error "strip: $name: exit $net has no track of its own" }
    }
    while {[llength $spans]} {
        set last -1e9
        set left {}
        foreach sp $spans {
            lassign $sp a b net
            if {$a > $last + 0.6} {
                dict set track $net $t
                set last $b
            } else {
                lappend left $sp
            }
        }
        set spans $left
        incr t
    }
    set ntracks $t

    # Heights: the nmos row, the tracks (track 0 lowest), the pmos row.
    set yn [expr {$tw + 0.83 - [dict get $gn sd_y0]}]
    set ylo [expr {$yn + max([dict get $gn sd_y1] + 0.51, [dict get $gn pc_y] + 0.3)}]
    set yhi [expr {$ylo + max(0, $ntracks - 1) * 0.6}]
    # Clear of the tracks, and the n-well 0.35 um clear of the nmos diffusion.
    set yp [expr {max($yhi + max(0.41 + [dict get $gp sd_y1], 0.3 + [dict get $gp pc_y]),
        $yn + [dict get $gn sd_y1] + [dict get $gp sd_y1] + 0.8)}]
    set yrail [expr {$yp - [dict get $gp sd_y0] + 0.75}]
    set ytop [expr {$yrail + $tw}]
    if {[dict exists $opts measure] && [dict get $opts measure]} { return $ytop }
    if {[dict exists $opts height] && $ytop < [dict get $opts height]} {
        set up [expr {[dict get $opts height] - $ytop}]
        set yp [expr {$yp + $up}]
        set yrail [expr {$yrail + $up}]
        set ytop [expr {$ytop + $up}]
    }

    load ${name}_h -silent
    set np [llength [dict get $rows p]]
    set nn [llength [dict get $rows n]]
    set xl [expr {-[dict get $gn act_hw] - 0.4}]
    set xr [expr {max(($np - 1) * $pitch, ($nn - 0.5) * $pitch) + [dict get $gn act_hw] + 0.4}]
    fl::rect psd $xl 0 $xr $tw
    fl::rect psc [expr {$xl + 0.1}] 0.1 [expr {$xr - 0.1}] [expr {$tw - 0.1}]
    fl::rect metal1 $xl 0 $xr $tw
    fl::rect nsd $xl $yrail $xr $ytop
    fl::rect nsc [expr {$xl + 0.1}] [expr {$yrail + 0.1}] [expr {$xr - 0.1}] [expr {$ytop - 0.1}]
    fl::rect metal1 $xl $yrail $xr $ytop
    set ywell [expr {$yp - [dict get $gp sd_y1] - 0.07 - [fl::r NW.c]}]
    fl::rect nwell [expr {$xl - [fl::r NW.c]}] $ywell [expr {$xr + [fl::r NW.c]}] [expr {$ytop + [fl::r NW.c]}]
    for {set i 0} {$i < $np} {incr i} { fl::place $gp [expr {$i * $pitch}] $yp 1 }
    for {set i 0} {$i < $nn} {incr i} { fl::place $gn [expr {($i + 0.5) * $pitch}] $yn 0 }

    # Rail straps and jumpers on the rail side of each row.
    set hw [dict get $gn sd_hw]
    set end [dict create n [expr {$yn + [dict get $gn sd_y0]}] p [expr {$yp - [dict get $gp sd_y0]}]]
    foreach r $rails {
        lassign $r side x
        if {$side eq "n"} {
            fl::rect metal1 [expr {$x - $hw}] [expr {$tw / 2.0}] [expr {$x + $hw}] [expr {[dict get $end n] + 0.05}]
        } else {
            fl::rect metal1 [expr {$x - $hw}] [expr {[dict get $end p] - 0.05}] [expr {$x + $hw}] [expr {$yrail + $tw / 2.0}]
        }
    }
    foreach j $jumps {
        lassign $j side xa xb
        set e [dict get $end $side]
        set s [expr {$side eq "n" ? -1 : 1}]
        set ja [expr {$e + $s * 0.2}]
        set jb [expr {$e + $s * 0.45}]
        fl::rect metal1 [expr {$xa - $hw}] $ja [expr {$xb + $hw}] $jb
        foreach x [list $xa $xb] { fl::rect metal1 [expr {$x - $hw}] [expr {$e - $s * 0.05}] [expr {$x + $hw}] $jb }
    }

    # Pins to their tracks: gates on Metal1, strips on Metal3.
    set yg [dict create n [expr {$yn + [dict get $gn pc_y]}] p [expr {$yp - [dict get $gp pc_y]}]]
    # A strip's stack sits inside the strip's inner end, clear of the
    # gate contact; its Metal2 pad is drawn tall for M2.d.
    set ys [dict create n [expr {$yn + [dict get $gn sd_y1] - 0.2}] p [expr {$yp - [dict get $gp sd_y1] + 0.2}]]
    set labels [dict create]
    set nets [dict create]
    dict for {net ks} $pins {
        set yt [expr {$ylo + [dict get $track $net] * 0.6}]
        set xs {}
        foreach k $ks {
            lassign [lindex $terms $k] n kind x side
            lappend xs $x
            if {$kind eq "g"} {
                fl::wire metal1 $x [dict get $yg $side] $x $yt $gw
                fl::via $x $yt 1 2
            } else {
                fl::strip_stack $x [dict get $ys $side]
                fl::wire metal3 $x [dict get $ys $side] $x $yt $bw
                fl::via $x $yt 2 3
            }
        }
        set a [expr {[tcl::mathfunc::min {*}$xs] - $ext}]
        set b [expr {[tcl::mathfunc::max {*}$xs] + $ext}]
        if {[dict exists $exits $net]} {
            if {"left" in [dict get $exits $net]} { set a $xl }
            if {"right" in [dict get $exits $net]} { set b $xr }
        }
        fl::rect metal2 $a [expr {$yt - $bw / 2.0}] $b [expr {$yt + $bw / 2.0}]
        dict set nets $net [list $yt $a $b]
        set a [expr {$a + $ext}]
        dict set labels $net [list metal2 [expr {$a - $ext}] [expr {$yt - $bw / 2.0}] [expr {$a + $ext}] [expr {$yt + $bw / 2.0}]]
    }
    # A port of one group: its label on a gate contact or a strip's stack.
    foreach t $terms {
        lassign $t net kind x side
        if {[dict exists $labels $net] || $net ni $ports} continue
        if {$kind eq "g"} {
            set y [dict get $yg $side]
            dict set labels $net [list metal1 [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]]
        } else {
            set y [dict get $ys $side]
            fl::strip_stack $x $y
            dict set labels $net [list metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]]
        }
    }
    dict set labels VSS [list metal1 $xl 0 [expr {$xl + 0.6}] $tw]
    dict set labels VDD [list metal1 $xl $yrail [expr {$xl + 0.6}] $ytop]
    select top cell
    flatten -nolabels $name
    load $name
    set k 1
    foreach port $ports {
        if {![dict exists $labels $port]} { error "strip: $name: port $port has no terminal" }
        fl::pin $port $k {*}[dict get $labels $port]
        incr k
    }
    file mkdir $build/cells
    select top cell
    gds write $build/cells/$name.gds
    return [dict create cell $name box [list $xl 0 $xr $ytop] tracks $ntracks nets $nets \
        ywell $ywell yrail $yrail]
}

# A via stack from a strip's Metal1 to Metal3, its Metal2 pad 0.5 um tall.
proc fl::strip_stack {x y} {
    fl::via $x $y 1 3
    fl::rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}

# The root of k's group.
proc fl::strip_find {ownerv k} {
    upvar $ownerv o
    while {[dict get $o $k] != $k} { set k [dict get $o $k] }
    return $k
}
