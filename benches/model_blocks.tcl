# block runs for the model benches, in the run folder at signoff's corner

set root [file normalize [file join [file dirname [info script]] ..]]
foreach script {decks figures samples polyfit transfer mismatch model_parameters} {
    source [file join $root scripts $script.tcl]
}

namespace eval blocks {
    variable folder $::env(SIGNOFF_DIR)
    variable header $::env(SIGNOFF_HEADER)
    variable netlist $::env(SIGNOFF_NETLIST)
    variable vref 0.8
}

proc blocks::simulate {name source args} {
    variable folder
    variable header
    variable netlist
    global root
    set cells $netlist
    if {[dict exists $args netlist]} {
        set cells [dict get $args netlist]
        dict unset args netlist
    }
    decks::write $folder $name [file join $root $source] $header $cells $root {*}$args
    return [decks::run $folder $name]
}

# the corner's netlist with CELL's schematic in place of its extraction
proc blocks::schematic_netlist {cell} {
    variable folder
    variable netlist
    global root
    return [decks::swap_cell $netlist $cell [file join $root cells $cell.spice] \
        [file join $folder cells.schematic_$cell.spice]]
}

# stage residue transfer on transistors: residue.sp's ramp, {vin d1 pn y} a point
proc blocks::transfer {{name transfer} args} {
    variable folder
    simulate $name benches/residue.sp klu 1 {*}$args
    return [transfer::residue_points [samples::read [file join $folder residue_samples.txt] 11]]
}

proc blocks::sar_range {} {
    set log [simulate sar_range benches/sar_range.sp]
    return [dict get [figures::read $log range_fraction] range_fraction]
}

# noise estimates from .noise, in volts rms: sampling at the stage input, the
# amplifier and the sar sampling switches at the sar top plates, the sar
# comparator at its input
proc blocks::noise {} {
    set sampling [figures::read [simulate noise_sampling benches/noise_sampling.sp] sampling_ktc_uv]
    set amplifier [figures::read [simulate noise_residue_amp benches/noise_residue_amp.sp] \
        {ra_noise_output_uv ra_noise_switches_uv ra_noise_uv}]
    set comparator [figures::read [simulate noise_sar_comparator benches/noise_sar_comparator.sp] \
        sar_comparator_noise_uv]
    return [dict create \
        sampling [expr {[dict get $sampling sampling_ktc_uv] * 1e-6}] \
        amplifier [expr {[dict get $amplifier ra_noise_output_uv] * 1e-6}] \
        amplifier_input [expr {[dict get $amplifier ra_noise_uv] * 1e-6}] \
        sar_sampling [expr {[dict get $amplifier ra_noise_switches_uv] * 1e-6}] \
        comparator [expr {[dict get $comparator sar_comparator_noise_uv] * 1e-6}]]
}

# share of the previous residue left on the sar top plates, signed: positive
# when the held residue leans towards the previous one
proc blocks::memory {} {
    set figures [figures::read [simulate memory benches/ra_memory.sp] {alternating steady}]
    set steady [dict get $figures steady]
    if {abs($steady) < 0.05} {
        error "the memory deck's steady residue is [format %.4f $steady] V"
    }
    return [expr {($steady - [dict get $figures alternating]) / (2.0 * $steady)}]
}

# relative sigma of separate 24 x 24 um and 2 x 2 um cap_mim_m3_1 instances
# with the kit's mismatch switch on
proc blocks::unit_sigma {count seed} {
    variable folder
    set channel [open [file join $folder units.source.sp] w]
    puts $channel "separate sub-dac and sar unit capacitors under mismatch"
    puts $channel "vtop top 0 0"
    for {set i 1} {$i <= $count} {incr i} {
        puts $channel "xdac$i top 0 sky130_fd_pr__cap_mim_m3_1 w=24 l=24"
        puts $channel "xsar$i top 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2"
    }
    puts $channel ".control"
    puts $channel "op"
    for {set i 1} {$i <= $count} {incr i} {
        puts $channel "print @c.xdac$i.c1\[capacitance\]"
        puts $channel "print @c.xsar$i.c1\[capacitance\]"
    }
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    set log [simulate units [file join $folder units.source.sp] mismatch $seed]
    set dac [mismatch::spread [mismatch::read_units $log dac $count]]
    set sar [mismatch::spread [mismatch::read_units $log sar $count]]
    return [dict create dac [dict get $dac relative] sar [dict get $sar relative] \
        dac_mean [dict get $dac mean] sar_mean [dict get $sar mean]]
}

# the model binary, built by make model, run in the folder
proc blocks::model {name args} {
    variable folder
    global root
    set binary [file join $root build model model_top]
    if {![file executable $binary]} {
        error "missing $binary: run make model"
    }
    set record [file join $folder $name]
    file delete -force $record
    file mkdir $record
    set log [file join $folder $name.log]
    if {[catch {exec $binary +record=$record {*}$args >& $log} message]} {
        error "the model failed in $name (see $log): $message"
    }
    return $record
}

# cpu seconds of the finished child processes, and of this one with them,
# from /proc at 100 ticks a second
proc blocks::stat_fields {} {
    set channel [open /proc/self/stat r]
    set fields [split [lindex [split [read $channel] )] 1]]
    close $channel
    return $fields
}

proc blocks::child_seconds {} {
    set fields [stat_fields]
    return [expr {([lindex $fields 14] + [lindex $fields 15]) / 100.0}]
}

proc blocks::total_seconds {} {
    set fields [stat_fields]
    return [expr {([lindex $fields 12] + [lindex $fields 13] + [lindex $fields 14] + [lindex $fields 15]) / 100.0}]
}
