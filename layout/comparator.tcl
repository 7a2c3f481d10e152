# goosefe core layout, comparator: draw_comparator and the helpers only it uses; sourced by core.tcl
# after common.tcl (at, rect, pin, sq, stack, moveto, bbox). Units: um.
# comparator: rows of guarded sg13_hv devices with routing channels between them.
# Every device keeps its own guard ring (NMOS: substrate tap, PMOS: n-well tap) and gate contacts at
# both ends (one end alone leaves the thick-oxide gate too close to the ring's implant); a Metal1 rail
# along the ring bottoms of a row ties the rings to vss (NMOS rows) or vdda (PMOS rows).
# Wiring: the generator brings every source and drain to Metal2; the gates stay on Metal1 (its gate
# vias crowd the stripes' Metal2). Sources and drains rise on Metal2 into the channel above their row,
# gates drop on Metal2 into the channel below; a net has one Metal3 track in a channel half, and the
# tracks of a net in different channels meet on one Metal4 column: the ports' columns stand at the
# left edge, the others next to their devices. Metal2 runs vertically only, Metal3 horizontally only,
# Metal4 only in the columns and the capacitor stacks, so wires of different nets cross but never touch.
# Floorplan, bottom to top: the four tails; the input row, the hysteresis
# switches and source and the tails' diode; the PMOS loads and copies; the second stage and the NMOS
# logic, shifted right under the copies XM5/XM6; the PMOS logic and bias above the NMOS logic; the
# degeneration resistors; the output sink, with its switch at the row's start.
# Matching: the signal pair (XA1, XA2) and the threshold pair (XB1, XB2) are one diffusion of eight
# fingers, A1 B2 B1 A2 A2 B1 B2 A1, between two dummies (gate, source and drain on vss): common
# centroid for both pairs, and every finger shares both its source and its drain, so d1 and d2 each
# see two inner stripes (equal junctions, a third of separate fingers'); the tails are
# stacked TA1 TB1 TB2 TA2 (both on one centroid, so a gradient across the rows moves ta and tb
# alike), with their diode XT0 and the hysteresis source XHT of the same length right above them;
# the loads XL1/XL2 and the copies XM5/XM6 alternate A B A B B A B A in their row; XM7/XM8 and
# XR7/XR8 sit side by side. The two-finger copies XM5/XM6 and the mirror XM7/XM8 have h or m on
# their middle stripe, between the two outer ones on vdda or s7/s8: one shared drain, the least
# junction on the two slow nodes; the tails keep their drains (ta, tb) off the row's two ends.
# h and m (and d1 and d2, sp and sn) never take neighbouring tracks: a spare track between them keeps
# the coupling from the second stage's output back onto its mirror small.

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

# a gate's Metal2 wire down from its via on the bottom contact row (narrow next to the stripes)
proc comparator_gate {x y ch net} {
    set ty [comparator_track $ch hi $net]
    rect via1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    rect metal2 [expr {$x - 0.1}] [expr {$y + 0.1}] [expr {$x + 0.1}] [expr {$y - 0.5}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.5}] [expr {$x + 0.15}] [expr {$ty - 0.15}]
    rect via2 [expr {$x - 0.15}] [expr {$ty - 0.15}] [expr {$x + 0.15}] [expr {$ty + 0.15}]
    comparator_reach $ch hi $net $x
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
             {xh1 1 0.45 1 d1 f th} {xh2 1 0.45 1 vdda hb th}
             {xht 9.6 8 2 th nt vss} {xt0 10 8 4 nt nt vss}}
        {p 0 {xl1a 2.5 1 1 d1 d1 vdda} {xl2a 2.5 1 1 d2 d2 vdda} {xl1b 2.5 1 1 d1 d1 vdda}
             {xl2b 2.5 1 1 d2 d2 vdda} {xl2c 2.5 1 1 d2 d2 vdda} {xl1c 2.5 1 1 d1 d1 vdda}
             {xl2d 2.5 1 1 d2 d2 vdda} {xl1d 2.5 1 1 d1 d1 vdda}
             {xm5a 1.25 1 2 vdda d1 h} {xm6a 1.25 1 2 vdda d2 m} {xm5b 1.25 1 2 vdda d1 h}
             {xm6b 1.25 1 2 vdda d2 m} {xm6c 1.25 1 2 vdda d2 m} {xm5c 1.25 1 2 vdda d1 h}
             {xm6d 1.25 1 2 vdda d2 m} {xm5d 1.25 1 2 vdda d1 h}}
        {n 38 {xm7 2 0.6 2 s7 m m} {xm8 2 0.6 2 s8 m h} {xp3 1 0.45 1 h pdx vss}
              {xi1n 1 0.45 1 hb h vss} {xi2n 1 0.45 1 f hb vss} {xn1n 2 0.45 1 nd f nx}
              {xn2n 2 0.45 1 nx gate vss} {xi3n 2 0.45 1 en nd vss} {xr1 2 2 1 pr nb vss}
              {xp1 2 2 1 pdx nb vss}}
        {p 50 {xi1p 0.5 0.45 1 hb h vdda} {xi2p 2 0.45 1 f hb vdda} {xn1p 2 0.45 1 nd f vdda}
              {xn2p 2 0.45 1 nd gate vdda} {xi3p 4 0.45 1 en nd vdda} {xr2 4 4 1 pr pr vdda}
              {xr3 2 4 1 nt pr vdda} {xp2 0.5 10 1 pdx vss vdda}}
        {r 38 {xr7 1 38.6 s7 vss} {xr8 1 38.6 s8 vss}}
        {n 0 {xsw 5 0.45 2 out en s}
             {xo1 2 2 1 s nb_out vsso} {xo2 2 2 1 s nb_out vsso} {xo3 2 2 1 s nb_out vsso}
             {xo4 2 2 1 s nb_out vsso} {xo5 2 2 1 s nb_out vsso} {xo6 2 2 1 s nb_out vsso}
             {xo7 2 2 1 s nb_out vsso} {xo8 2 2 1 s nb_out vsso} {xo9 2 2 1 s nb_out vsso}
             {xo10 2 2 1 s nb_out vsso} {xo11 2 2 1 s nb_out vsso} {xo12 2 2 1 s nb_out vsso}
             {xo13 2 2 1 s nb_out vsso} {xo14 2 2 1 s nb_out vsso} {xo15 2 2 1 s nb_out vsso}
             {xo16 2 2 1 s nb_out vsso} {xo17 2 2 1 s nb_out vsso} {xo18 2 2 1 s nb_out vsso}
             {xo19 2 2 1 s nb_out vsso} {xo20 2 2 1 s nb_out vsso}}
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
                fingers { set lo [lindex $dev 4]; set hi [lindex $dev 5] }
                r { set lo [lrange $dev 3 4]; set hi {} }
                cap { set lo {}; set hi [list [lindex $dev 4] [lindex $dev 3]] }
                default { set lo [list [lindex $dev 4] [lindex $dev 6]]; set hi [list [lindex $dev 5]] }
            }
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
                    set bb [comparator_mos $name n $w $l $nf $x $y 0]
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
                    lassign $dev name w l nf snets gnets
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
                        comparator_gate $gx $gb [expr {$r - 1}] [lindex $gnets $k]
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
                    lassign $dev name w l nf nd ng ns
                    foreach st [comparator_stripes $name $nf] {
                        lassign $st sx sy role
                        comparator_drop $sx $sy $r lo [expr {$role eq "D" ? $nd : $ns}]
                    }
                    # the gate label sits on the top contact row; the bottom row mirrors it
                    lassign [at $name/G] gx gy
                    comparator_gate $gx [expr {2 * $sy - $gy}] [expr {$r - 1}] $ng
                }
            }
        }
        # the ring rail: substrate taps to vss, n-well taps to vdda
        if {$type in {n p}} {
            set ry {}
            foreach dev [lrange $row 2 end] {
                if {[lindex $dev 0] ni {cap fingers}} { set ry [lindex [at [lindex $dev 0]/B] 1]; break }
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
    # column among its devices, at the first free place right of its leftmost terminal
    set cols {}
    foreach net [dict keys $tracks] {
        set ts [dict get $tracks $net]
        if {[dict exists $portx $net]} {
            dict set cols $net [dict get $portx $net]
            continue
        }
        if {[llength $ts] < 2} continue
        set ys {}; set xs {}
        foreach t $ts { lappend ys [lindex $t 0]; lappend xs [lindex $t 1] }
        set y1 [tcl::mathfunc::min {*}$ys]; set y2 [tcl::mathfunc::max {*}$ys]
        set cx [expr {[tcl::mathfunc::min {*}$xs] + 0.6}]
        while 1 {
            set free 1
            foreach o $obstacles {
                lassign $o ox oy1 oy2
                if {abs($ox - $cx) < $comparator_pitch && $oy1 <= $y2 + 0.5 && $oy2 >= $y1 - 0.5} {
                    set free 0
                    break
                }
            }
            if {$free} break
            set cx [expr {$cx + $comparator_pitch}]
        }
        dict set cols $net $cx
        lappend obstacles [list $cx $y1 $y2]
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
