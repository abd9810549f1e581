# test mode of the calibration logic on the model

source [file join [file dirname [info script]] model_blocks.tcl]
source [file join $root scripts serial.tcl]

set folder $blocks::folder
set vref $blocks::vref

set points [blocks::transfer]
set range_fraction [blocks::sar_range]
set fit [transfer::fit $points]
set beta [dict get $fit beta]
set beta1 [lindex $beta 1]
set pn_scale [expr {[dict get $fit pn_amplitude] / ($vref / 16.0)}]

# a1 is held against beta1 of the schematic stage, while the model carries the
# extracted one
set schematic [transfer::fit [blocks::transfer transfer_schematic \
    netlist [blocks::schematic_netlist residue_amp]]]
set beta1_schematic [lindex [dict get $schematic beta] 1]

# the two levels sit about 119 codes apart and no noise dithers them, so the
# stage offset is taken as fitted and half a sar LSB higher, and the worse kept
set half_lsb [expr {$vref * $range_fraction / 512.0}]
set errors {}
foreach shift [list 0.0 $half_lsb] name {fitted shifted} {
    set shifted [lreplace $beta 0 0 [expr {[lindex $beta 0] + $shift}]]
    set parameters [file join $folder test_$name.par]
    model_parameters::write $parameters [model_parameters::quiet $shifted $pn_scale $range_fraction]
    set record [blocks::model test_$name +model_parameters=$parameters +mode=test]
    set readout [serial::decode [samples::read [file join $record serial.txt] 3]]
    set registers [figures::read [file join $folder test_$name.log] \
        {test_reseeds test_a1_register test_a3_register test_a5_register}]
    set a1 [dict get $readout a1]
    if {abs($a1 - [dict get $registers test_a1_register]) > 1.0 / 1048576} {
        error "read-out a1 $a1 differs from the register [dict get $registers test_a1_register]"
    }
    set error [expr {100.0 * ($a1 * $beta1_schematic / $range_fraction - 1.0)}]
    lappend errors $error
    puts "a1_$name = [format %.6f $a1]"
    puts "a3_$name = [format %.6f [dict get $readout a3]]"
    puts "a5_$name = [format %.6f [dict get $readout a5]]"
    puts "a1_error_${name}_pct = [format %.4f $error]"
    puts "reseeds_$name = [dict get $registers test_reseeds]"
}

# a1 settles on the chord of the transfer between the two pn levels, not on beta1
set amplitude [dict get $fit pn_amplitude]
set chord [expr {[lindex $beta 1] + [lindex $beta 3] * $amplitude ** 2 + [lindex $beta 5] * $amplitude ** 4}]

set worst [lindex $errors [mismatch::worst $errors]]
puts "chord_error_pct = [format %.4f [expr {100.0 * ($beta1 / $chord - 1.0)}]]"
puts "beta1 = [format %.5f $beta1]"
puts "beta1_schematic = [format %.5f $beta1_schematic]"
puts "range_fraction = [format %.5f $range_fraction]"
puts "pn_amplitude_mv = [format %.4f [expr {1e3 * [dict get $fit pn_amplitude]}]]"
puts "a1_target = [format %.6f [expr {$range_fraction / $beta1_schematic}]]"
puts "a1_error_pct = [format %.4f $worst]"
puts "total_cpu_s = [format %.1f [blocks::total_seconds]]"
