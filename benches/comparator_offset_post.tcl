source [file join [file dirname [info script]] .. scripts offset.tcl]

if {![info exists ::env(SIGNOFF_DIR)]} {
    error "SIGNOFF_DIR is not set"
}

# offset_mv is the +5Vref/8 comparator, the larger sigma of the two over the
# 30 samples at tt; the +Vref/8 comparator has its own rows. a comparator that
# gave one decision only prints no figure, so its rows fail as unmeasured while
# the strobe delay is still judged
foreach {table figure nominal} {outer offset_mv 0.5 inner offset_inner_mv 0.1} {
    set path [file join $::env(SIGNOFF_DIR) decisions_$table.txt]
    if {[catch {offset::offset_mv [offset::read_pairs $path] $nominal} value]} {
        puts "no $figure: $value"
        continue
    }
    puts [format "%s = %.3f" $figure $value]
}
