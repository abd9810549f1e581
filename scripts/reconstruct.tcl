# digital reconstruction of the converter output from d1, pn and the sar code

namespace eval reconstruct {
    variable vref 0.8
    variable lsb [expr {1.4 / 1024}]
    variable inverse_powers {0 1 3 5}
}

# sar code 0..511 to the residue at the sar input, in volts
proc reconstruct::residue {code} {
    variable vref
    return [expr {(2.0 * $code - 511.0) / 512.0 * $vref}]
}

proc reconstruct::stage_input {vin d1 pn} {
    variable vref
    return [expr {$vin - $d1 * $vref / 4.0 + $pn * $vref / 16.0}]
}

# input estimate in volts, before rounding
proc reconstruct::estimate {inverse d1 pn code} {
    variable vref
    variable inverse_powers
    set x [polyfit::eval $inverse $inverse_powers [residue $code]]
    return [expr {$d1 * $vref / 4.0 - $pn * $vref / 16.0 + $x}]
}

# output in volts, rounded to 10 bits of 1.4 V and saturated
proc reconstruct::output {inverse d1 pn code} {
    variable lsb
    set volts [estimate $inverse $d1 $pn $code]
    set level [expr {int(floor($volts / $lsb))}]
    set level [expr {max(-512, min(511, $level))}]
    return [expr {($level + 0.5) * $lsb}]
}

# ramp samples {vin d1 pn code}: forward fit beta0..beta5, odd inverse fit,
# reconstructed ramp against vin with its gain, offset and largest error
proc reconstruct::fit_ramp {samples} {
    variable lsb
    variable inverse_powers
    set xs {}
    set ys {}
    set seen [dict create]
    set peak 0.0
    foreach sample $samples {
        lassign $sample vin d1 pn code
        if {$d1 < -3 || $d1 > 3 || ($pn != 1 && $pn != -1) || $code < 0 || $code > 511} {
            error "sample '$sample' is out of range"
        }
        dict set seen "$d1 $pn" 1
        set peak [expr {max($peak, abs((2.0 * $code - 511.0) / 512.0))}]

        # clipped codes carry no residue
        if {$code == 0 || $code == 511} continue
        lappend xs [stage_input $vin $d1 $pn]
        lappend ys [residue $code]
    }
    set missing {}
    for {set d1 -3} {$d1 <= 3} {incr d1} {
        foreach pn {-1 1} {
            if {![dict exists $seen "$d1 $pn"]} {
                lappend missing "$d1/$pn"
            }
        }
    }
    set beta [polyfit::fit $xs $ys {0 1 2 3 4 5}]
    set inverse [polyfit::fit $ys $xs $inverse_powers]

    set vins {}
    set outputs {}
    foreach sample $samples {
        lassign $sample vin d1 pn code
        lappend vins $vin
        lappend outputs [output $inverse $d1 $pn $code]
    }
    set line [polyfit::fit $vins $outputs {0 1}]
    set error [polyfit::max_residual $vins $outputs $line {0 1}]
    return [dict create beta $beta inverse $inverse gain [lindex $line 1] \
        offset [lindex $line 0] error_lsb [expr {$error / $lsb}] peak $peak missing $missing]
}
