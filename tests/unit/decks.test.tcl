source [file join $root scripts decks.tcl]

proc deck_inputs {} {
    set folder [file join /tmp decks_test]
    file delete -force $folder
    file mkdir $folder
    scratch_file decks_test source.sp "block under test\n.include \$ROOT/cells/top.spice\nv1 a 0 1\n.end\n"
    scratch_file decks_test header.spice "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 num_threads=1\n.temp 27\n"
    scratch_file decks_test cells.spice ".subckt top a\n.ends\n"
    return $folder
}

test decks_write_orders_title_header_netlist_body {
    set folder [deck_inputs]
    set path [decks::write $folder run [file join $folder source.sp] [file join $folder header.spice] \
        [file join $folder cells.spice] /project klu 1]
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set expected [list "block under test" ".include [file join $folder header.spice]" ".options klu" \
        ".include [file join $folder cells.spice]" ".include /project/cells/top.spice" "v1 a 0 1" ".end"]
    if {$lines ne $expected} { error "deck reads $lines" }
}

test decks_mismatch_switches_the_header_copy {
    set folder [deck_inputs]
    decks::write $folder units [file join $folder source.sp] [file join $folder header.spice] \
        [file join $folder cells.spice] /project mismatch 4242
    set channel [open [file join $folder units.header.spice] r]
    set text [read $channel]
    close $channel
    if {![string match "*MC_MM_SWITCH=1\n*" $text] || [string match "*MC_MM_SWITCH=0*" $text]} { error "switch not set: $text" }
    if {![string match "*.option seed=4242 num_threads=1*" $text]} { error "seed not set: $text" }
    if {![string match "*MC_PR_SWITCH=0*" $text]} { error "process switch touched" }
}

test decks_bad_inputs_fail {
    set folder [deck_inputs]
    set header [file join $folder header.spice]
    set cells [file join $folder cells.spice]
    must_fail { decks::write $folder run [file join $folder none.sp] $header $cells /project }
    must_fail { decks::write $folder run [file join $folder source.sp] $header $cells /project mismatch 0 }
    must_fail { decks::write $folder run [file join $folder source.sp] $header $cells /project fast 1 }
    scratch_file decks_test untitled.sp "* comment first\nv1 a 0 1\n"
    must_fail { decks::write $folder run [file join $folder untitled.sp] $header $cells /project }
    scratch_file decks_test plain.spice "* no switch\n.option num_threads=1\n"
    must_fail { decks::write $folder run [file join $folder source.sp] [file join $folder plain.spice] $cells /project mismatch 5 }
}

test decks_swap_cell_replaces_only_that_cell {
    set folder [deck_inputs]
    scratch_file decks_test corner.spice "* amp, extracted\n.subckt amp a b\nX0 a b nfet w=1\nC0 a 0 1f\n.ends amp\n.subckt top a\nxa a 0 amp\n.ends\n"
    scratch_file decks_test amp.spice ".subckt amp a b\nxn a b nfet w=2\n.ends\n"
    set path [decks::swap_cell [file join $folder corner.spice] amp [file join $folder amp.spice] \
        [file join $folder swapped.spice]]
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set expected [list "* amp, extracted" ".subckt top a" "xa a 0 amp" ".ends" \
        ".include [file join $folder amp.spice]"]
    if {$lines ne $expected} { error "swapped netlist reads $lines" }
}

test decks_swap_cell_missing_or_doubled_fails {
    set folder [deck_inputs]
    set out [file join $folder swapped.spice]
    scratch_file decks_test amp.spice ".subckt amp a b\n.ends\n"
    scratch_file decks_test twice.spice ".subckt amp a b\n.ends\n.subckt amp a b\n.ends\n"
    scratch_file decks_test open.spice ".subckt amp a b\nX0 a b nfet w=1\n"
    scratch_file decks_test ampx.spice ".subckt ampx a b\n.ends\n"
    must_fail { decks::swap_cell [file join $folder cells.spice] amp [file join $folder amp.spice] $out }
    must_fail { decks::swap_cell [file join $folder twice.spice] amp [file join $folder amp.spice] $out }
    must_fail { decks::swap_cell [file join $folder open.spice] amp [file join $folder amp.spice] $out }
    must_fail { decks::swap_cell [file join $folder ampx.spice] amp [file join $folder amp.spice] $out }
    must_fail { decks::swap_cell [file join $folder amp.spice] amp [file join $folder none.spice] $out }
    must_fail { decks::swap_cell [file join $folder amp.spice] amp [file join $folder ampx.spice] $out }
}
