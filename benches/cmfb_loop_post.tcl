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

lassign [phase_margin::margin $freqs $mags $phases] crossover margin
puts [format "cmfb_crossover_mhz = %.4g" [expr {$crossover / 1e6}]]
puts [format "cmfb_dc_gain_db = %.4g" [lindex $mags 0]]
puts [format "phase_margin_deg = %.4g" $margin]
