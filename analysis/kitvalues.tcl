# Values of the kit's model files: numbers or plain arithmetic of numbers.

namespace eval kitvalues {}

# A value of the kit's files as a double. Numbers with + - * /, parentheses
# and unary minus pass, anything else fails with {FANLOOP VALUE}.
proc kitvalues::number {text} {
    set text [string trim [string trim $text] {'"}]

    # A blank right inside the quotes (' 2') is garbled, as in the Python original.
    if {[regexp {^[\r\n]*[ \t]} $text]} {
        garbled $text " "
    }

    set tokens [tokens $text]
    set at 0
    set tree [sum $text $tokens at]
    if {$at < [llength $tokens]} {
        garbled $text [lindex $tokens $at]
    }
    return [evaluate $text $tree]
}

# A file of the kit, by its path under PDK_ROOT.
proc kitvalues::kit_path {relative} {
    return [file join $::env(PDK_ROOT) $relative]
}

proc kitvalues::read_file {path} {
    set handle [open $path]
    try {
        return [read $handle]
    } finally {
        close $handle
    }
}

# A plain decimal number as a double, such as 1.5, -2e-9 or 5.
proc kitvalues::decimal {text} {
    set text [string trim $text]
    if {![regexp {^[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?$} $text]} {
        throw {FANLOOP VALUE} "'$text' is no decimal number"
    }
    # scan reads decimal digits only, where expr would read 010 as octal.
    scan $text %g value
    return $value
}

# Each named variable of the caller as a double.
proc kitvalues::doubles {args} {
    foreach name $args {
        upvar 1 $name value
        set value [expr {double($value)}]
    }
}

proc kitvalues::garbled {text token} {
    set where [expr {$token eq "" ? "at the end" : "at '$token'"}]
    throw {FANLOOP VALUE} "value '$text' is no plain arithmetic of numbers ($where)"
}

# Numbers and the characters + - * / ( ); anything else is garbled.
proc kitvalues::tokens {text} {
    set tokens {}
    set rest [string trimleft $text]
    while {$rest ne ""} {
        if {![regexp {^(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?} $rest token]} {
            set token [string index $rest 0]
            if {$token ni {+ - * / ( )}} {
                garbled $text $token
            }
        }
        lappend tokens $token
        set rest [string trimleft [string range $rest [string length $token] end]]
    }
    return $tokens
}

# Terms of the next level joined by the operators, left to right, as a tree.
proc kitvalues::chain {text tokens position operators next} {
    upvar 1 $position at
    set tree [$next $text $tokens at]
    while {[lindex $tokens $at] in $operators} {
        set operator [lindex $tokens $at]
        incr at
        set tree [list $operator $tree [$next $text $tokens at]]
    }
    return $tree
}

proc kitvalues::sum {text tokens position} {
    upvar 1 $position at
    return [chain $text $tokens at {+ -} product]
}

proc kitvalues::product {text tokens position} {
    upvar 1 $position at
    return [chain $text $tokens at {* /} factor]
}

# A number, a sum in parentheses, or either after unary minus.
proc kitvalues::factor {text tokens position} {
    upvar 1 $position at
    set token [lindex $tokens $at]
    incr at
    if {$token eq "-"} {
        return [list minus [factor $text $tokens at]]
    }
    if {$token eq "("} {
        set tree [sum $text $tokens at]
        if {[lindex $tokens $at] ne ")"} {
            garbled $text [lindex $tokens $at]
        }
        incr at
        return $tree
    }
    if {![string match {[0-9.]*} $token]} {
        garbled $text $token
    }
    # An integer with a leading zero is no decimal literal (010).
    if {[regexp {^0[0-9]*[1-9][0-9]*$} $token]} {
        garbled $text $token
    }
    scan $token %g value
    return [list number $value]
}

proc kitvalues::evaluate {text tree} {
    lassign $tree operator left right
    switch -- $operator {
        number { return $left }
        minus { return [expr {-[evaluate $text $left]}] }
    }
    set left [evaluate $text $left]
    set right [evaluate $text $right]
    switch -- $operator {
        + { return [expr {$left + $right}] }
        - { return [expr {$left - $right}] }
        * { return [expr {$left * $right}] }
    }
    # Tcl gives Inf for a double over zero.
    if {$right == 0} {
        throw {ARITH DIVZERO {divide by zero}} "value '$text' divides by zero"
    }
    return [expr {$left / $right}]
}
