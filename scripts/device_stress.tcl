namespace eval stress {
    namespace export devices read_raw worst
    variable mos_models {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_hvt}
    variable mim_models {sky130_fd_pr__cap_mim_m3_1}
    # poly resistors sit on field oxide and carry no 1.8 V device rating; they are
    # left out, and every other model must be a mosfet, a mim or a subcircuit
    variable skipped_models {sky130_fd_pr__res_high_po sky130_fd_pr__res_high_po_*}
}

# logical lines of a spice file: continuations joined, comments and control blocks dropped
proc stress::lines {path} {
    if {![file readable $path]} {
        error "no netlist at $path"
    }
    set channel [open $path r]
    set text [string tolower [read $channel]]
    close $channel

    set joined {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set line [lindex [split $line ";"] 0]
        if {[string index $line 0] eq "+"} {
            if {[llength $joined] == 0} {
                error "continuation with nothing to continue in $path"
            }
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }

    set kept {}
    set control 0
    foreach line $joined {
        if {[string match .control* $line]} {
            set control 1
        } elseif {[string match .endc* $line]} {
            set control 0
        } elseif {!$control} {
            lappend kept $line
        }
    }
    return $kept
}

# instance line: name, nodes and model, with parameters left out
proc stress::instance {line} {
    set fields {}
    foreach field [regexp -all -inline {\S+} $line] {
        if {[string first = $field] < 0} {
            lappend fields $field
        }
    }
    if {[llength $fields] < 3} {
        error "instance without nodes: '$line'"
    }
    return [list [lindex $fields 0] [lrange $fields 1 end-1] [lindex $fields end]]
}

# every mosfet and mim under the top-level instance `top`, flattened to
# {path kind nodes}: nodes are d g s b for a mosfet and the two plates for a mim
proc stress::devices {paths top} {
    set subckts [dict create]
    set tops [dict create]
    foreach path $paths {
        set current ""
        foreach line [lines $path] {
            set fields [regexp -all -inline {\S+} $line]
            if {[lindex $fields 0] eq ".subckt"} {
                set ports {}
                foreach field [lrange $fields 2 end] {
                    if {[string first = $field] < 0} {
                        lappend ports $field
                    }
                }
                set current [lindex $fields 1]
                dict set subckts $current [dict create ports $ports instances {}]
            } elseif {[string match .ends* $line]} {
                set current ""
            } elseif {[string index $line 0] eq "x"} {
                set parsed [instance $line]
                if {$current eq ""} {
                    dict set tops [lindex $parsed 0] $parsed
                } else {
                    dict with subckts $current {
                        lappend instances $parsed
                    }
                }
            }
        }
    }
    set top [string tolower $top]
    if {![dict exists $tops $top]} {
        error "no top-level instance $top"
    }
    lassign [dict get $tops $top] name nodes model
    set found {}
    expand $subckts $name $nodes $model found
    if {[llength $found] == 0} {
        error "no mosfet or mim under $top"
    }
    return $found
}

proc stress::expand {subckts path nodes model foundName} {
    upvar 1 $foundName found
    variable mos_models
    variable mim_models
    variable skipped_models
    foreach pattern $skipped_models {
        if {[string match $pattern $model]} {
            return
        }
    }
    if {$model in $mos_models} {
        if {[llength $nodes] != 4} {
            error "$path has [llength $nodes] nodes, a mosfet needs 4"
        }
        lappend found [list $path mos $nodes]
        return
    }
    if {$model in $mim_models} {
        if {[llength $nodes] != 2} {
            error "$path has [llength $nodes] nodes, a mim needs 2"
        }
        lappend found [list $path mim $nodes]
        return
    }
    if {![dict exists $subckts $model]} {
        error "$path instantiates unknown subcircuit $model"
    }
    set ports [dict get $subckts $model ports]
    if {[llength $ports] != [llength $nodes]} {
        error "$path gives [llength $nodes] nodes to $model, which has [llength $ports]"
    }
    set map [dict create 0 0 gnd 0]
    foreach port $ports node $nodes {
        dict set map $port $node
    }
    foreach inner [dict get $subckts $model instances] {
        lassign $inner name inner_nodes inner_model
        set mapped {}
        foreach node $inner_nodes {
            if {[dict exists $map $node]} {
                lappend mapped [dict get $map $node]
            } else {
                lappend mapped $path.$node
            }
        }
        expand $subckts $path.$name $mapped $inner_model found
    }
}

# binary ngspice raw file of one real plot: node names (without v()) and the data
proc stress::read_raw {path} {
    if {![file readable $path]} {
        error "no raw file at $path"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel

    set marker [string first "Binary:\n" $data]
    if {$marker < 0} {
        error "$path is not a binary raw file"
    }
    set header [split [string range $data 0 [expr {$marker - 1}]] \n]
    set variables -1
    set points -1
    set names {}
    set listing 0
    foreach line $header {
        if {[regexp {^No\. Variables:\s*(\d+)} $line -> value]} {
            set variables $value
        } elseif {[regexp {^No\. Points:\s*(\d+)} $line -> value]} {
            set points $value
        } elseif {[regexp {^Flags:\s*(\S+)} $line -> value] && $value ne "real"} {
            error "$path holds $value data"
        } elseif {[string match Variables:* $line]} {
            set listing 1
        } elseif {$listing} {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] >= 2} {
                set name [string tolower [lindex $fields 1]]
                regexp {^v\((.*)\)$} $name -> name
                lappend names $name
            }
        }
    }
    if {$variables < 1 || $points < 1 || [llength $names] != $variables} {
        error "$path has a damaged header"
    }
    set start [expr {$marker + 8}]
    set size [expr {8 * $variables * $points}]
    if {[string length $data] - $start < $size} {
        error "$path holds [string length $data] bytes, fewer than its $points points"
    }
    return [dict create names $names points $points variables $variables \
        data [string range $data $start [expr {$start + $size - 1}]]]
}

# largest |vds|, |vgs| and |vgd| of every mosfet and |v| of every mim over the record,
# as {volts device pair time}, worst first; the first column of the raw file is time
proc stress::worst {devices raw} {
    return [lindex [worst_by_window $devices $raw {}] 0]
}

# the same for each window of the record: bounds are increasing times, and window i
# runs from bound i-1 (the record's start for i = 0) to bound i (its end for the last);
# one ranked list a window
proc stress::worst_by_window {devices raw bounds} {
    set names [dict get $raw names]
    set variables [dict get $raw variables]
    set index [dict create 0 $variables]
    set column 0
    foreach name $names {
        dict set index $name $column
        incr column
    }

    set pairs {}
    set pair_index [dict create]
    set checks {}
    foreach device $devices {
        lassign $device path kind nodes
        if {$kind eq "mos"} {
            lassign $nodes drain gate source
            set wanted [list vds $drain $source vgs $gate $source vgd $gate $drain]
        } else {
            set wanted [list v [lindex $nodes 0] [lindex $nodes 1]]
        }
        foreach {label first second} $wanted {
            foreach node [list $first $second] {
                if {![dict exists $index $node]} {
                    error "node $node of $path is not in the raw file"
                }
            }
            set key "[dict get $index $first] [dict get $index $second]"
            if {![dict exists $pair_index $key]} {
                dict set pair_index $key [expr {[llength $pairs] / 2}]
                lappend pairs {*}$key
            }
            lappend checks [list $path $label [dict get $pair_index $key]]
        }
    }

    set count [expr {[llength $pairs] / 2}]
    set windows [expr {[llength $bounds] + 1}]
    set all_peaks [lrepeat $windows [lrepeat $count 0.0]]
    set all_times [lrepeat $windows [lrepeat $count 0.0]]
    set seen [lrepeat $windows 0]
    set window 0
    set peaks [lindex $all_peaks 0]
    set times [lindex $all_times 0]
    set data [dict get $raw data]
    set stride [expr {8 * $variables}]
    for {set point 0} {$point < [dict get $raw points]} {incr point} {
        binary scan $data @[expr {$point * $stride}]q$variables row
        set now [lindex $row 0]
        while {$window < $windows - 1 && $now >= [lindex $bounds $window]} {
            lset all_peaks $window $peaks
            lset all_times $window $times
            incr window
            set peaks [lindex $all_peaks $window]
            set times [lindex $all_times $window]
        }
        lset seen $window 1
        lappend row 0.0
        set slot 0
        foreach {first second} $pairs {
            set difference [expr {abs([lindex $row $first] - [lindex $row $second])}]
            if {$difference > [lindex $peaks $slot]} {
                lset peaks $slot $difference
                lset times $slot $now
            }
            incr slot
        }
    }
    lset all_peaks $window $peaks
    lset all_times $window $times
    if {[lsearch -exact $seen 0] >= 0} {
        error "window [lsearch -exact $seen 0] of the record holds no point"
    }

    set results {}
    foreach peaks $all_peaks times $all_times {
        set result {}
        foreach check $checks {
            lassign $check path label slot
            lappend result [list [lindex $peaks $slot] $path $label [lindex $times $slot]]
        }
        lappend results [lsort -real -decreasing -index 0 $result]
    }
    return $results
}
