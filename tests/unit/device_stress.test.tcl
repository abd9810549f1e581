source [file join $root scripts device_stress.tcl]

# binary raw file as ngspice writes it: names after time, then one row per point
proc stress_test_raw {name names rows {points -1}} {
    if {$points < 0} {
        set points [llength $rows]
    }
    set variables [expr {[llength $names] + 1}]
    set header "Title: test\nPlotname: Transient Analysis\nFlags: real\n"
    append header "No. Variables: $variables\nNo. Points: $points\nVariables:\n\t0\ttime\ttime\n"
    set index 1
    foreach name $names {
        append header "\t$index\tv($name)\tvoltage\n"
        incr index
    }
    append header "Binary:\n"
    set data ""
    foreach row $rows {
        append data [binary format q* $row]
    }
    set path [file join /tmp device_stress_test $name]
    file mkdir [file dirname $path]
    set channel [open $path wb]
    puts -nonewline $channel $header$data
    close $channel
    return $path
}

set stress_test_cells {
* two levels, continuation and parameters
.subckt inner d g s b top
xm d g s b sky130_fd_pr__nfet_01v8 w=1
+ l=0.15 as=0.29
xc top n1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
r1 n1 0 1k
.ends
.subckt outer vdd out in
xa out in 0 0 vdd inner
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends
}
set stress_test_top {test deck
.include cells.spice
xdut vdda y x outer
.control
xnot a b c
.endc
}

test device_stress_flattens_hierarchy {
    set cells [scratch_file device_stress_test cells.spice $stress_test_cells]
    set top [scratch_file device_stress_test top.sp $stress_test_top]
    set devices [stress::devices [list $top $cells] xdut]
    set expected {
        {xdut.xa.xm mos {y x 0 0}}
        {xdut.xa.xc mim {vdda xdut.xa.n1}}
        {xdut.xp mos {y x vdda vdda}}
    }
    if {$devices ne [string map {"\n        " " "} [string trim $expected]]} {
        error "flattened to $devices"
    }
}

test device_stress_unknown_subcircuit_fails {
    set cells [scratch_file device_stress_test cells2.spice [string map {" inner\n" " missing\n"} $stress_test_cells]]
    set top [scratch_file device_stress_test top.sp $stress_test_top]
    must_fail { stress::devices [list $top $cells] xdut }
}

test device_stress_missing_instance_fails {
    set cells [scratch_file device_stress_test cells.spice $stress_test_cells]
    set top [scratch_file device_stress_test top.sp $stress_test_top]
    must_fail { stress::devices [list $top $cells] xother }
}

# a mosfet with drain d, gate g, source s and a mim between d and g
set stress_test_devices {{m1 mos {d g s 0}} {c1 mim {d g}}}

test device_stress_known_peak {
    set raw [stress::read_raw [stress_test_raw r1.raw {d g s} {
        {0 1.0 0.0 0.0}
        {1e-9 1.2 1.9 0.1}
        {2e-9 0.5 -0.3 0.2}
    }]]
    lassign [lindex [stress::worst $stress_test_devices $raw] 0] volts device pair time
    near $volts 1.8 1e-9 volts
    if {$device ne "m1" || $pair ne "vgs"} { error "worst is $device $pair" }
    near $time 1e-9 1e-15 time
}

test device_stress_gate_below_drain_counts {
    set raw [stress::read_raw [stress_test_raw r2.raw {d g s} {
        {0 2.1 0.0 1.0}
        {1e-9 0.2 0.1 0.0}
    }]]
    set ranked [stress::worst $stress_test_devices $raw]
    lassign [lindex $ranked 0] volts device pair
    near $volts 2.1 1e-9 volts
    if {$pair ni {vgd v}} { error "worst pair is $pair" }
    if {[llength $ranked] != 4} { error "[llength $ranked] checks, expected 4" }
}

test device_stress_either_order {
    set rows {{0 0.4 0.0 0.0} {1e-9 0.0 0.0 1.7} {2e-9 0.0 0.0 0.0}}
    set forward [stress::read_raw [stress_test_raw r3.raw {d g s} $rows]]
    set backward [stress::read_raw [stress_test_raw r4.raw {d g s} [lreverse $rows]]]
    foreach raw [list $forward $backward] devices [list $stress_test_devices [lreverse $stress_test_devices]] {
        lassign [lindex [stress::worst $devices $raw] 0] volts device pair
        near $volts 1.7 1e-9 volts
        if {$device ne "m1"} { error "worst device $device" }
    }
}

test device_stress_missing_node_fails {
    set raw [stress::read_raw [stress_test_raw r5.raw {d g} {{0 1.0 0.0}}]]
    must_fail { stress::worst $stress_test_devices $raw }
}

test device_stress_short_raw_fails {
    set path [stress_test_raw r6.raw {d g s} {{0 1.0 0.0 0.0}} 3]
    must_fail { stress::read_raw $path }
}

test device_stress_missing_raw_fails {
    must_fail { stress::read_raw /tmp/device_stress_test/none.raw }
}

test device_stress_text_is_not_raw {
    set path [scratch_file device_stress_test r7.raw "Title: test\nNo. Variables: 2\nValues:\n0 0 1\n"]
    must_fail { stress::read_raw $path }
}

test device_stress_windows_split_the_record {
    set raw [stress::read_raw [stress_test_raw r8.raw {d g s} {
        {0 1.0 0.0 0.0}
        {1e-9 1.2 1.9 0.1}
        {2e-9 0.5 -0.3 0.2}
        {3e-9 0.2 0.0 0.1}
    }]]
    set windows [stress::worst_by_window $stress_test_devices $raw {1.5e-9}]
    if {[llength $windows] != 2} { error "[llength $windows] windows, expected 2" }
    lassign [lindex $windows 0 0] volts device pair time
    near $volts 1.8 1e-9 "first window volts"
    near $time 1e-9 1e-15 "first window time"
    lassign [lindex $windows 1 0] volts device pair time
    near $volts 0.8 1e-9 "second window volts"
    if {$device ne "c1" && $pair ne "vgd"} { error "second window worst is $device $pair" }
    near $time 2e-9 1e-15 "second window time"
}

test device_stress_empty_window_fails {
    set raw [stress::read_raw [stress_test_raw r9.raw {d g s} {{0 1.0 0.0 0.0} {1e-9 1.2 1.9 0.1}}]]
    must_fail { stress::worst_by_window $stress_test_devices $raw {0.5e-9 0.7e-9} }
}

test device_stress_poly_resistors_left_out {
    set cells [scratch_file device_stress_test cells3.spice [string map {"r1 n1 0 1k" "xr n1 0 0 sky130_fd_pr__res_high_po_1p41 w=1.41 l=7.6"} $stress_test_cells]]
    set top [scratch_file device_stress_test top.sp $stress_test_top]
    set devices [stress::devices [list $top $cells] xdut]
    if {[llength $devices] != 3} { error "flattened to $devices" }
}
