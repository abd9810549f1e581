# start-up time of a bias after a supply ramp

namespace eval startup {}

proc startup::numbers {values what} {
    if {[llength $values] == 0} {
        error "$what is empty"
    }
    foreach value $values {
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "$what holds '$value', which is not a finite number"
        }
    }
}

# Time from the end of the ramp until the current is within `tolerance`
# (a fraction) of the design current and the start-up branch carries less
# than `branch_fraction` of it, and both stay so to the end of the record,
# which must hold them for at least `hold` seconds. A bias that settles
# before the ramp ends gives 0; one that never settles is an error.
proc startup::settle_time {times currents branch design tolerance branch_fraction ramp_end hold} {
    numbers $times time
    numbers $currents current
    numbers $branch "branch current"
    numbers [list $design $tolerance $branch_fraction $ramp_end $hold] settings
    set count [llength $times]
    if {[llength $currents] != $count || [llength $branch] != $count} {
        error "time, current and branch columns differ in length"
    }
    if {$design <= 0 || $tolerance <= 0 || $branch_fraction <= 0 || $hold <= 0} {
        error "design current, tolerances and hold time must be positive"
    }
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $times $i] <= [lindex $times [expr {$i - 1}]]} {
            error "time does not rise at sample $i"
        }
    }
    if {[lindex $times end] < $ramp_end + $hold} {
        error "record ends at [lindex $times end] s, before the ramp end plus the hold time"
    }

    set settled [lindex $times 0]
    for {set i 0} {$i < $count} {incr i} {
        set current [lindex $currents $i]
        set inside [expr {abs($current - $design) <= $tolerance * $design
            && abs([lindex $branch $i]) < $branch_fraction * $design}]
        if {!$inside} {
            if {$i == $count - 1} {
                error [format "not settled at the end of the record: %.4g A against %.4g A, branch %.4g A" \
                    $current $design [lindex $branch $i]]
            }
            set settled [lindex $times [expr {$i + 1}]]
        }
    }
    if {[lindex $times end] - $settled < $hold} {
        error "settled at $settled s, held for less than $hold s"
    }
    return [expr {max(0.0, $settled - $ramp_end)}]
}

proc startup::worst {settle_times} {
    numbers $settle_times "settle times"
    set worst [lindex $settle_times 0]
    foreach time $settle_times {
        if {$time > $worst} {
            set worst $time
        }
    }
    return $worst
}
