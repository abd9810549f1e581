source [file join $root scripts sndr.tcl]

# tones as {amplitude cycles} pairs on an offset
proc tones {count offset components} {
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set value $offset
        foreach {amplitude cycles} $components {
            set value [expr {$value + $amplitude * sin(2.0 * $pi * $cycles * $n / $count + 0.3)}]
        }
        lappend samples $value
    }
    return $samples
}

# ideal 10-bit mid-rise quantiser over +-1
proc quantised_sine {count cycles} {
    set pi [expr {acos(-1.0)}]
    set lsb [expr {2.0 / 1024}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set x [expr {0.999999 * sin(2.0 * $pi * $cycles * $n / $count)}]
        set code [expr {min(1023, int(floor(($x + 1.0) / $lsb)))}]
        lappend samples [expr {-1.0 + ($code + 0.5) * $lsb}]
    }
    return $samples
}

test sndr_ideal_ten_bit_quantiser {
    # 6.02 * 10 + 1.76 dB, with noise of lsb^2/12 for a full-scale sine
    set result [sndr::analyse [quantised_sine 1024 67] 67]
    near [dict get $result sndr_db] 61.96 0.3 sndr_db
    near [dict get $result amplitude] 1.0 1e-3 amplitude
    near [expr {[dict get $result noise_power] / ((2.0 / 1024) ** 2 / 12.0)}] 1.0 0.1 noise
    near [sndr::enob [dict get $result sndr_db]] 10.0 0.05 enob
}

test sndr_harmonic_sets_sfdr {
    # third harmonic at -40 dBc and a fifth at -50.46 dBc
    set result [sndr::analyse [tones 64 0.2 {1.0 5 0.01 15 0.003 25}] 5]
    near [dict get $result amplitude] 1.0 1e-9 amplitude
    near [dict get $result offset] 0.2 1e-9 offset
    near [dict get $result signal_power] 0.5 1e-9 signal
    near [dict get $result noise_power] [expr {(0.01 ** 2 + 0.003 ** 2) / 2.0}] 1e-12 noise
    near [dict get $result sfdr_db] 40.0 1e-6 sfdr
    near [dict get $result sndr_db] [expr {10.0 * log10(0.5 / 5.45e-5)}] 1e-6 sndr
}

test sndr_largest_spur_in_either_order {
    set result [sndr::analyse [tones 64 0.0 {1.0 5 0.003 15 0.01 25}] 5]
    near [dict get $result sfdr_db] 40.0 1e-6 sfdr
    set result [sndr::analyse [tones 64 0.0 {1.0 5 0.01 15 0.003 25}] 5]
    near [dict get $result sfdr_db] 40.0 1e-6 sfdr
}

test sndr_length_not_a_power_of_two {
    # 60 samples take the direct transform; the fifth harmonic folds to bin 25
    set result [sndr::analyse [tones 60 0.0 {0.5 7 0.005 21 0.001 35}] 7]
    near [dict get $result amplitude] 0.5 1e-9 amplitude
    near [dict get $result sfdr_db] 40.0 1e-6 sfdr
    near [dict get $result noise_power] [expr {(0.005 ** 2 + 0.001 ** 2) / 2.0}] 1e-12 noise
}

test sndr_nyquist_bin_counted_once {
    # an alternating 0.01 has power 1e-4, not twice that
    set samples {}
    foreach value [tones 32 0.0 {1.0 3}] n [lsearch -all [lrepeat 32 0] 0] {
        lappend samples [expr {$value + ($n % 2 ? -0.01 : 0.01)}]
    }
    set result [sndr::analyse $samples 3]
    near [dict get $result noise_power] 1e-4 1e-12 noise
    near [dict get $result sndr_db] [expr {10.0 * log10(0.5 / 1e-4)}] 1e-6 sndr
}

test sndr_enob {
    near [sndr::enob 61.96] 10.0 1e-9
    near [sndr::enob 1.76] 0.0 1e-9
    must_fail { sndr::enob fast }
}

test sndr_bad_record_fails {
    set sine [tones 32 0.0 {1.0 3}]
    must_fail { sndr::analyse [lrange $sine 0 6] 3 }
    must_fail { sndr::analyse [lreplace $sine 4 4 x] 3 }
    must_fail { sndr::analyse [lreplace $sine 4 4 nan] 3 }
    must_fail { sndr::analyse $sine 0 }
    must_fail { sndr::analyse $sine 4 }
    must_fail { sndr::analyse $sine 2.5 }
    must_fail { sndr::analyse $sine 17 }
    must_fail { sndr::analyse [lrepeat 32 0.4] 3 }
    must_fail { sndr::analyse [tones 32 0.0 {1.0 5}] 3 }
}
