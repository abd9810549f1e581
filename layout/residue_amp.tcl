# residue amplifier core, drawn on the kit's device generators
# run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/residue_amp.tcl
# writes $env(LAYOUT_OUT)/residue_amp.gds (default build/layout)

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
cd $out
file delete -force residue_amp.mag residue_amp.gds
load residue_amp -silent
snap internal
drc off

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# square contact of the given size centred on x y
proc cut {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# routing: every net has a metal3 track in the channel under the devices; each
# terminal drops to its track on a metal4 strap
set pitch 1.2
# the outputs lie between quiet nets, apart from each other, from the inputs and from cms
set nets {outp vssa outn vdda inp nbias inn vcmo cms ntail tail nbm cma cmb ctail cmd vc
    sense sinkg injp injn sinkp sinkn loadp loadn senp1 senp2 senp3 senn1 senn2 senn3}
set track_y [dict create]
set index 0
foreach net $nets {
    dict set track_y $net [expr {-4.0 - $index * $pitch}]
    incr index
}
set pins [dict create]

# a terminal at x y on metal1 or metal2, taken down to its net's track
proc pin {net layer x y} {
    global pins track_y
    if {$layer eq "metal1"} {
        cut via1 $x $y 0.4
    }
    cut via2 $x $y 0.5
    cut via3 $x $y 0.5
    set bottom [dict get $track_y $net]
    rect metal4 [expr {$x - 0.25}] $bottom [expr {$x + 0.25}] $y
    cut via3 $x $bottom 0.5
    dict lappend pins $net $x
}

# mosfet at x, with its guard ring centre line at y = 0; terminals d g s b
# source strips are the even ones, drain strips the odd ones
proc mos {name type w l nf d g s b} {
    global cursor
    set x $cursor
    set pmos [string match *pfet* $type]
    box [um $x] [um 0] [um $x] [um 0]
    magic::gencell sky130::$type $name w $w l $l nf $nf guard 1 viagb 100 botc 0

    set step [expr {$l + 0.29}]
    set dbot 0.475
    set dtop [expr {$dbot + $w}]
    set strips [expr {$nf + 1}]
    set first [expr {$x + 0.57}]
    set last [expr {$first + $nf * $step}]
    set left [expr {$x - ($pmos ? 0.265 : 0.21)}]
    set right [expr {$x + 0.425 + $nf * $l + $strips * 0.29 + ($pmos ? 0.69 : 0.635)}]

    # gate pads joined on metal1 along the top, reaching into the gap on the left
    set gbot [expr {$dtop + ($pmos ? 0.205 : 0.16)}]
    rect metal1 [expr {$left - 1.6}] $gbot [expr {$last - 0.345}] [expr {$gbot + 0.23}]
    pin $g metal1 [expr {$left - 1.2}] [expr {$gbot + 0.115}]

    if {$nf == 1} {
        # the drain strap steps right on metal2, clear of the source strap
        set ym [expr {($dbot + $dtop) / 2.0}]
        pin $s metal1 $first $ym
        cut via1 $last $ym 0.4
        rect metal2 [expr {$last - 0.2}] [expr {$ym - 0.25}] [expr {$last + 0.75}] [expr {$ym + 0.25}]
        pin $d metal2 [expr {$last + 0.5}] $ym
    } else {
        set ys [expr {$dtop - 0.6}]
        set yd [expr {$dbot + 0.6}]
        rect metal2 [expr {$first - 0.25}] [expr {$ys - 0.25}] [expr {$last + 0.25}] [expr {$ys + 0.25}]
        rect metal2 [expr {$first + $step - 0.25}] [expr {$yd - 0.25}] [expr {$last + 0.85}] [expr {$yd + 0.25}]
        for {set i 0} {$i < $strips} {incr i} {
            set xs [expr {$first + $i * $step}]
            cut via1 $xs [expr {$i % 2 ? $yd : $ys}] 0.4
        }
        pin $s metal2 $first $ys
        pin $d metal2 [expr {$last + 0.6}] $yd
    }

    # guard ring: the bottom side carries metal1, taken into the gap on the right
    if {$b ne ""} {
        rect metal1 [expr {$right - 0.5}] -0.115 [expr {$right + 1.6}] 0.115
        rect metal1 [expr {$right + 0.95}] -0.25 [expr {$right + 1.45}] 0.25
        pin $b metal1 [expr {$right + 1.2}] 0.0
    }
    set cursor [expr {$right + 3.6}]
}

# res_high_po segment of width w and length l between a (bottom) and b (top)
proc res {name type w l a b} {
    global cursor
    set x [expr {$cursor + 1.6}]
    box [um $x] [um 0] [um $x] [um 0]
    magic::gencell sky130::$type $name w $w l $l guard 0
    set top [expr {$l + 4.16}]
    set middle [expr {$x + $w / 2.0}]
    rect metal1 [expr {$middle - 0.25}] 0.6 [expr {$middle + 0.25}] 1.6
    pin $a metal1 $middle 1.1
    rect metal1 [expr {$x - 1.45}] [expr {$top - 1.6}] [expr {$middle + 0.25}] [expr {$top - 0.6}]
    pin $b metal1 [expr {$x - 1.2}] [expr {$top - 1.1}]
    set cursor [expr {$x + $w + 2.6}]
}

set cursor 0.0

# cmfb amplifier with its tail and mirror, next to the sense resistors so that cms and
# cmd stay short
mos ct sky130_fd_pr__nfet_01v8 4 2 1 ctail ntail vssa ""
mos cpd sky130_fd_pr__pfet_01v8 1 1 1 cmd cmd vdda vdda
mos cpm sky130_fd_pr__pfet_01v8 0.85 1 1 vc cmd vdda vdda
mos ca sky130_fd_pr__nfet_01v8 2 2 1 cmd cms cma ""
mos cb sky130_fd_pr__nfet_01v8 2 2 1 vc vcmo cmb ""
res rca sky130_fd_pr__res_high_po_0p35 0.35 29.82 ctail cma
res rcb sky130_fd_pr__res_high_po_0p35 0.35 29.82 ctail cmb

# sense resistors, interdigitated a b b a a b b a in four segments each
res rsp1 sky130_fd_pr__res_high_po_0p35 0.35 24.13 outp senp1
res rsn1 sky130_fd_pr__res_high_po_0p35 0.35 24.13 outn senn1
res rsn2 sky130_fd_pr__res_high_po_0p35 0.35 24.13 senn1 senn2
res rsp2 sky130_fd_pr__res_high_po_0p35 0.35 24.13 senp1 senp2
res rsp3 sky130_fd_pr__res_high_po_0p35 0.35 24.13 senp2 senp3
res rsn3 sky130_fd_pr__res_high_po_0p35 0.35 24.13 senn2 senn3
res rsn4 sky130_fd_pr__res_high_po_0p35 0.35 24.13 senn3 cms
res rsp4 sky130_fd_pr__res_high_po_0p35 0.35 24.13 senp3 cms

# loads, a b b a in two segments each
res rlp1 sky130_fd_pr__res_high_po_2p85 2.85 11.3 vdda loadp
res rln1 sky130_fd_pr__res_high_po_2p85 2.85 11.3 vdda loadn
res rln2 sky130_fd_pr__res_high_po_2p85 2.85 11.3 loadn outn
res rlp2 sky130_fd_pr__res_high_po_2p85 2.85 11.3 loadp outp

# input pair, common centroid a b b a a b b a between dummies
mos dummy1 sky130_fd_pr__nfet_01v8 3.85 1 1 vssa vssa vssa ""
foreach side {a b b a a b b a} count {1 1 2 2 3 3 4 4} {
    if {$side eq "a"} {
        mos inp$count sky130_fd_pr__nfet_01v8 3.85 1 1 outn inp tail ""
    } else {
        mos inn$count sky130_fd_pr__nfet_01v8 3.85 1 1 outp inn tail ""
    }
}
mos dummy2 sky130_fd_pr__nfet_01v8 3.85 1 1 vssa vssa vssa ""

# injectors with their current-sense resistors, the sink drive between them, then the
# sinks, so that sense and sinkg stay short
res rjp sky130_fd_pr__res_high_po_5p73 5.73 0.8 vdda injp
mos ip sky130_fd_pr__pfet_01v8 20 1 5 outp vc injp vdda
mos sen sky130_fd_pr__pfet_01v8 5 1 1 sense vc vdda vdda
mos sc sky130_fd_pr__pfet_01v8 8 4 1 sinkg nbm vdda vdda
mos sd sky130_fd_pr__nfet_01v8 2 1 1 sense sense vssa ""
mos sm sky130_fd_pr__nfet_01v8 2 1 1 sinkg sense vssa ""
mos sg sky130_fd_pr__nfet_01v8 1 0.5 1 sinkg sinkg vssa ""
mos in sky130_fd_pr__pfet_01v8 20 1 5 outn vc injn vdda
res rjn sky130_fd_pr__res_high_po_5p73 5.73 0.8 vdda injn
mos sp sky130_fd_pr__nfet_01v8 5 0.5 2 outp sinkg sinkp ""
mos fp sky130_fd_pr__nfet_01v8 2.2 1.5 1 outp nbias sinkp ""
res rkp sky130_fd_pr__res_high_po_5p73 5.73 3.6 sinkp vssa
res rkn sky130_fd_pr__res_high_po_5p73 5.73 3.6 sinkn vssa
mos fn sky130_fd_pr__nfet_01v8 2.2 1.5 1 outn nbias sinkn ""
mos sn sky130_fd_pr__nfet_01v8 5 0.5 2 outn sinkg sinkn ""

# tail and its bias
mos tail sky130_fd_pr__nfet_01v8 21.4 2 30 tail ntail vssa vssa
mos bnd sky130_fd_pr__nfet_01v8 17 2 2 ntail ntail vssa ""
mos bn sky130_fd_pr__nfet_01v8 7.2 6 2 nbm nbias vssa ""
mos bpd sky130_fd_pr__pfet_01v8 20 4 2 nbm nbm vdda vdda
mos bpm sky130_fd_pr__pfet_01v8 20 4 2 ntail nbm vdda vdda

# tracks, from the first to the last strap of each net; the testbenches probe the
# labelled inner nets
set ports {vdda vssa inp inn outp outn nbias vcmo}
set probed {cms injp injn sinkp sinkn}
foreach net $nets {
    if {![dict exists $pins $net]} continue
    set xs [lsort -real [dict get $pins $net]]
    set y [dict get $track_y $net]
    set x1 [expr {min([lindex $xs 0], 0.0) - 0.25}]
    set x2 [expr {[lindex $xs end] + 0.25}]
    if {$net in $ports || $net in $probed} {
        set x1 -6.0
    }
    rect metal3 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    if {$net in $ports || $net in $probed} {
        box [um -6.0] [um [expr {$y - 0.25}]] [um -5.0] [um [expr {$y + 0.25}]]
        label $net c metal3
    }
    if {$net in $ports} {
        port make
    }
}

select top cell
puts "residue_amp: [box values]"
save residue_amp
gds write residue_amp.gds
quit -noprompt
