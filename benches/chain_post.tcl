# whole-chain figures: residue fit on the ramp, its inverse applied to the sine

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts polyfit.tcl]
source [file join $root scripts sndr.tcl]
source [file join $root scripts samples.tcl]
source [file join $root scripts reconstruct.tcl]

set folder $::env(SIGNOFF_DIR)
set stimulus [lindex [samples::read [file join $folder chain_stimulus.txt] 11] 0]
lassign $stimulus tramp0 tramp1 tsine tover vfs vover amplitude fin supply power_mw sine_record
set records [samples::read [file join $folder chain_record.txt] 5]

# differential source voltage at a sampling instant
proc source_voltage {time} {
    global tramp0 tramp1 tsine tover vfs vover amplitude fin
    if {$time < $tramp0} {
        return [expr {-$vfs}]
    }
    if {$time <= $tramp1} {
        return [expr {-$vfs + 2.0 * $vfs * ($time - $tramp0) / ($tramp1 - $tramp0)}]
    }
    if {$time < $tover} {
        return [expr {$amplitude * sin(2.0 * acos(-1) * $fin * ($time - $tsine))}]
    }
    if {$time < $tover + 100e-9} {
        return $vover
    }
    return [expr {-$vover}]
}

# the sub-dac top plate opens about 0.15 ns after the logic's phi1e edge
set aperture 0.15e-9

# lead-in conversions are left out; then ramp, sine and overrange
set over {}
set ramp {}
set sine {}
set sine_times {}
foreach record $records {
    lassign $record index time_ns d1 pn code
    set time [expr {$time_ns * 1e-9 + $aperture}]
    set sample [list [source_voltage $time] $d1 $pn $code]
    if {$time < $tramp0} {
        continue
    } elseif {$time <= $tramp1} {
        lappend ramp $sample
    } elseif {$time < $tover} {
        if {[llength $sine] < 32} {
            lappend sine $sample
            lappend sine_times $time
        }
    } else {
        lappend over $sample
    }
}

set fit [reconstruct::fit_ramp $ramp]
set missing [dict get $fit missing]
if {[llength $missing] > 0} {
    puts stderr "chain: the ramp never gave d1 and pn of: $missing"
    exit 1
}
set gain [dict get $fit gain]
if {abs($gain - 1.0) > 0.05} {
    puts stderr "chain: fitted gain $gain is not within 5% of one"
    exit 1
}

lassign [dict get $fit beta] beta0 beta1 beta2 beta3 beta4 beta5
puts "beta1 = [format %.5f $beta1]"
puts "beta3 = [format %.5f $beta3]"
puts "beta5 = [format %.5f $beta5]"
puts "gain = [format %.5f $gain]"
puts "ra_peak_fraction = [format %.4f [dict get $fit peak]]"
puts "ramp_error_lsb = [format %.4f [dict get $fit error_lsb]]"
puts "ramp_samples = [llength $ramp]"
puts "power_mw = [format %.4f $power_mw]"

# beyond full scale the output must sit at the end code of its sign
if {[llength $over] < 2} {
    puts stderr "chain: [llength $over] overrange conversions, expected at least 2"
    exit 1
}
set unsaturated 0
set full [expr {511.5 * 1.4 / 1024}]
foreach sample $over {
    lassign $sample vin d1 pn code
    set output [reconstruct::output [dict get $fit inverse] $d1 $pn $code]
    if {abs($output - ($vin > 0 ? $full : -$full)) > 1e-9} {
        incr unsaturated
    }
}
puts "overrange_unsaturated = $unsaturated"

if {$sine_record > 0.5} {
    if {[llength $sine] != 32} {
        puts stderr "chain: [llength $sine] sine conversions, expected 32"
        exit 1
    }

    # the spectrum assumes samples exactly one period apart
    for {set i 1} {$i < 32} {incr i} {
        set step [expr {[lindex $sine_times $i] - [lindex $sine_times [expr {$i - 1}]]}]
        if {abs($step - 100e-9) > 0.05e-9} {
            puts stderr "chain: sine samples $i and [expr {$i - 1}] are [expr {$step * 1e9}] ns apart"
            exit 1
        }
    }
    set output {}
    foreach sample $sine {
        lassign $sample vin d1 pn code
        lappend output [reconstruct::output [dict get $fit inverse] $d1 $pn $code]
    }
    set spectrum [sndr::analyse $output 3]
    puts "sndr_db = [format %.3f [dict get $spectrum sndr_db]]"
    puts "sfdr_db = [format %.3f [dict get $spectrum sfdr_db]]"
}
