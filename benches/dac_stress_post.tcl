# largest terminal voltage of the sub-dac devices over the stress record

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts device_stress.tcl]

set folder $::env(SIGNOFF_DIR)
if {[catch {
    set devices [stress::devices [list [file join $folder run.sp] [file join $folder cells.spice]] xsub_dac]
    set raw [stress::read_raw [file join $folder dac_stress.raw]]
    set ranked [stress::worst $devices $raw]
    lassign [lindex $ranked 0] volts device pair time
} message]} {
    puts stderr "dac_stress: $message"
    exit 1
}
foreach entry [lrange $ranked 0 9] {
    lassign $entry peak path label at
    puts [format "%-32s %-4s %.3f V at %.2f ns" $path $label $peak [expr {$at * 1e9}]]
}
puts "max_device_v = [format %.4f $volts]"
