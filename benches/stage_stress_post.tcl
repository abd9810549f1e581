# largest terminal voltage of the sub-adc and sar array devices, and of every
# device of the stage, for each input level of the stage stress record

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts device_stress.tcl]

set rating 1.95
# differential levels of the deck's groups, in its order; a group runs from its
# first conversion to the first of the next, which takes in the zero conversion
# where the sar converts the group's last residue
set levels {0.7 0.84 1.1 1.45 1.8}
# the rows hold the sub-adc and the sar array up to 1.05 vref
set row_groups 2
set blocks {sub_adc x1.xsub_adc sar x1.xsar_cdac}

set folder $::env(SIGNOFF_DIR)
if {[catch {
    set devices [stress::devices [list [file join $folder run.sp] [file join $folder cells.spice]] x1]
    set raw [stress::read_raw [file join $folder stage_stress.raw]]
    set t1 [expr {10 * 100e-9}]
    set bounds {}
    for {set group 1} {$group < [llength $levels]} {incr group} {
        lappend bounds [expr {$t1 + 4 * $group * 100e-9 - 0.5e-9}]
    }
    set windows [stress::worst_by_window $devices $raw $bounds]
} message]} {
    puts stderr "stage_stress: $message"
    exit 1
}

# the four worst devices of each block in each group; the whole stage decides
# the largest input
set shown 4
set row_peak [dict create]
set safe_level 0
set safe 1
foreach level $levels ranked $windows {
    set group [lsearch -exact $levels $level]
    foreach {block prefix} $blocks {
        set listed {}
        foreach entry $ranked {
            lassign $entry volts path label at
            if {![string match $prefix.* $path] || $path in $listed} {
                continue
            }
            if {[llength $listed] == 0 && $group < $row_groups} {
                if {![dict exists $row_peak $block] || $volts > [dict get $row_peak $block]} {
                    dict set row_peak $block $volts
                }
            }
            lappend listed $path
            puts [format "%.2f V  %-8s %-40s %-4s %.3f V at %.2f ns" $level $block $path $label $volts [expr {$at * 1e9}]]
            if {[llength $listed] == $shown} {
                break
            }
        }
        if {[llength $listed] == 0} {
            puts stderr "stage_stress: no device under $prefix"
            exit 1
        }
    }
    lassign [lindex $ranked 0] volts path label at
    puts [format "%.2f V  %-8s %-40s %-4s %.3f V at %.2f ns" $level stage $path $label $volts [expr {$at * 1e9}]]
    if {$safe && $volts <= $rating} {
        set safe_level $level
    } else {
        set safe 0
    }
}
foreach {block prefix} $blocks {
    puts "${block}_max_v = [format %.4f [dict get $row_peak $block]]"
}
puts "largest_input_v = $safe_level"
