# Builds the primitives of the sweep into $FL_BUILD (default build):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc magic/gen.tcl
# FL_CELLS, if set, names the cells to build (default: all of the sweep);
# FL_BLOCKS=0 builds the primitives alone.
set here [file dirname [file normalize [info script]]]
foreach f {lib/rules.tcl lib/draw.tcl lib/guard_ring.tcl lib/rows.tcl lib/channel.tcl lib/block.tcl lib/strip.tcl prim/diffpair_cc.tcl prim/mirror_cas.tcl prim/dac_unit.tcl prim/res_array.tcl prim/cap_array.tcl prim/sweep.tcl blocks/ota.tcl blocks/comparator.tcl blocks/flash.tcl cells/logic.tcl} {
    source $here/$f
}
random seed 1
set build [expr {[info exists env(FL_BUILD)] ? $env(FL_BUILD) : "build"}]
set want [expr {[info exists env(FL_CELLS)] ? $env(FL_CELLS) : ""}]
set status 0
foreach item $fl::sweep {
    lassign $item kind p
    set name [fl::${kind}_name [fl::${kind}_check $p]]
    if {$want ne "" && $name ni $want} { continue }
    if {[catch {fl::$kind $p $build} err]} {
        puts stderr "gen: $name: $err"
        set status 1
    } else {
        puts "gen: wrote $name"
    }
}
# Blocks, schematic and layout (build/blocks/NAME.gds).
set blocks [list ota $fl::ota_sizes comparator $fl::comparator_sizes flash $fl::flash_sizes logic $fl::logic_sizes]
if {[info exists env(FL_BLOCKS)] && $env(FL_BLOCKS) eq "0"} { set blocks {} }
foreach {kind sizes} $blocks {
    foreach p $sizes {
        set name [fl::${kind}_name [fl::${kind}_check $p]]
        if {$want ne "" && $name ni $want} { continue }
        if {[catch {fl::${kind}_spice $p $build; fl::${kind}_layout $p $build} err]} {
            puts stderr "gen: $name: $err"
            set status 1
        } else {
            puts "gen: wrote $name"
        }
    }
}
if {$status} { exit 1 }
quit -noprompt
