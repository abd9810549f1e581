# residue transfer: fifth-order odd inverse fit of x against the sampled amplifier output

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts polyfit.tcl]
source [file join $root scripts samples.tcl]

set vref 0.8
set lsb [expr {1.4 / 1024}]

set rows [samples::read [file join $::env(SIGNOFF_DIR) residue_samples.txt] 11]

# split normal and test-mode conversions
set xs {}
set ys {}
set test_d1 {}
set seen [dict create]
foreach row $rows {
    lassign $row k vin b0 b1 b2 b3 b4 b5 p y tm
    set d1 [expr {[samples::bit $b0] + [samples::bit $b1] + [samples::bit $b2] \
        + [samples::bit $b3] + [samples::bit $b4] + [samples::bit $b5] - 3}]
    set pn [expr {[samples::bit $p] ? 1 : -1}]
    if {[samples::bit $tm]} {
        lappend test_d1 $d1
        continue
    }
    # the first conversion starts from power-up and is dropped
    if {$k == 0} continue
    lappend xs [expr {$vin - $d1 * $vref / 4.0 + $pn * $vref / 16.0}]
    lappend ys $y
    dict set seen "$d1 $pn" 1
}

# every sub-range with both pn signs, or no figure
for {set d1 -3} {$d1 <= 3} {incr d1} {
    foreach pn {-1 1} {
        if {![dict exists $seen "$d1 $pn"]} {
            puts stderr "residue: d1 = $d1 with pn = $pn never occurred"
            exit 1
        }
    }
}
if {[llength $test_d1] == 0} {
    puts stderr "residue: no test-mode conversion"
    exit 1
}

set powers {0 1 3 5}
set inverse [polyfit::fit $ys $xs $powers]
set worst [polyfit::max_residual $ys $xs $inverse $powers]
set forward [polyfit::fit $xs $ys {0 1 2 3 4 5}]

set peak 0.0
foreach y $ys {
    set peak [expr {max($peak, abs($y))}]
}
set test_worst 0
foreach d1 $test_d1 {
    set test_worst [expr {max($test_worst, abs($d1))}]
}

puts "inverse_error_lsb = [format %.4f [expr {$worst / $lsb}]]"
puts "stage_gain = [format %.4f [lindex $forward 1]]"
puts "ra_peak_v = [format %.4f $peak]"
puts "test_d1_max = $test_worst"
