source [file join $root scripts samples.tcl]

test samples_read_rows {
    set path [scratch_file samples_test t1.txt "k v\n0 1.5\n1 -2e-3\n"]
    set rows [samples::read $path 2]
    if {$rows ne {{0 1.5} {1 -2e-3}}} { error "read $rows" }
}

test samples_short_row_fails {
    set path [scratch_file samples_test t2.txt "k v\n0 1.5\n1\n"]
    must_fail { samples::read $path 2 }
}

test samples_garbled_value_fails {
    set path [scratch_file samples_test t3.txt "k v\n0 nan\n"]
    must_fail { samples::read $path 2 }
}

test samples_unmeasured_marker_fails {
    set path [scratch_file samples_test t4.txt "k v\n0 1e30\n"]
    must_fail { samples::read $path 2 }
}

test samples_missing_or_empty_fails {
    must_fail { samples::read /nonexistent/table.txt 2 }
    set path [scratch_file samples_test t5.txt "k v\n"]
    must_fail { samples::read $path 2 }
}

test samples_bit_levels {
    if {[samples::bit 1.71] != 1 || [samples::bit 0.02] != 0} { error "rails misread" }
    must_fail { samples::bit 0.9 }
}
