# whole-chain figures: residue fit on the ramp, its inverse applied to the sine

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts polyfit.tcl]
source [file join $root scripts sndr.tcl]
source [file join $root scripts samples.tcl]
source [file join $root scripts reconstruct.tcl]

set folder $::env(SIGNOFF_DIR)
set stimulus [lindex [samples::read [file join $folder chain_stimulus.txt] 12] 0]
lassign $stimulus tramp0 tramp1 tsine tover vfs vover vrec amplitude fin supply power_mw sine_record
set records [samples::read [file join $folder chain_record.txt] 5]

# differential source voltage at a sampling instant
proc source_voltage {time} {
    global tramp0 tramp1 tsine tover vfs vover vrec amplitude fin
    if {$time < $tramp0} {
        return [expr {-$vfs}]
    }
    if {$time <= $tramp1} {
        return [expr {-$vfs + 2.0 * $vfs * ($time - $tramp0) / ($tramp1 - $tramp0)}]
    }
    if {$time < $tover} {
        return [expr {$amplitude * sin(2.0 * acos(-1) * $fin * ($time - $tsine))}]
    }
    set step [expr {int(floor(($time - $tover) / 100e-9))}]
    switch -- $step {
        0 - 2 {return [expr {-$vrec}]}
        1 {return $vover}
        3 - 5 {return $vrec}
        4 {return [expr {-$vover}]}
    }
    return 0.0
}

# the conversions after tover: reference, overrange, recovery, twice
proc segment {time} {
    global tover
    set step [expr {int(floor(($time - $tover) / 100e-9))}]
    return [lindex {reference over recover reference over recover} $step]
}

# the sub-dac top plate opens about 0.15 ns after the logic's phi1e edge
set aperture 0.15e-9

# lead-in conversions are left out; then ramp, sine, and the overload segment
set over {}
set recover {}
set reference {}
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
        switch -- [segment $time] {
            over {lappend over $sample}
            recover {lappend recover $sample}
            reference {lappend reference $sample}
        }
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
if {[llength $over] != 2 || [llength $recover] != 2 || [llength $reference] != 2} {
    puts stderr "chain: [llength $reference] reference, [llength $over] overrange and\
        [llength $recover] recovery conversions, expected two each"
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

# the in-range conversion right after each overrange one, against the same input
# converted after an in-range one; both are read through the ramp's inverse and left
# unrounded. the line fitted to the ramp is not the reference: a held input converts
# 0.5 to 2.4 lsb off that line, as if the ramp were sampled a few ns late
set lsb [expr {1.4 / 1024}]
set inverse [dict get $fit inverse]
set worst 0.0
foreach after $recover before $reference {
    lassign $after vin d1 pn code
    lassign $before vin_reference d1_reference pn_reference code_reference
    if {$vin != $vin_reference} {
        puts stderr "chain: recovery at $vin V against a reference at $vin_reference V"
        exit 1
    }
    set error [expr {[reconstruct::estimate $inverse $d1 $pn $code]
        - [reconstruct::estimate $inverse $d1_reference $pn_reference $code_reference]}]
    set worst [expr {max($worst, abs($error) / $lsb)}]
}
puts "overload_error_lsb = [format %.4f $worst]"

# a held input against the line fitted to the ramp, for the record
set static 0.0
foreach sample $reference {
    lassign $sample vin d1 pn code
    set expected [expr {[dict get $fit offset] + [dict get $fit gain] * $vin}]
    set static [expr {max($static, abs([reconstruct::estimate $inverse $d1 $pn $code] - $expected) / $lsb)}]
}
puts "held_input_offset_lsb = [format %.4f $static]"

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
