set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts samples.tcl]
source [file join $root scripts phase_margin.tcl]

set rows [samples::read [file join $::env(SIGNOFF_DIR) cmfb_loop.txt] 3]
set freqs {}
set mags {}
set phases {}
foreach row $rows {
    lassign $row frequency magnitude phase
    lappend freqs $frequency
    lappend mags $magnitude
    lappend phases $phase
}

foreach line [phase_margin::report $freqs $mags $phases] {
    puts $line
}
