set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts samples.tcl]
source [file join $root scripts startup.tcl]

# core current of the reference device at full supply, from the operating point
set design_ua [dict create tt 22.09 ss_hot 21.90 ss_cold 13.15 ff_cold 20.99]
if {![info exists ::env(SIGNOFF_CORNER)] || ![dict exists $design_ua $::env(SIGNOFF_CORNER)]} {
    puts stderr "bias_startup: no design current for this corner"
    exit 1
}
set design [expr {[dict get $design_ua $::env(SIGNOFF_CORNER)] * 1e-6}]

# ramps start at 0.1 us and last 10 us and 10 ns; the held core is released at 1.1 us
set settle_times {}
foreach {name ramp_end} {slow 10.1e-6 fast 0.11e-6 release 1.1e-6} {
    set rows [samples::read [file join $::env(SIGNOFF_DIR) bias_startup_$name.txt] 4]
    set times {}
    set currents {}
    set branch {}
    foreach row $rows {
        lassign $row time core start supply
        lappend times $time
        lappend currents $core
        lappend branch $start
    }
    set settle [startup::settle_time $times $currents $branch $design 0.1 0.01 $ramp_end 5e-6]
    puts [format "startup_%s_us = %.4g" $name [expr {$settle * 1e6}]]
    if {$name ne "release"} {
        lappend settle_times $settle
    }
}
puts [format "startup_us = %.4g" [expr {[startup::worst $settle_times] * 1e6}]]
