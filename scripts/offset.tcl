namespace eval offset {
    namespace export read_pairs threshold offset_mv
}

# two-column (input, decision) table from wrdata
proc offset::read_pairs {path} {
    if {![file readable $path]} {
        error "no decision table at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set pairs {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "expected input and decision in '$line'"
        }
        lassign $fields input decision
        if {![string is double -strict $input] || ![string is double -strict $decision]} {
            error "not a number in '$line'"
        }
        if {$decision != 0 && $decision != 1} {
            error "decision $decision is neither 0 nor 1"
        }
        lappend pairs [list [expr {double($input)}] [expr {int($decision)}]]
    }
    if {[llength $pairs] == 0} {
        error "decision table $path is empty"
    }
    return $pairs
}

# midpoint between the highest input decided low and the lowest decided high. a comparator
# that gave one decision only, or whose decisions overlap, has no threshold.
proc offset::threshold {pairs} {
    set lows {}
    set highs {}
    foreach pair $pairs {
        lassign $pair input decision
        if {$decision} {
            lappend highs $input
        } else {
            lappend lows $input
        }
    }
    if {[llength $lows] == 0 || [llength $highs] == 0} {
        error "only one decision seen in [llength $pairs] comparisons"
    }

    set highest_low [tcl::mathfunc::max {*}$lows]
    set lowest_high [tcl::mathfunc::min {*}$highs]
    if {$highest_low >= $lowest_high} {
        error "decisions overlap: low at $highest_low, high at $lowest_high"
    }
    return [expr {($highest_low + $lowest_high) / 2.0}]
}

# threshold less its nominal value (both in volts), in millivolts
proc offset::offset_mv {pairs nominal} {
    return [expr {([threshold $pairs] - $nominal) * 1000.0}]
}
