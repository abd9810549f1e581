# least-squares polynomials over a chosen set of powers

namespace eval polyfit {}

proc polyfit::numbers {values what} {
    foreach value $values {
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "$what holds '$value', which is not a finite number"
        }
    }
}

proc polyfit::check_powers {powers} {
    if {[llength $powers] == 0} {
        error "no powers given"
    }
    foreach power $powers {
        if {![string is integer -strict $power] || $power < 0} {
            error "power '$power' is not a non-negative integer"
        }
    }
    if {[llength [lsort -unique -integer $powers]] != [llength $powers]} {
        error "powers $powers repeat one"
    }
}

# Coefficients in the order of powers. x is scaled to [-1, 1] and the system is
# solved by Householder QR, so fifth powers of millivolts stay well conditioned.
# target less its projection on v, from element k on
proc polyfit::reflect {v vnorm k target} {
    set dot 0.0
    for {set i $k} {$i < [llength $target]} {incr i} {
        set dot [expr {$dot + [lindex $v $i] * [lindex $target $i]}]
    }
    set factor [expr {2.0 * $dot / $vnorm}]
    for {set i $k} {$i < [llength $target]} {incr i} {
        lset target $i [expr {[lindex $target $i] - $factor * [lindex $v $i]}]
    }
    return $target
}

proc polyfit::fit {xs ys powers} {
    check_powers $powers
    set count [llength $xs]
    if {$count == 0} {
        error "no points"
    }
    if {[llength $ys] != $count} {
        error "$count x values but [llength $ys] y values"
    }
    numbers $xs "x"
    numbers $ys "y"
    set terms [llength $powers]
    if {$count < $terms} {
        error "$count points cannot fit $terms coefficients"
    }

    set scale 0.0
    foreach x $xs {
        set scale [expr {max($scale, abs(double($x)))}]
    }
    if {$scale == 0.0} {
        set scale 1.0
    }

    # columns of the design matrix
    set columns {}
    set norms {}
    foreach power $powers {
        set column {}
        set sum 0.0
        foreach x $xs {
            set value [expr {($x / $scale) ** $power}]
            lappend column $value
            set sum [expr {$sum + $value * $value}]
        }
        lappend columns $column
        lappend norms [expr {sqrt($sum)}]
    }
    set rhs [lmap y $ys {expr {double($y)}}]

    # Householder reflections, applied to the columns on the right and to rhs
    set diagonal {}
    for {set k 0} {$k < $terms} {incr k} {
        set column [lindex $columns $k]
        set sum 0.0
        for {set i $k} {$i < $count} {incr i} {
            set sum [expr {$sum + [lindex $column $i] ** 2}]
        }
        set length [expr {sqrt($sum)}]
        if {$length <= 1e-10 * [lindex $norms $k]} {
            error "singular system: the term x^[lindex $powers $k] depends on the others"
        }
        set head [lindex $column $k]
        set alpha [expr {$head > 0 ? -$length : $length}]
        set v [lrepeat $count 0.0]
        lset v $k [expr {$head - $alpha}]
        for {set i [expr {$k + 1}]} {$i < $count} {incr i} {
            lset v $i [lindex $column $i]
        }
        set vnorm 0.0
        for {set i $k} {$i < $count} {incr i} {
            set vnorm [expr {$vnorm + [lindex $v $i] ** 2}]
        }
        lappend diagonal $alpha
        for {set j $k} {$j < $terms} {incr j} {
            lset columns $j [reflect $v $vnorm $k [lindex $columns $j]]
        }
        set rhs [reflect $v $vnorm $k $rhs]
    }

    # back substitution, then undo the scaling of x
    set scaled [lrepeat $terms 0.0]
    for {set k [expr {$terms - 1}]} {$k >= 0} {incr k -1} {
        set sum [lindex $rhs $k]
        for {set j [expr {$k + 1}]} {$j < $terms} {incr j} {
            set sum [expr {$sum - [lindex $columns $j $k] * [lindex $scaled $j]}]
        }
        lset scaled $k [expr {$sum / [lindex $columns $k $k]}]
    }
    set coefficients {}
    foreach value $scaled power $powers {
        lappend coefficients [expr {$value / $scale ** $power}]
    }
    return $coefficients
}

proc polyfit::eval {coefficients powers x} {
    check_powers $powers
    if {[llength $coefficients] != [llength $powers]} {
        error "[llength $coefficients] coefficients for [llength $powers] powers"
    }
    numbers $coefficients "coefficients"
    numbers [list $x] "x"
    set sum 0.0
    foreach coefficient $coefficients power $powers {
        set sum [expr {$sum + $coefficient * double($x) ** $power}]
    }
    return $sum
}

proc polyfit::max_residual {xs ys coefficients powers} {
    if {[llength $xs] == 0} {
        error "no points"
    }
    if {[llength $ys] != [llength $xs]} {
        error "[llength $xs] x values but [llength $ys] y values"
    }
    numbers $ys "y"
    set worst 0.0
    foreach x $xs y $ys {
        set worst [expr {max($worst, abs($y - [eval $coefficients $powers $x]))}]
    }
    return $worst
}
