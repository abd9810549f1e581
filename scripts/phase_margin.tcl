# phase margin of a loop gain given as magnitude in dB and phase in degrees

namespace eval phase_margin {}

proc phase_margin::check {freqs mags phases} {
    set count [llength $freqs]
    if {$count < 2} {
        error "loop gain has $count points"
    }
    if {[llength $mags] != $count || [llength $phases] != $count} {
        error "loop gain columns differ in length"
    }
    foreach list [list $freqs $mags $phases] what {frequency magnitude phase} {
        foreach value $list {
            if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
                error "$what holds '$value', which is not a finite number"
            }
        }
    }
    set previous 0.0
    foreach frequency $freqs {
        if {$frequency <= $previous} {
            error "frequencies must rise and be positive, $frequency follows $previous"
        }
        set previous $frequency
    }
}

# phase made continuous, then shifted by whole turns so that the lowest
# frequency sits within 90 degrees of zero; a loop that starts near 180
# degrees feeds back positively and is an error
proc phase_margin::unwrap {phases} {
    set result {}
    set offset 0.0
    set previous [lindex $phases 0]
    foreach phase $phases {
        set step [expr {$phase + $offset - $previous}]
        while {$step > 180.0} {
            set offset [expr {$offset - 360.0}]
            set step [expr {$step - 360.0}]
        }
        while {$step < -180.0} {
            set offset [expr {$offset + 360.0}]
            set step [expr {$step + 360.0}]
        }
        set previous [expr {$phase + $offset}]
        lappend result $previous
    }
    set start [lindex $result 0]
    set turns [expr {round($start / 360.0)}]
    set start [expr {$start - 360.0 * $turns}]
    if {abs($start) > 90.0} {
        error "loop gain starts at $start degrees, so the feedback is positive"
    }
    set shifted {}
    foreach phase $result {
        lappend shifted [expr {$phase - 360.0 * $turns}]
    }
    return $shifted
}

# every downward crossing of 0 dB, interpolated in log frequency, as
# {frequency phase_margin}; the worst margin is returned
proc phase_margin::margin {freqs mags phases} {
    check $freqs $mags $phases
    if {[lindex $mags 0] <= 0.0} {
        error "loop gain starts at [lindex $mags 0] dB, below unity"
    }
    set phases [unwrap $phases]
    set worst {}
    for {set i 1} {$i < [llength $freqs]} {incr i} {
        set before [lindex $mags [expr {$i - 1}]]
        set after [lindex $mags $i]
        if {!($before > 0.0 && $after <= 0.0)} continue
        set fraction [expr {double($before) / ($before - $after)}]
        set low [lindex $freqs [expr {$i - 1}]]
        set high [lindex $freqs $i]
        set frequency [expr {$low * pow(double($high) / $low, $fraction)}]
        set phase_low [lindex $phases [expr {$i - 1}]]
        set phase [expr {$phase_low + $fraction * ([lindex $phases $i] - $phase_low)}]
        set margin [expr {180.0 + $phase}]
        if {[llength $worst] == 0 || $margin < [lindex $worst 1]} {
            set worst [list $frequency $margin]
        }
    }
    if {[llength $worst] == 0} {
        error "loop gain never falls through 0 dB up to [lindex $freqs end] Hz"
    }
    return $worst
}

# the lines a loop-gain testbench prints: DC gain always, crossover and margin only
# where the loop passes unity; below unity there is no margin to give
proc phase_margin::report {freqs mags phases} {
    check $freqs $mags $phases
    set lines [list [format "cmfb_dc_gain_db = %.4g" [lindex $mags 0]]]
    if {[lindex $mags 0] <= 0.0} {
        lappend lines "loop gain stays below unity: no crossover and no phase margin"
        return $lines
    }
    lassign [margin $freqs $mags $phases] crossover worst
    lappend lines [format "cmfb_crossover_mhz = %.4g" [expr {$crossover / 1e6}]]
    lappend lines [format "phase_margin_deg = %.4g" $worst]
    return $lines
}
