source [file join $root scripts startup.tcl]

# 1 ns samples to 5 us; the ramp ends at 1 us, then the current rises as
# design * (1 - exp(-t/tau)) and the branch decays from branch0 with tau_branch
proc settling_record {design tau branch0 tau_branch} {
    set times {}
    set currents {}
    set branch {}
    for {set i 0} {$i <= 5000} {incr i} {
        set t [expr {$i * 1e-9}]
        set after [expr {max(0.0, $t - 1e-6)}]
        lappend times $t
        if {$t < 1e-6} {
            lappend currents 0.0
            lappend branch 0.0
        } else {
            lappend currents [expr {$design * (1 - exp(-$after / $tau))}]
            lappend branch [expr {$branch0 * exp(-$after / $tau_branch)}]
        }
    }
    return [list $times $currents $branch]
}

test startup_current_limited {
    # within 10% after tau * ln(10) = 0.4605 us
    lassign [settling_record 20e-6 0.2e-6 0.0 1e-6] times currents branch
    set settle [startup::settle_time $times $currents $branch 20e-6 0.1 0.01 1e-6 1e-6]
    near [expr {$settle * 1e6}] 0.4605 0.002 "settle us"
}

test startup_branch_limited {
    # branch under 1% (0.2 uA) after 0.5 us * ln(50 / 0.2) = 2.761 us
    lassign [settling_record 20e-6 0.2e-6 50e-6 0.5e-6] times currents branch
    set settle [startup::settle_time $times $currents $branch 20e-6 0.1 0.01 1e-6 1e-6]
    near [expr {$settle * 1e6}] 2.761 0.002 "settle us"
}

test startup_slow_current_fast_branch {
    # current limits: 1 us * ln(10) = 2.303 us against 0.1 us * ln(250) = 0.552 us
    lassign [settling_record 20e-6 1e-6 50e-6 0.1e-6] times currents branch
    set settle [startup::settle_time $times $currents $branch 20e-6 0.1 0.01 1e-6 1e-6]
    near [expr {$settle * 1e6}] 2.303 0.002 "settle us"
}

test startup_overshoot_counts {
    # 30% above the design current from 1.5 us to 2 us, settled before that
    lassign [settling_record 20e-6 0.05e-6 0.0 1e-6] times currents branch
    set shaped {}
    foreach t $times current $currents {
        lappend shaped [expr {$t >= 1.5e-6 && $t < 2e-6 ? 26e-6 : $current}]
    }
    set settle [startup::settle_time $times $shaped $branch 20e-6 0.1 0.01 1e-6 1e-6]
    near [expr {$settle * 1e6}] 1.0 0.002 "settle us"
}

test startup_settled_before_ramp_end {
    set times {0 1e-6 2e-6 3e-6}
    set settle [startup::settle_time $times {19e-6 20e-6 20e-6 20e-6} {0 0 0 0} 20e-6 0.1 0.01 2e-6 1e-6]
    near $settle 0.0 1e-15 settle
}

test startup_stays_off_fails {
    lassign [settling_record 20e-6 0.2e-6 0.0 1e-6] times currents branch
    set off {}
    foreach current $currents {
        lappend off [expr {$current * 1e-4}]
    }
    must_fail { startup::settle_time $times $off $branch 20e-6 0.1 0.01 1e-6 1e-6 }
}

test startup_branch_held_on_fails {
    lassign [settling_record 20e-6 0.2e-6 0.0 1e-6] times currents branch
    set held {}
    foreach value $branch {
        lappend held 1e-6
    }
    must_fail { startup::settle_time $times $currents $held 20e-6 0.1 0.01 1e-6 1e-6 }
}

test startup_wrong_design_current_fails {
    # the circuit settles at 20 uA; judged against 30 uA it never settles
    lassign [settling_record 20e-6 0.2e-6 0.0 1e-6] times currents branch
    must_fail { startup::settle_time $times $currents $branch 30e-6 0.1 0.01 1e-6 1e-6 }
}

test startup_hold_too_short_fails {
    # settles at 4.6 us, 0.4 us before the record ends
    lassign [settling_record 20e-6 1.6e-6 0.0 1e-6] times currents branch
    must_fail { startup::settle_time $times $currents $branch 20e-6 0.1 0.01 1e-6 1e-6 }
}

test startup_garbled_input_fails {
    must_fail { startup::settle_time {0 1e-6 2e-6} {0 nan 2e-5} {0 0 0} 2e-5 0.1 0.01 0 1e-6 }
    must_fail { startup::settle_time {0 1e-6 2e-6} {0 2e-5} {0 0 0} 2e-5 0.1 0.01 0 1e-6 }
    must_fail { startup::settle_time {0 2e-6 1e-6} {2e-5 2e-5 2e-5} {0 0 0} 2e-5 0.1 0.01 0 1e-6 }
    must_fail { startup::settle_time {} {} {} 2e-5 0.1 0.01 0 1e-6 }
    must_fail { startup::settle_time {0 1e-6 2e-6} {2e-5 2e-5 2e-5} {0 0 0} 0 0.1 0.01 0 1e-6 }
}

test startup_worst_either_order {
    near [startup::worst {1.5e-6 0.2e-6}] 1.5e-6 1e-18 "worst first"
    near [startup::worst {0.2e-6 1.5e-6}] 1.5e-6 1e-18 "worst last"
    must_fail { startup::worst {} }
}
