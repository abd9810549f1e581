source [file join $root scripts polyfit.tcl]
source [file join $root scripts reconstruct.tcl]

# ideal stage with a compressive amplifier, sub-adc thresholds at odd eighths of vref
proc stage_samples {count beta1 beta3 {pn_sign 1}} {
    set samples {}
    for {set i 0} {$i < $count} {incr i} {
        set vin [expr {-0.7 + 1.4 * ($i + 0.5) / $count}]
        set d1 [expr {int(floor(($vin + 0.1) / 0.2))}]
        set d1 [expr {max(-3, min(3, $d1))}]
        set pn [expr {$i % 2 ? 1 : -1}]
        set x [expr {$vin - $d1 * 0.2 + $pn_sign * $pn * 0.05}]
        set y [expr {$beta1 * $x + $beta3 * $x ** 3}]
        set code [expr {int(floor($y / 0.8 * 256 + 256))}]
        set code [expr {max(0, min(511, $code))}]
        lappend samples [list $vin $d1 $pn $code]
    }
    return $samples
}

test reconstruct_fit_recovers_stage {
    set fit [reconstruct::fit_ramp [stage_samples 400 3.7 -4.0]]
    near [lindex [dict get $fit beta] 1] 3.7 0.05 beta1
    near [lindex [dict get $fit beta] 3] -4.0 1.0 beta3
    near [dict get $fit gain] 1.0 0.005 gain
    if {[dict get $fit error_lsb] > 1.0} { error "ramp error [dict get $fit error_lsb] LSB" }
    if {[dict get $fit missing] ne {}} { error "missing [dict get $fit missing]" }
}

test reconstruct_half_gain_is_seen {
    set fit [reconstruct::fit_ramp [stage_samples 400 1.85 -2.0]]
    near [lindex [dict get $fit beta] 1] 1.85 0.05 beta1
}

test reconstruct_swapped_pn_fails_the_ramp {
    set fit [reconstruct::fit_ramp [stage_samples 400 3.7 -4.0 -1]]
    if {[dict get $fit error_lsb] < 5.0} { error "swapped pn gave only [dict get $fit error_lsb] LSB" }
}

test reconstruct_missing_codes_reported {
    set fit [reconstruct::fit_ramp [lrange [stage_samples 400 3.7 -4.0] 0 199]]
    if {[llength [dict get $fit missing]] < 6} { error "missing [dict get $fit missing]" }
}

test reconstruct_out_of_range_sample_fails {
    must_fail { reconstruct::fit_ramp [list {0.1 4 1 200} {0.2 0 1 300}] }
}

test reconstruct_output_saturates {
    set inverse {0 0.25 0 0}
    near [reconstruct::output $inverse 3 -1 511] [expr {511.5 * 1.4 / 1024}] 1e-9 top
    near [reconstruct::output $inverse -3 1 0] [expr {-511.5 * 1.4 / 1024}] 1e-9 bottom
}

test reconstruct_estimate_is_unrounded {
    # code 384 is a residue of +0.4016 V, and the inverse takes a quarter of it
    set inverse {0 0.25 0 0}
    near [reconstruct::estimate $inverse 1 1 384] 0.25039 1e-4 estimate
    near [reconstruct::estimate $inverse -1 -1 128] -0.24961 1e-4 negative
    set a [reconstruct::estimate $inverse 0 1 300]
    set b [reconstruct::estimate $inverse 0 1 301]
    near [expr {$b - $a}] [expr {0.25 * 2.0 * 0.8 / 512}] 1e-9 "one code"
}

test reconstruct_estimate_garbled_code_fails {
    must_fail { reconstruct::estimate {0 0.25 0 0} 0 1 abc }
}
