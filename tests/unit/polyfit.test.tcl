source [file join $root scripts polyfit.tcl]

# residue-like transfer with odd and even terms over +-0.7
proc transfer_points {count} {
    set xs {}
    set ys {}
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {-0.7 + 1.4 * $i / ($count - 1)}]
        lappend xs $x
        lappend ys [expr {0.1 + 2.0 * $x + 0.3 * $x ** 2 - 0.5 * $x ** 3 + 0.02 * $x ** 5}]
    }
    return [list $xs $ys]
}

test polyfit_line_least_squares {
    # slope 0.8 and intercept 1.3 by hand; residuals -0.3 0.9 -0.9 0.3
    lassign [polyfit::fit {0 1 2 3} {1 3 2 4} {0 1}] intercept slope
    near $intercept 1.3 1e-12 intercept
    near $slope 0.8 1e-12 slope
    near [polyfit::max_residual {0 1 2 3} {1 3 2 4} [list $intercept $slope] {0 1}] 0.9 1e-12
}

test polyfit_coefficients_follow_power_order {
    lassign [polyfit::fit {0 1 2 3} {1 3 2 4} {1 0}] slope intercept
    near $slope 0.8 1e-12 slope
    near $intercept 1.3 1e-12 intercept
}

test polyfit_fifth_order_exact {
    lassign [transfer_points 101] xs ys
    set fitted [polyfit::fit $xs $ys {0 1 2 3 4 5}]
    foreach value $fitted expected {0.1 2.0 0.3 -0.5 0.0 0.02} {
        near $value $expected 1e-9
    }
    near [polyfit::max_residual $xs $ys $fitted {0 1 2 3 4 5}] 0.0 1e-12
}

test polyfit_millivolt_scale {
    # the same curve with x in mV: the x^5 coefficient is 1e-15 of the one in volts
    lassign [transfer_points 101] xs ys
    set millivolts [lmap x $xs {expr {1000.0 * $x}}]
    lassign [polyfit::fit $millivolts $ys {0 1 2 3 4 5}] c0 c1 c2 c3 c4 c5
    near [expr {$c1 * 1e3}] 2.0 1e-8 c1
    near [expr {$c3 * 1e9}] -0.5 1e-7 c3
    near [expr {$c5 * 1e15}] 0.02 1e-6 c5
}

test polyfit_odd_inverse {
    # the series inverse of y = x - 0.1 x^3 is y + 0.1 y^3 + 0.03 y^5 + ...
    set xs {}
    set ys {}
    for {set i 0} {$i <= 200} {incr i} {
        set x [expr {-0.6 + 1.2 * $i / 200.0}]
        lappend xs $x
        lappend ys [expr {$x - 0.1 * $x ** 3}]
    }
    set inverse [polyfit::fit $ys $xs {0 1 3 5}]
    near [lindex $inverse 0] 0.0 1e-12 offset
    near [lindex $inverse 1] 1.0 0.01 a1
    near [lindex $inverse 2] 0.1 0.02 a3
    near [lindex $inverse 3] 0.03 0.02 a5
    if {[polyfit::max_residual $ys $xs $inverse {0 1 3 5}] > 3e-5} {
        error "inverse leaves [polyfit::max_residual $ys $xs $inverse {0 1 3 5}]"
    }
}

test polyfit_eval_known_value {
    near [polyfit::eval {1.0 -2.0 0.5} {0 1 3} 2.0] 1.0 1e-12
    near [polyfit::eval {1.0 -2.0 0.5} {0 1 3} -2.0] 1.0 1e-12
    near [polyfit::eval {1.0 -2.0 0.5} {0 1 3} 1.0] -0.5 1e-12
}

test polyfit_max_residual_either_order {
    # the largest miss is 0.9 below the line, placed first and then last
    set line {0.0 1.0}
    near [polyfit::max_residual {0 1 2} {-0.9 1.2 2.0} $line {0 1}] 0.9 1e-12
    near [polyfit::max_residual {2 1 0} {2.0 1.2 -0.9} $line {0 1}] 0.9 1e-12
    near [polyfit::max_residual {0 1 2} {0.0 1.2 2.0} $line {0 1}] 0.2 1e-12
}

test polyfit_bad_input_fails {
    must_fail { polyfit::fit {} {} {0 1} }
    must_fail { polyfit::fit {0 1 2} {1 2} {0 1} }
    must_fail { polyfit::fit {0 1 x} {1 2 3} {0 1} }
    must_fail { polyfit::fit {0 1 2} {1 2 nan} {0 1} }
    must_fail { polyfit::fit {0 1} {1 2} {0 1 2} }
    must_fail { polyfit::fit {0 1 2} {1 2 3} {} }
    must_fail { polyfit::fit {0 1 2} {1 2 3} {0 1.5} }
    must_fail { polyfit::fit {0 1 2} {1 2 3} {1 1} }
    must_fail { polyfit::eval {1 2} {0 1 2} 0.5 }
    must_fail { polyfit::eval {1 2} {0 1} abc }
    must_fail { polyfit::max_residual {} {} {1 2} {0 1} }
    must_fail { polyfit::max_residual {0 1} {1} {1 2} {0 1} }
}

test polyfit_singular_fails {
    must_fail { polyfit::fit {2 2 2 2} {1 2 3 4} {0 1} }
    must_fail { polyfit::fit {0 0 0} {1 2 3} {0 2} }
    # x^2 equals 1 on +-1, so it repeats the constant
    must_fail { polyfit::fit {-1 1 -1 1} {1 2 3 4} {0 2} }
}
