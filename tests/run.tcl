#!/usr/bin/env tclsh
# Runs every tests/unit/*.test.tcl. A test passes when its body returns without error.

set root [file normalize [file join [file dirname [info script]] ..]]
set passed 0
set failed 0
set missed {}

proc test {name body} {
    global passed failed missed
    if {[catch {uplevel #0 $body} message]} {
        incr failed
        lappend missed $name
        puts "FAIL $name: $message"
    } else {
        incr passed
        puts "pass $name"
    }
}

# writes text to a file under /tmp/FOLDER and returns its path
proc scratch_file {folder name text} {
    set folder [file join /tmp $folder]
    file mkdir $folder
    set path [file join $folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc must_fail {body} {
    if {![catch {uplevel 1 $body}]} {
        error "expected an error"
    }
}

proc near {value expected tolerance {what value}} {
    if {![string is double -strict $value] || abs($value - $expected) > $tolerance} {
        error "$what is $value, expected $expected within $tolerance"
    }
}

foreach file [lsort [glob -nocomplain [file join $root tests unit *.test.tcl]]] {
    if {[catch {source $file} message]} {
        incr failed
        lappend missed [file tail $file]
        puts "FAIL [file tail $file]: $message"
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
