source [file join $root scripts offset.tcl]

proc offset_test_table {text} {
    set channel [file tempfile path offset.txt]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# decisions of an ideal comparator under the bench's bisection
proc offset_test_bisection {threshold steps} {
    set low 0.436
    set high 0.564
    set pairs {}
    for {set step 0} {$step < $steps} {incr step} {
        set level [expr {($low + $high) / 2.0}]
        set decision [expr {$level > $threshold}]
        lappend pairs [list $level $decision]
        if {$decision} {
            set high $level
        } else {
            set low $level
        }
    }
    return $pairs
}

test offset_bisection_threshold {
    set pairs [offset_test_bisection 0.5123 8]
    near [offset::threshold $pairs] 0.5123 0.00025 threshold
    near [offset::offset_mv $pairs 0.5] 12.3 0.25 offset
}

test offset_negative_offset {
    set pairs [offset_test_bisection 0.4911 8]
    near [offset::offset_mv $pairs 0.5] -8.9 0.25 offset
}

test offset_order_does_not_matter {
    set pairs {{0.49 0} {0.52 1} {0.50 0} {0.51 1}}
    near [offset::threshold $pairs] 0.505 1e-12 forward
    near [offset::threshold [lreverse $pairs]] 0.505 1e-12 reversed
}

test offset_swapped_polarity_fails {
    must_fail {offset::threshold {{0.49 1} {0.50 1} {0.51 0} {0.52 0}}}
}

test offset_one_decision_fails {
    must_fail {offset::threshold {{0.50 0} {0.532 0} {0.548 0}}}
    must_fail {offset::threshold {{0.50 1} {0.468 1}}}
}

test offset_reads_wrdata {
    set path [offset_test_table " 5.00000000e-01  0.00000000e+00 \n 5.32000000e-01  1.00000000e+00 \n 5.16000000e-01  1.00000000e+00 \n"]
    set pairs [offset::read_pairs $path]
    file delete $path
    if {[llength $pairs] != 3} {
        error "read [llength $pairs] pairs"
    }
    near [offset::threshold $pairs] 0.508 1e-12 threshold
}

test offset_missing_table_fails {
    must_fail {offset::read_pairs [file join $root build no_such_table.txt]}
}

test offset_empty_table_fails {
    set path [offset_test_table ""]
    must_fail {offset::read_pairs $path}
    file delete $path
}

test offset_garbled_table_fails {
    set path [offset_test_table " 5.0e-01  0.0e+00 \n 5.3e-01 \n"]
    must_fail {offset::read_pairs $path}
    set path2 [offset_test_table " 5.0e-01  nan \n"]
    must_fail {offset::read_pairs $path2}
    set path3 [offset_test_table " 5.0e-01  0.5 \n"]
    must_fail {offset::read_pairs $path3}
    file delete $path $path2 $path3
}
