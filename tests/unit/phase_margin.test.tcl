source [file join $root scripts phase_margin.tcl]

# loop gain a0 / ((1 + jf/p1)(1 + jf/p2)), 100 points a decade from 10 Hz to 1 GHz
proc two_pole_loop {a0 p1 p2} {
    set freqs {}
    set mags {}
    set phases {}
    for {set i 0} {$i <= 800} {incr i} {
        set f [expr {10.0 * pow(10.0, $i / 100.0)}]
        set gain [expr {$a0 / sqrt((1 + ($f / $p1) ** 2) * (1 + ($f / $p2) ** 2))}]
        lappend freqs $f
        lappend mags [expr {20.0 * log10($gain)}]
        lappend phases [expr {-(atan($f / $p1) + atan($f / $p2)) * 180.0 / acos(-1)}]
    }
    return [list $freqs $mags $phases]
}

proc wrap {phases} {
    set wrapped {}
    foreach phase $phases {
        lappend wrapped [expr {$phase - 360.0 * round($phase / 360.0)}]
    }
    return $wrapped
}

test phase_margin_two_pole {
    # gain-bandwidth equal to p2: (fu/p2)^2 = (sqrt(5) - 1) / 2, so fu = 0.786 MHz
    # and the margin is 90 - atan(0.786) = 51.83 degrees
    lassign [two_pole_loop 1e4 100.0 1e6] freqs mags phases
    lassign [phase_margin::margin $freqs $mags $phases] crossover margin
    near $margin 51.83 0.05 margin
    near [expr {$crossover / 1e6}] 0.786 0.002 crossover
}

test phase_margin_single_pole {
    # second pole far out: margin 180 - atan(1000) - atan(1e-4) = 90.05
    lassign [two_pole_loop 1e3 100.0 1e9] freqs mags phases
    lassign [phase_margin::margin $freqs $mags $phases] crossover margin
    near $margin 90.05 0.01 margin
    near [expr {$crossover / 1e5}] 1.0 0.002 crossover
}

test phase_margin_wrapped_phase {
    # three poles at 100 Hz, 1 MHz and 1 MHz pass -180 degrees before the
    # crossover, so the wrapped phase jumps by 360 and the margin is negative
    set freqs {}
    set mags {}
    set phases {}
    for {set i 0} {$i <= 800} {incr i} {
        set f [expr {10.0 * pow(10.0, $i / 100.0)}]
        set gain [expr {1e5 / (sqrt(1 + ($f / 100.0) ** 2) * (1 + ($f / 1e6) ** 2))}]
        lappend freqs $f
        lappend mags [expr {20.0 * log10($gain)}]
        lappend phases [expr {-(atan($f / 100.0) + 2 * atan($f / 1e6)) * 180.0 / acos(-1)}]
    }
    lassign [phase_margin::margin $freqs $mags $phases] crossover reference
    lassign [phase_margin::margin $freqs $mags [wrap $phases]] crossover margin
    near $margin $reference 1e-9 margin
    if {$margin >= 0} { error "unstable loop gave margin $margin" }
}

test phase_margin_worst_crossing_either_order {
    # crossings at 2*sqrt(1.5) and 5*sqrt(1.2) with margins 80 and 30 degrees
    set freqs {1 2 3 4 5 6 7}
    set mags {10 10 -10 -10 10 -10 -10}
    set worst_last [phase_margin::margin $freqs $mags {-10 -100 -100 -100 -150 -150 -150}]
    set worst_first [phase_margin::margin $freqs $mags {-10 -150 -150 -150 -100 -100 -100}]
    near [lindex $worst_last 1] 30.0 1e-9 "margin, worst last"
    near [lindex $worst_first 1] 30.0 1e-9 "margin, worst first"
    near [lindex $worst_last 0] [expr {5 * sqrt(1.2)}] 1e-9 "crossover, worst last"
    near [lindex $worst_first 0] [expr {2 * sqrt(1.5)}] 1e-9 "crossover, worst first"
}

test phase_margin_positive_feedback_fails {
    lassign [two_pole_loop 1e4 100.0 1e6] freqs mags phases
    set inverted {}
    foreach phase $phases {
        lappend inverted [expr {$phase + 180.0}]
    }
    must_fail { phase_margin::margin $freqs $mags $inverted }
}

test phase_margin_no_crossing_fails {
    lassign [two_pole_loop 0.5 100.0 1e6] freqs mags phases
    must_fail { phase_margin::margin $freqs $mags $phases }
    lassign [two_pole_loop 1e9 1e6 1e8] freqs mags phases
    must_fail { phase_margin::margin [lrange $freqs 0 300] [lrange $mags 0 300] [lrange $phases 0 300] }
}

test phase_margin_garbled_input_fails {
    must_fail { phase_margin::margin {1 2 3} {10 0 -10} {0 -90 nan} }
    must_fail { phase_margin::margin {1 2 3} {10 abc -10} {0 -90 -120} }
    must_fail { phase_margin::margin {1 2 3} {10 -10} {0 -90 -120} }
    must_fail { phase_margin::margin {1 3 2} {10 0 -10} {0 -90 -120} }
    must_fail { phase_margin::margin {} {} {} }
}

test phase_margin_report_with_crossover {
    # the first point, 10 Hz, is already 0.043 dB down on the 100 Hz pole
    lassign [two_pole_loop 1e4 100.0 1e6] freqs mags phases
    lassign [phase_margin::report $freqs $mags $phases] gain crossover margin
    if {![regexp {^cmfb_dc_gain_db = (\S+)$} $gain -> gain_db]} { error "gain line '$gain'" }
    if {![regexp {^cmfb_crossover_mhz = (\S+)$} $crossover -> crossover_mhz]} { error "crossover line '$crossover'" }
    if {![regexp {^phase_margin_deg = (\S+)$} $margin -> margin_deg]} { error "margin line '$margin'" }
    near $gain_db 79.96 0.005 gain
    near $crossover_mhz 0.786 0.002 crossover
    near $margin_deg 51.83 0.05 margin
}

test phase_margin_report_below_unity_gives_no_margin {
    # a loop of -3.795 dB at DC, -3.839 dB at 10 Hz, never crosses over
    lassign [two_pole_loop 0.646 100.0 1e6] freqs mags phases
    set lines [phase_margin::report $freqs $mags $phases]
    if {[llength $lines] != 2} { error "printed $lines" }
    if {[lindex $lines 0] ne "cmfb_dc_gain_db = -3.839"} { error "gain line '[lindex $lines 0]'" }
    if {[string match *phase_margin_deg* [join $lines]]} { error "a margin was printed: $lines" }
}

test phase_margin_report_garbled_fails {
    must_fail { phase_margin::report {1 2} {10 nan} {0 -10} }
    must_fail { phase_margin::report {1 2 3} {10 5} {0 -10 -20} }
}
