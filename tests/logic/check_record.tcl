#!/usr/bin/env tclsh
# usage: tclsh tests/logic/check_record.tcl chain_record.txt

proc reference_pn {seed count} {
    set state [expr {$seed == 0 ? 0x7fffffff : $seed}]
    set bits {}
    for {set k 0} {$k < 31} {incr k} {
        lappend bits [expr {($state >> (30 - $k)) & 1}]
    }
    for {set k 31} {$k < $count} {incr k} {
        lappend bits [expr {[lindex $bits [expr {$k - 31}]] ^ [lindex $bits [expr {$k - 28}]]}]
    }
    return $bits
}

if {[llength $argv] != 1} {
    puts stderr "usage: check_record.tcl FILE"
    exit 2
}
set channel [open [lindex $argv 0]]
set lines [split [string trim [read $channel]] \n]
close $channel

# header line first
if {[lindex $lines 0] ne "index sample_time_ns d1 pn code"} {
    puts "record: no header line"
    puts "record_errors = 1"
    exit 1
}
set lines [lrange $lines 1 end]

set errors 0
proc complain {message} {
    global errors
    incr errors
    puts "record: $message"
}

if {[llength $lines] < 11} {
    complain "[llength $lines] conversions, expected at least 11"
}

# the first frame starts on the third clock edge after the reset, at 32.6 ns
set pn_bits [reference_pn 0x1a4d5748 [expr {[llength $lines] + 1}]]
set n 0
foreach line $lines {
    if {[llength $line] != 5 || ![string is integer -strict [lindex $line 0]]
            || ![string is double -strict [lindex $line 1]]} {
        complain "garbled line '$line'"
        break
    }
    lassign $line index time d1 pn code
    set pn_expected [expr {[lindex $pn_bits [expr {$n + 1}]] ? 1 : -1}]
    set d1_expected [expr {$n % 4 < 2 ? 0 : -1}]
    set code_expected [expr {$n % 2 ? 511 : 0}]
    if {$index != $n} { complain "index $index on line $n" }
    if {abs($time - (77.6 + 100.0 * $n)) > 0.05} { complain "conversion $n sampled at $time ns" }
    if {$d1 != $d1_expected} { complain "conversion $n has d1 $d1, expected $d1_expected" }
    if {$pn != $pn_expected} { complain "conversion $n has pn $pn, expected $pn_expected" }
    if {$code != $code_expected} { complain "conversion $n has code $code, expected $code_expected" }
    incr n
}

puts "record_errors = $errors"
exit [expr {$errors > 0}]
