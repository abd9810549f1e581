# inverse fit of the amplifier alone: input as a fifth-order odd polynomial of the output

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts polyfit.tcl]
source [file join $root scripts samples.tcl]

# the sar range bounds the output; a residue lsb referred to the input
set range 0.8
set lsb [expr {1.4 / 1024}]

set xs {}
set ys {}
foreach row [samples::read [file join $::env(SIGNOFF_DIR) ra_dc.txt] 2] {
    lassign $row x y
    if {abs($y) <= $range} {
        lappend xs $x
        lappend ys $y
    }
}

# the fit must span the residue range of at least 0.15 V either side
set low 0.0
set high 0.0
foreach x $xs {
    set low [expr {min($low, $x)}]
    set high [expr {max($high, $x)}]
}
if {$low > -0.15 || $high < 0.15} {
    puts stderr "ra_dc: the output leaves the sar range inside 0.15 V of input ($low to $high V)"
    exit 1
}

set powers {0 1 3 5}
set inverse [polyfit::fit $ys $xs $powers]
set worst [polyfit::max_residual $ys $xs $inverse $powers]
puts [format "inverse_residual_lsb = %.4f" [expr {$worst / $lsb}]]
puts [format "fit_span_v = %.4f" [expr {min(-$low, $high)}]]
