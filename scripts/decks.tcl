# decks of a command bench: a project deck run at signoff's corner, in the run folder

namespace eval decks {}

# Writes FOLDER/NAME.sp from the project deck SOURCE: its title, then the
# corner's header and netlist, then the rest of the deck with $ROOT replaced.
# mismatch = SEED copies the header with the kit's mismatch switch on and that
# seed; klu adds the KLU solver, which is faster on transients and breaks .noise
proc decks::write {folder name source header netlist root args} {
    set mismatch {}
    set klu 0
    foreach {key value} $args {
        switch -- $key {
            mismatch {set mismatch $value}
            klu {set klu $value}
            default {error "unknown deck option $key"}
        }
    }
    foreach path [list $source $header $netlist] {
        if {![file readable $path]} {
            error "missing $path"
        }
    }
    set channel [open $source r]
    set lines [split [read $channel] \n]
    close $channel
    set title [lindex $lines 0]
    if {[string trim $title] eq "" || [string index $title 0] eq "*" || [string index $title 0] eq "."} {
        error "$source does not start with a title line"
    }
    set body [string map [list {$ROOT} $root] [join [lrange $lines 1 end] \n]]

    set header_line ".include $header"
    if {$mismatch ne ""} {
        if {![string is integer -strict $mismatch] || $mismatch <= 0} {
            error "mismatch seed '$mismatch' is not a positive integer"
        }
        set channel [open $header r]
        set text [read $channel]
        close $channel
        set switched [regsub -all -line {^\.param MC_MM_SWITCH=0\s*$} $text {.param MC_MM_SWITCH=1} text]
        set seeded [regsub -all -line {^(\.option.*\m)seed=\d+} $text "\\1seed=$mismatch" text]
        if {$switched != 1 || $seeded != 1} {
            error "$header has no mismatch switch or seed to set"
        }
        set copy [file join $folder $name.header.spice]
        set channel [open $copy w]
        puts -nonewline $channel $text
        close $channel
        set header_line ".include $copy"
    }

    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel $title
    puts $channel $header_line
    if {$klu} {
        puts $channel ".options klu"
    }
    puts $channel ".include $netlist"
    puts $channel $body
    close $channel
    return $path
}

# runs FOLDER/NAME.sp in FOLDER into NAME.log; a non-zero exit or an error line fails
proc decks::run {folder name} {
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp >& $name.log} message]
    cd $here
    if {$status} {
        error "ngspice failed on $name.sp (see $log): $message"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\M} $line]} {
            error "$name.sp: $line"
        }
    }
    return $log
}

# Writes PATH, a copy of NETLIST with the subcircuit CELL taken out and the file
# SCHEMATIC included in its place. The cell must be defined exactly once in
# each, so that a renamed or missing subcircuit cannot leave the copy unchanged.
proc decks::swap_cell {netlist cell schematic path} {
    foreach file [list $netlist $schematic] {
        if {![file readable $file]} {
            error "missing $file"
        }
    }
    set channel [open $schematic r]
    set text [read $channel]
    close $channel
    set defined [regexp -all -nocase -line "^\\s*\\.subckt\\s+$cell\\M" $text]
    if {$defined != 1} {
        error "$schematic defines $cell $defined times"
    }

    set channel [open $netlist r]
    set lines [split [read $channel] \n]
    close $channel
    set kept {}
    set inside 0
    set found 0
    foreach line $lines {
        if {!$inside && [regexp -nocase "^\\s*\\.subckt\\s+$cell\\M" $line]} {
            set inside 1
            incr found
            continue
        }
        if {$inside} {
            if {[regexp -nocase {^\s*\.ends\M} $line]} {
                set inside 0
            }
            continue
        }
        lappend kept $line
    }
    if {$found != 1 || $inside} {
        error "$netlist holds $cell $found times or leaves it open"
    }

    set channel [open $path w]
    puts $channel [string trimright [join $kept \n]]
    puts $channel ".include $schematic"
    close $channel
    return $path
}
