# goosefe core layout, comparator: draw_comparator and the helpers only it uses; sourced by core.tcl
# after common.tcl (at, rect, pin, sq, stack, moveto, bbox). Units: um.
# comparator: rows of guarded sg13_hv devices with routing channels between them.
# Every device keeps its own guard ring (NMOS: substrate tap, PMOS: n-well tap) and gate contacts at
# both ends (one end alone leaves the thick-oxide gate too close to the ring's implant); a Metal1 rail
# along the ring bottoms of a row ties the rings to vss (NMOS rows) or vdda (PMOS rows).
# Wiring: the generator brings every source and drain to Metal2; the gates stay on Metal1 (its gate
# vias crowd the stripes' Metal2). Sources and drains rise on Metal2 into the channel above their row,
# gates drop on Metal2 into the channel below; a device marked "up" also takes its gate up (from the
# top contact row, beside the stripes' wires: l >= 0.6 um only), one marked "flip" takes its stripes
# down and its gate up (any l: the two never run side by side). A net has one Metal3 track in a
# channel half, and the tracks of a net in different channels meet on one Metal4 column: the ports'
# columns stand at the left edge, the others where the net's tracks are shortest. Metal2 runs
# vertically only, Metal3 horizontally only, Metal4 only in the columns and the capacitor stacks, so
# wires of different nets cross but never touch.
# Floorplan, bottom to top: the four tails; the input row, with the tails' diode and the hysteresis
# source; the PMOS copies XM5/XM6, the first inverter's PMOS and the loads XL1/XL2 (the signal
# path's PMOS, in two diffusions); the second stage's NMOS, the first inverters' NMOS and the
# hysteresis switches; the second inverter's PMOS; the NMOS and PMOS logic and bias, with the tail
# bias's start at the rows' ends (XK1-XK5 and gate's inverter: of its nets only nt, held by 17 pF of
# gates, runs down to the tails; gate and gateb stay among the logic nets); the degeneration resistors;
# the output sink, with its switch at the row's start.
# Signal path: the drawn wiring, not the devices, made this comparator slower than its schematic, and
# h is where it costs most (the first inverter's input, slewed by the small difference current at
# small overdrive). Every device on h (the copies' drains, XM8 and XP3 flipped, both halves of the
# first inverter) meets in the one channel above the copies, so h has two short tracks and no column
# through a row; d1, d2 and m reach their devices in the channels next to the copies and loads;
# the hysteresis switches sit beside the inverters, so f and hb stay local and only th (a bias
# node) and d1 run to them. Bias and supplies take the long tracks.
# Matching: the signal pair (XA1, XA2) and the threshold pair (XB1, XB2) are one diffusion of eight
# fingers, A1 B2 B1 A2 A2 B1 B2 A1, between two dummies (gate, source and drain on vss): common
# centroid for both pairs, and every finger shares both its source and its drain, so d1 and d2 each
# see two inner stripes (equal junctions, a third of separate fingers'); the tails are
# stacked TA1 TB1 TB2 TA2 (both on one centroid, so a gradient across the rows moves ta and tb
# alike), with their diode XT0 and the hysteresis source XHT of the same length right above them.
# The copies are one diffusion of eight fingers between two dummies (gate, source and drain on
# vdda), in two-finger units around a shared drain, B A A B (A: XM5 on h, B: XM6 on m); the
# loads are one diffusion of eight fingers between two dummies, A A B B B B A A (A: XL1 on d1,
# B: XL2 on d2): common centroid for both, each side's drains on inner stripes only, and a diffusion
# a quarter the length of the former row of separate devices, so the gradients between the sides are
# smaller. XM7/XM8 and XR7/XR8 sit side by side.
# h and m (and d1 and d2, sp and sn) never take neighbouring tracks: a spare track between them keeps
# the coupling from the second stage's output back onto its mirror small; h keeps a spare column on
# either side of its own, and the logic nets hb and f stay off its tracks.

set comparator_pitch 0.8   ;# Metal3 track and Metal4 column pitch (0.3 wide, 0.5 apart)
set comparator_gap 1.2     ;# between the boxes of neighbouring devices (wells and thick oxide apart)
# vias are 0.3 um squares (sq LAYER x y 0.15); metal pads 0.5 um squares (sq LAYER x y 0.25), above
# the minimum area

# a guarded hv MOS with its box's lower-left corner at x y; returns its box
proc comparator_mos {name type w l nf x y {conn 1}} {
    box values $x $y $x $y
    magic::gencell sg13g2::sg13_hv_${type}mos $name w $w l $l nf $nf guard 1 conn_gates $conn \
        topc 1 botc 1 viagate 0
    return [moveto $name $x $y]
}

# an rppd laid flat (rotated a quarter turn) with its box's lower-left corner at x y
proc comparator_rppd {name w l x y} {
    box values $x $y $x $y
    magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0 vias 0
    select cell $name
    rotate 90
    return [moveto $name $x $y]
}

# a MIM capacitor with its box's lower-left corner at x y
proc comparator_cmim {name w l x y} {
    box values $x $y $x $y
    magic::gencell sg13g2::cap_cmim $name w $w l $l
    return [moveto $name $x $y]
}

# the y of a net's Metal3 track in a channel half (lo: sources/drains of the row below, hi: gates of
# the row above)
proc comparator_track {ch half net} {
    global comparator_chnets comparator_chbase comparator_pitch
    set k [lsearch -exact $comparator_chnets($ch,$half) $net]
    if {$k < 0} {error "net $net has no track in channel $ch $half"}
    if {$half eq "lo"} {
        return [expr {$comparator_chbase($ch,lo) + $k * $comparator_pitch}]
    }
    return [expr {$comparator_chbase($ch,hi) - $k * $comparator_pitch}]
}

# note that a net's track reaches x
proc comparator_reach {ch half net x} {
    global comparator_reach
    set key $ch,$half,$net
    if {[info exists comparator_reach($key)]} {
        lassign $comparator_reach($key) a b
        set comparator_reach($key) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        set comparator_reach($key) [list $x $x]
    }
}

# a Metal2 wire from a source/drain stripe at x y up to its net's track, with the via onto Metal3
proc comparator_drop {x y ch half net} {
    set ty [comparator_track $ch $half $net]
    rect metal2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$ty + ($ty > $y ? 0.15 : -0.15)}]
    rect via2 [expr {$x - 0.15}] [expr {$ty - 0.15}] [expr {$x + 0.15}] [expr {$ty + 0.15}]
    comparator_reach $ch $half $net $x
}

# a gate's Metal2 wire from its via on a contact row: down from the bottom row (narrow next to the
# stripes) to the channel below, or (up 1) up from the top row to the channel above, beside the
# stripes' own wires (only for gates of l >= 0.6 um, whose stripes stand far enough apart)
proc comparator_gate {x y ch net {up 0}} {
    set half [expr {$up ? "lo" : "hi"}]
    set s [expr {$up ? 1 : -1}]
    set ty [comparator_track $ch $half $net]
    rect via1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    rect metal2 [expr {$x - 0.1}] [expr {$y - $s * 0.1}] [expr {$x + 0.1}] [expr {$y + $s * 0.5}]
    rect metal2 [expr {$x - 0.15}] [expr {$y + $s * 0.5}] [expr {$x + 0.15}] [expr {$ty + $s * 0.15}]
    rect via2 [expr {$x - 0.15}] [expr {$ty - 0.15}] [expr {$x + 0.15}] [expr {$ty + 0.15}]
    comparator_reach $ch $half $net $x
}

# the source/drain stripes of a MOS: {x y role} with role D or S (fingers alternate D S D ...)
proc comparator_stripes {name nf} {
    if {$nf == 1} {
        return [list [concat [at $name/D] D] [concat [at $name/S] S]]
    }
    lassign [at $name/D0] x0 y0
    set p [expr {[lindex [at $name/S1] 0] - $x0}]
    set out {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend out [list [expr {$x0 + $k * $p}] $y0 [expr {$k % 2 ? "S" : "D"}]]
    }
    return $out
}

proc draw_comparator {} {
    global comparator_chnets comparator_chbase comparator_reach comparator_pitch comparator_gap
    array unset comparator_chnets; array unset comparator_chbase; array unset comparator_reach

    # the ports' Metal4 columns at the left edge (the quiet ones between sp and sn)
    set ports {sp vss sn vdda vthp vsso vthn nb gate nb_out out}
    set portx {}
    set k 0
    foreach net $ports { dict set portx $net [expr {-1.5 - $k * $comparator_pitch}]; incr k }

    # rows, bottom to top: {type x0 device ...}; MOS {name w l nf outer gate inner}: w per finger (the
    # schematic's w over ng), the net of the even stripes (both ends) and of the odd ones (source and
    # drain are alike to LVS); resistors {name w l R1 R2}; capacitors, in any row, {cap name w l top bottom};
    # one diffusion of fingers with their own gates {fingers name w l nf stripe-nets gate-nets}
    set rows {
        {n 0 {xta1 10 8 16 vss nt ta}}
        {n 0 {xtb1 10 8 16 vss nt tb}}
        {n 0 {xtb2 10 8 16 vss nt tb}}
        {n 0 {xta2 10 8 16 vss nt ta}}
        {n 0 {xdl 10 0.5 1 vss vss vss}
             {fingers xab 10 0.5 8 {ta d1 tb d2 ta d2 tb d1 ta} {sp vthn vthp sn sn vthp vthn sp}}
             {xdr 10 0.5 1 vss vss vss}
             {xht 9.6 8 2 th nt vss} {xt0 10 8 4 nt nt vss}}
        {p 0 {fingers xm 5 1 10 {vdda vdda m vdda h vdda h vdda m vdda vdda}
                 {vdda d2 d2 d1 d1 d1 d1 d2 d2 vdda}}
             {xi1p 0.5 0.45 1 hb h vdda flip}
             {fingers xl 2.5 1 10 {vdda vdda d1 vdda d2 vdda d2 vdda d1 vdda vdda}
                 {vdda d1 d1 d2 d2 d2 d2 d1 d1 vdda}}}
        {n 3 {xm7 4 0.6 2 s7 m m flip} {xm8 4 0.6 2 s8 m h flip} {xp3 1 0.45 1 h pdx vss flip}
             {xi1n 2 0.45 1 hb h vss} {xi2n 1 0.45 1 f hb vss} {xh2 1 0.45 1 vdda hb th} {xh1 1 0.45 1 d1 f th}}
        {p 21 {xi2p 2 0.45 1 f hb vdda}}
        {n 14 {xn1n 2 0.45 1 nd f nx} {xn2n 2 0.45 1 nx gate vss} {xi3n 2 0.45 1 en nd vss}
              {xr1 2 2 1 pr nb vss} {xp1 2 2 1 pdx nb vss}
              {xkin 0.5 0.45 1 gateb gate vss} {xk7 1 0.45 1 kp gateb pr} {xk5 1 0.45 1 kg gate vss}
              {xk4 1 0.45 1 kg gateb nt}
              {xk3 11 2 4 vss kg nt}}
        {p 14 {xn1p 2 0.45 1 nd f vdda} {xn2p 2 0.45 1 nd gate vdda} {xi3p 4 0.45 1 en nd vdda}
              {xr2 4 4 1 pr pr vdda} {xr3 2 4 1 nt pr vdda} {xp2 0.5 10 1 pdx vss vdda}
              {xkip 1 0.45 1 gateb gate vdda} {xk2 1 0.45 1 kp gate pr} {xk6 1 0.45 1 kp gateb vdda}
              {xk1 7 4 1 nt kp vdda}}
        {r 0 {xr7 2 38.6 s7 vss} {xr8 2 38 s8 vss}}
        {n 0 {xsw 5 0.45 2 out en s}
             {xo1 2 2 1 s nb_out vsso} {xo2 2 2 1 s nb_out vsso} {xo3 2 2 1 s nb_out vsso}
             {xo4 2 2 1 s nb_out vsso} {xo5 2 2 1 s nb_out vsso} {xo6 2 2 1 s nb_out vsso}
             {xo7 2 2 1 s nb_out vsso} {xo8 2 2 1 s nb_out vsso} {xo9 2 2 1 s nb_out vsso}
             {xo10 2 2 1 s nb_out vsso} {xo11 2 2 1 s nb_out vsso} {xo12 2 2 1 s nb_out vsso}
             {xo13 2 2 1 s nb_out vsso} {xo14 2 2 1 s nb_out vsso} {xo15 2 2 1 s nb_out vsso}
             {xo16 2 2 1 s nb_out vsso} {xo17 2 2 1 s nb_out vsso} {xo18 2 2 1 s nb_out vsso}
             {xo19 2 2 1 s nb_out vsso} {xo20 2 2 1 s nb_out vsso}}
    }

    set order {
        4,hi {hb vdda d2 - d1}
        5,lo {h - vdda m - d2 - d1}
        5,hi {h - hb s8 m s7 vss f}
    }

    # the nets each channel carries: channel r lies above row r (channel -1 below row 0); the
    # capacitors' plates come down to the channel below their row, like gates
    set nrows [llength $rows]
    for {set r -1} {$r < $nrows} {incr r} {
        set comparator_chnets($r,lo) {}
        set comparator_chnets($r,hi) {}
    }
    set r 0
    foreach row $rows {
        set type [lindex $row 0]
        foreach dev [lrange $row 2 end] {
            set kind $type
            if {[lindex $dev 0] in {cap fingers}} { set kind [lindex $dev 0]; set dev [lrange $dev 1 end] }
            switch $kind {
                fingers { set lo [lindex $dev 4]; set hi [lindex $dev 5]; set up [expr {[lindex $dev 6] eq "up"}] }
                r { set lo [lrange $dev 3 4]; set hi {}; set up 0 }
                cap { set lo {}; set hi [list [lindex $dev 4] [lindex $dev 3]]; set up 0 }
                default {
                    set lo [list [lindex $dev 4] [lindex $dev 6]]; set hi [list [lindex $dev 5]]
                    set up [expr {[lindex $dev 7] eq "up"}]
                    if {[lindex $dev 7] eq "flip"} { lassign [list $hi $lo] lo hi }
                }
            }
            if {$up} { set lo [concat $lo $hi]; set hi {} }
            foreach net $lo {
                if {$net ni $comparator_chnets($r,lo)} { lappend comparator_chnets($r,lo) $net }
            }
            set c [expr {$r - 1}]
            foreach net $hi {
                if {$net ni $comparator_chnets($c,hi)} { lappend comparator_chnets($c,hi) $net }
            }
        }
        incr r
    }
    # a spare track between nets that must not couple
    foreach key [array names comparator_chnets] {
        set out {}
        foreach net $comparator_chnets($key) {
            set prev [lindex $out end]
            if {"$prev $net" in {"h m" "m h" "d1 d2" "d2 d1" "sp sn" "sn sp"}} { lappend out - }
            lappend out $net
        }
        set comparator_chnets($key) $out
    }
    # channels whose track order is set here (bottom to top for lo, top to bottom for hi; - is a
    # spare track): the slow nets (h, m, d1, d2) kept off the logic nets and off each other
    foreach {key want} $order {
        set have [lsearch -all -inline -not -exact $comparator_chnets($key) -]
        set got [lsearch -all -inline -not -exact $want -]
        if {[lsort $have] ne [lsort $got]} { error "channel $key carries {$have}, the order names {$got}" }
        set comparator_chnets($key) $want
    }

    # place and wire row by row
    set y 0.0
    set comparator_chbase(-1,hi) -1.0
    set obstacles {}
    set rails {}
    set r 0
    foreach row $rows {
        set type [lindex $row 0]
        set x [lindex $row 1]
        set top $y
        foreach dev [lrange $row 2 end] {
            set kind $type
            if {[lindex $dev 0] in {cap fingers}} { set kind [lindex $dev 0]; set dev [lrange $dev 1 end] }
            switch $kind {
                r { lassign $dev name w l; set bb [comparator_rppd $name $w $l $x $y] }
                cap { lassign $dev name w l; set bb [comparator_cmim $name $w $l $x $y] }
                fingers {
                    lassign $dev name w l nf
                    set bb [comparator_mos $name $type $w $l $nf $x $y 0]
                }
                default {
                    lassign $dev name w l nf
                    set bb [comparator_mos $name $type $w $l $nf $x $y]
                }
            }
            set x [expr {[lindex $bb 2] + $comparator_gap}]
            set top [expr {max($top, [lindex $bb 3])}]
        }
        set xend [expr {$x - $comparator_gap}]
        # the channel above this row: sources and drains low, the next row's gates high
        set nlo [llength $comparator_chnets($r,lo)]
        set nhi [llength $comparator_chnets($r,hi)]
        set comparator_chbase($r,lo) [expr {$top + 1.0}]
        set ynext [expr {$top + 2.4 + ($nlo + $nhi - 1) * $comparator_pitch}]
        set comparator_chbase($r,hi) [expr {$ynext - 1.0}]

        foreach dev [lrange $row 2 end] {
            set kind $type
            if {[lindex $dev 0] in {cap fingers}} { set kind [lindex $dev 0]; set dev [lrange $dev 1 end] }
            switch $kind {
                fingers {
                    lassign $dev name w l nf snets gnets up
                    set up [expr {$up eq "up"}]
                    foreach st [comparator_stripes $name $nf] net $snets {
                        lassign $st sx sy
                        comparator_drop $sx $sy $r lo $net
                    }
                    # each finger's own gate contacts, grown to Metal1's minimum area
                    for {set k 0} {$k < $nf} {incr k} {
                        lassign [at $name/G$k] gx gy
                        set gb [expr {2 * $sy - $gy}]
                        foreach yy [list $gy $gb] {
                            rect metal1 [expr {$gx - 0.23}] [expr {$yy - 0.1}] [expr {$gx + 0.23}] [expr {$yy + 0.1}]
                        }
                        if {$up} {
                            comparator_gate $gx $gy $r [lindex $gnets $k] 1
                        } else {
                            comparator_gate $gx $gb [expr {$r - 1}] [lindex $gnets $k]
                        }
                    }
                }
                r {
                    lassign $dev name w l n1 n2
                    foreach lab {R1 R2} net [list $n1 $n2] {
                        lassign [at $name/$lab] tx ty
                        sq via1 $tx $ty 0.15
                        comparator_drop $tx [expr {$ty - 0.15}] $r lo $net
                    }
                }
                cap {
                    # bottom plate: a Metal5 tab down to its track (via4 well clear of the MIM);
                    # top plate: a TopMetal1 tab down to TopVia1 on a Metal5 island over its track
                    lassign $dev name w l ntop nbot
                    lassign [at $name/C1] cx cy
                    set h [expr {$w / 2.0 + 0.6}]
                    set c [expr {$r - 1}]
                    set tb [comparator_track $c hi $nbot]
                    set bx [expr {$cx - $h + 0.8}]
                    rect metal5 [expr {$bx - 0.5}] [expr {$tb - 0.5}] [expr {$bx + 0.5}] [expr {$cy - $h + 0.1}]
                    sq via4 $bx $tb 0.15
                    sq metal4 $bx $tb 0.25
                    sq via3 $bx $tb 0.15
                    comparator_reach $c hi $nbot $bx
                    lappend obstacles [list $bx $tb $tb]
                    set tt [comparator_track $c hi $ntop]
                    set tx [expr {$cx + 1.5}]
                    rect metal6 [expr {$tx - 1.0}] [expr {$tt - 1.0}] [expr {$tx + 1.0}] $cy
                    rect via5 [expr {$tx - 0.5}] [expr {$tt - 0.5}] [expr {$tx + 0.5}] [expr {$tt + 0.5}]
                    sq via4 $tx $tt 0.15
                    sq metal4 $tx $tt 0.25
                    sq via3 $tx $tt 0.15
                    comparator_reach $c hi $ntop $tx
                    lappend obstacles [list $tx $tt $tt]
                }
                default {
                    lassign $dev name w l nf nd ng ns up
                    foreach st [comparator_stripes $name $nf] {
                        lassign $st sx sy role
                        set net [expr {$role eq "D" ? $nd : $ns}]
                        if {$up eq "flip"} {
                            comparator_drop $sx $sy [expr {$r - 1}] hi $net
                        } else {
                            comparator_drop $sx $sy $r lo $net
                        }
                    }
                    # the gate label sits on the top contact row; the bottom row mirrors it
                    lassign [at $name/G] gx gy
                    if {$up in {up flip}} {
                        comparator_gate $gx $gy $r $ng 1
                    } else {
                        comparator_gate $gx [expr {2 * $sy - $gy}] [expr {$r - 1}] $ng
                    }
                }
            }
        }
        # the ring rail: substrate taps to vss, n-well taps to vdda
        if {$type in {n p}} {
            set ry {}
            foreach dev [lrange $row 2 end] {
                if {[lindex $dev 0] eq "cap"} continue
                set dn [lindex $dev [expr {[lindex $dev 0] eq "fingers"}]]
                set ry [lindex [at $dn/B] 1]
                break
            }
            set rnet [expr {$type eq "n" ? "vss" : "vdda"}]
            set cx [dict get $portx $rnet]
            rect metal1 [expr {$cx - 0.15}] [expr {$ry - 0.08}] $xend [expr {$ry + 0.08}]
            sq via1 $cx $ry 0.15
            sq metal2 $cx $ry 0.25
            sq via2 $cx $ry 0.15
            sq metal3 $cx $ry 0.25
            sq via3 $cx $ry 0.15
            lappend rails $rnet $ry
        }
        set y $ynext
        incr r
    }

    # each net's tracks and their y
    set tracks {}
    foreach key [lsort [array names comparator_reach]] {
        lassign [split $key ,] ch half net
        lassign $comparator_reach($key) x1 x2
        dict lappend tracks $net [list [comparator_track $ch $half $net] $x1 $x2]
    }

    # columns: the ports' at the left edge; a net with tracks in more than one channel gets one
    # column among its devices, at the free place nearest the median of its tracks' ends (where the
    # tracks' total length is least); the slow nets choose first
    set cols {}
    set slow {h hb m f d1 d2}
    set nets [concat $slow [lsearch -all -inline -not -regexp [dict keys $tracks] "^([join $slow |])\$"]]
    foreach net $nets {
        if {![dict exists $tracks $net]} continue
        set ts [dict get $tracks $net]
        if {[dict exists $portx $net]} {
            dict set cols $net [dict get $portx $net]
            continue
        }
        if {[llength $ts] < 2} continue
        set ys {}; set xs {}
        foreach t $ts { lappend ys [lindex $t 0]; lappend xs [lindex $t 1] [lindex $t 2] }
        set y1 [tcl::mathfunc::min {*}$ys]; set y2 [tcl::mathfunc::max {*}$ys]
        set xs [lsort -real $xs]
        set x0 [expr {0.1 * round(10 * [lindex $xs [expr {([llength $xs] - 1) / 2}]])}]
        if {$net eq "en"} {
            # en's column stands by the output switch, so that its long run lies among the logic
            # nets and not beside nb_out, the sink's mirror gate, in the channel below the sink
            set x0 [expr {0.1 * round(10 * [lindex $xs 0]) + 0.6}]
        }
        for {set k 0} {$k < 400} {incr k} {
            set cx [expr {$x0 + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * 0.2}]
            set free 1
            foreach o $obstacles {
                lassign $o ox oy1 oy2
                if {abs($ox - $cx) < $comparator_pitch && $oy1 <= $y2 + 0.5 && $oy2 >= $y1 - 0.5} {
                    set free 0
                    break
                }
            }
            if {$free} break
        }
        dict set cols $net $cx
        lappend obstacles [list $cx $y1 $y2]
        if {$net in {h hb}} {
            # a spare column on either side of h's and hb's
            lappend obstacles [list [expr {$cx - $comparator_pitch}] $y1 $y2] \
                [list [expr {$cx + $comparator_pitch}] $y1 $y2]
        }
    }

    # draw the tracks out to their columns, and the columns
    foreach net [dict keys $tracks] {
        set ys {}
        foreach t [dict get $tracks $net] {
            lassign $t ty x1 x2
            if {[dict exists $cols $net]} {
                set cx [dict get $cols $net]
                set x1 [expr {min($x1, $cx)}]; set x2 [expr {max($x2, $cx)}]
                sq via3 $cx $ty 0.15
            }
            if {$x2 - $x1 < 0.5} { set x2 [expr {$x1 + 0.5}] }   ;# Metal3 minimum area
            rect metal3 [expr {$x1 - 0.15}] [expr {$ty - 0.15}] [expr {$x2 + 0.15}] [expr {$ty + 0.15}]
            lappend ys $ty
        }
        if {[dict exists $cols $net]} {
            foreach {rn ry} $rails { if {$rn eq $net} { lappend ys $ry } }
            set cx [dict get $cols $net]
            set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
            set y2 [expr {max([tcl::mathfunc::max {*}$ys] + 0.15, $y1 + 1.0)}]
            rect metal4 [expr {$cx - 0.15}] $y1 [expr {$cx + 0.15}] $y2
            if {$net in $ports} {
                pin $net metal4 [expr {$cx - 0.15}] [expr {$y2 - 1.0}] [expr {$cx + 0.15}] $y2
            }
        }
    }
    foreach net $ports { if {![dict exists $tracks $net]} { error "port $net is never reached" } }
}
