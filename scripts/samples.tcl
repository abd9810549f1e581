# tables written by the benches: a header line, then rows of numbers

namespace eval samples {}

# rows of exactly `columns` numbers; a missing file, a short row, a non-number,
# or the unmeasured marker 1e30 that the decks preset is an error
proc samples::read {path columns} {
    if {![file readable $path]} {
        error "missing table $path"
    }
    set channel [open $path r]
    set lines [split [string trim [::read $channel]] \n]
    close $channel
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != $columns} {
            error "row '$line' of $path has [llength $fields] fields, expected $columns"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "row '$line' of $path holds '$field'"
            }
            if {abs($field) >= 1e29} {
                error "row '$line' of $path holds an unmeasured value"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] == 0} {
        error "table $path has no rows"
    }
    return $rows
}

# a logic level read from an analog node; a level between the rails is an error
proc samples::bit {volts} {
    if {$volts > 1.3} {
        return 1
    }
    if {$volts < 0.4} {
        return 0
    }
    error "logic level $volts V is between the rails"
}
