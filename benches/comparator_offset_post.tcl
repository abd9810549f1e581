source [file join [file dirname [info script]] .. scripts offset.tcl]

# threshold of the +5Vref/8 comparator with vrefp 1.3 V and vrefn 0.5 V
set nominal 0.5

if {![info exists ::env(SIGNOFF_DIR)]} {
    error "SIGNOFF_DIR is not set"
}
set pairs [offset::read_pairs [file join $::env(SIGNOFF_DIR) decisions.txt]]
puts [format "offset_mv = %.3f" [offset::offset_mv $pairs $nominal]]
