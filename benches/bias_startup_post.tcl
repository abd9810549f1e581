set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts samples.tcl]
source [file join $root scripts startup.tcl]

# core current of the reference device at full supply, from the operating point, at
# each corner and at the crossings of supply and temperature that are run
set design_ua [dict create \
    "tt 1.80 27" 20.44 "ss_hot 1.71 85" 19.07 "ss_cold 1.71 -40" 11.70 "ff_cold 1.89 -40" 19.80 \
    "ss_cold 1.89 -40" 11.96 "ff_cold 1.71 85" 26.82 "ff_cold 1.89 85" 33.75]
foreach name {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists ::env($name)]} {
        puts stderr "bias_startup: $name is not set"
        exit 1
    }
}
set key [format "%s %.2f %.0f" $::env(SIGNOFF_CORNER) $::env(SIGNOFF_VDD) $::env(SIGNOFF_TEMP)]
if {![dict exists $design_ua $key]} {
    puts stderr "bias_startup: no design current for $key"
    exit 1
}
set design [expr {[dict get $design_ua $key] * 1e-6}]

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
    # a bias still outside its bounds at the end has taken at least the whole record,
    # which is printed so that the row fails on a figure; any other error stops the run
    if {[catch {startup::settle_time $times $currents $branch $design 0.1 0.01 $ramp_end 5e-6} settle]} {
        if {![string match "not settled at the end of the record*" $settle]} {
            error $settle
        }
        puts stderr "bias_startup: $name: $settle"
        set settle [expr {[lindex $times end] - $ramp_end}]
    }
    puts [format "startup_%s_us = %.4g" $name [expr {$settle * 1e6}]]
    if {$name ne "release"} {
        lappend settle_times $settle
    }
}
puts [format "startup_us = %.4g" [expr {[startup::worst $settle_times] * 1e6}]]
