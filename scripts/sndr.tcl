# spectrum figures of a coherently sampled sine record

namespace eval sndr {}

proc sndr::gcd {a b} {
    while {$b != 0} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

# squared magnitude of every bin, |X[k]|^2 for k = 0 .. N-1
proc sndr::bin_powers {samples} {
    set count [llength $samples]
    set pi [expr {acos(-1.0)}]
    if {($count & ($count - 1)) == 0} {
        return [fft_powers $samples]
    }
    set cosines {}
    set sines {}
    for {set n 0} {$n < $count} {incr n} {
        lappend cosines [expr {cos(2.0 * $pi * $n / $count)}]
        lappend sines [expr {sin(2.0 * $pi * $n / $count)}]
    }
    set powers {}
    for {set k 0} {$k < $count} {incr k} {
        set real 0.0
        set imaginary 0.0
        set phase 0
        foreach sample $samples {
            set real [expr {$real + $sample * [lindex $cosines $phase]}]
            set imaginary [expr {$imaginary - $sample * [lindex $sines $phase]}]
            set phase [expr {($phase + $k) % $count}]
        }
        lappend powers [expr {$real * $real + $imaginary * $imaginary}]
    }
    return $powers
}

# iterative radix-2 transform for a power-of-two length
proc sndr::fft_powers {samples} {
    set count [llength $samples]
    set bits 0
    while {(1 << $bits) < $count} {
        incr bits
    }
    set real [lrepeat $count 0.0]
    set imaginary [lrepeat $count 0.0]
    for {set n 0} {$n < $count} {incr n} {
        set reversed 0
        for {set b 0} {$b < $bits} {incr b} {
            set reversed [expr {($reversed << 1) | (($n >> $b) & 1)}]
        }
        lset real $reversed [expr {double([lindex $samples $n])}]
    }
    set pi [expr {acos(-1.0)}]
    for {set span 2} {$span <= $count} {incr span $span} {
        set half [expr {$span / 2}]
        for {set j 0} {$j < $half} {incr j} {
            set wr [expr {cos(2.0 * $pi * $j / $span)}]
            set wi [expr {-sin(2.0 * $pi * $j / $span)}]
            for {set start $j} {$start < $count} {incr start $span} {
                set other [expr {$start + $half}]
                set ar [lindex $real $other]
                set ai [lindex $imaginary $other]
                set tr [expr {$wr * $ar - $wi * $ai}]
                set ti [expr {$wr * $ai + $wi * $ar}]
                set ur [lindex $real $start]
                set ui [lindex $imaginary $start]
                lset real $start [expr {$ur + $tr}]
                lset imaginary $start [expr {$ui + $ti}]
                lset real $other [expr {$ur - $tr}]
                lset imaginary $other [expr {$ui - $ti}]
            }
        }
    }
    set powers {}
    foreach re $real im $imaginary {
        lappend powers [expr {$re * $re + $im * $im}]
    }
    return $powers
}

# The signal is bin `cycles`; every other bin but DC is noise and distortion.
# Powers are mean squares, so a sine of amplitude A has signal power A^2/2.
proc sndr::analyse {samples cycles} {
    set count [llength $samples]
    if {$count < 8} {
        error "$count samples, at least 8 needed"
    }
    foreach sample $samples {
        if {![string is double -strict $sample] || $sample != $sample || abs($sample) == Inf} {
            error "sample '$sample' is not a finite number"
        }
    }
    if {![string is integer -strict $cycles] || $cycles <= 0 || 2 * $cycles >= $count} {
        error "$cycles cycles is not between 0 and half of $count samples"
    }
    if {[gcd $count $cycles] != 1} {
        error "$cycles cycles and $count samples are not coprime"
    }

    set powers [bin_powers $samples]
    set scale [expr {double($count) * $count}]
    set total 0.0
    foreach sample $samples {
        set total [expr {$total + double($sample) * $sample}]
    }
    set total [expr {$total / $count}]

    # one-sided power of bin k, with the Nyquist bin counted once
    set signal [expr {2.0 * [lindex $powers $cycles] / $scale}]
    set noise 0.0
    set spur 0.0
    for {set k 1} {2 * $k <= $count} {incr k} {
        if {$k == $cycles} continue
        set power [expr {[lindex $powers $k] / $scale}]
        if {2 * $k < $count} {
            set power [expr {2.0 * $power}]
        }
        set noise [expr {$noise + $power}]
        set spur [expr {max($spur, $power)}]
    }
    if {$signal <= 1e-20 * $total} {
        error "the record holds no signal at bin $cycles"
    }

    set mean 0.0
    foreach sample $samples {
        set mean [expr {$mean + $sample}]
    }
    set offset [expr {$mean / $count}]
    return [dict create \
        amplitude [expr {sqrt(2.0 * $signal)}] \
        offset $offset \
        signal_power $signal \
        noise_power $noise \
        sndr_db [expr {$noise > 0.0 ? 10.0 * log10($signal / $noise) : Inf}] \
        sfdr_db [expr {$spur > 0.0 ? 10.0 * log10($signal / $spur) : Inf}]]
}

proc sndr::enob {sndr_db} {
    if {![string is double -strict $sndr_db] || $sndr_db != $sndr_db} {
        error "SNDR '$sndr_db' is not a number"
    }
    return [expr {($sndr_db - 1.76) / 6.02}]
}
