# goosefe core layout: the charge amplifier (csa), the shaper and the comparator, each a top cell
# drawn from the kit's device generators (MOS, rhigh, rppd, cap_cmim) and the kit's fixed npn13G2
# cell; every device is placed and every wire drawn here.
# Sections: csa, shaper, comparator (each a proc draw_CELL and its small helpers), then the run.
# Run by `make layout`, one cell a run, in build/layout/CELL:
#   CELLS=csa magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc core.tcl
# writes CELL.gds there (layout/gdsfix.py then adds the resistor markers that Magic leaves out).
# Units: um. Magic keeps no .mag: each run starts from an empty folder.

if {[catch {
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

# where a device's terminal label sits, in the top cell's coordinates: {x y}
proc at {pin} {
    goto $pin
    return [lrange [box values] 0 1]
}
# a rectangle of one layer
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}
# a port: a labelled rectangle of metal in the top cell
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.3 0 0 0 c $layer
    port make
}

# ================================================================ csa
# csa: the charge amplifier (circuits/csa.spice), drawn by draw_csa.
#
# Floorplan (um): a routing channel of horizontal metal3 tracks, one a net, along y = 1 .. 16;
# every device pin rises or falls to its net's track on a vertical drop: metal4 over the devices
# (they use metal1 to metal3, the MIM plates metal5/TopMetal1, so metal4 crosses them all); in
# the channel, drops from above run on metal2 and drops from below on metal4, so the two never
# meet. Ports: in and vss on wide straps from Q1's base and emitter bars to the cell's top edge,
# vdda on a wide strap from the load's and the bleed's sources to the bottom edge (so that no
# signal or supply current of note runs in the thin tracks), the others at their tracks' left
# ends on the cell's left edge.
#   above the channel: the load-bias filter resistors and XDR1/XDR2, the Rf/Rpz array, Q1's row
#   above the channel, right of Q1: XCF's four units (a bridged 2 x 2 block) and XDC2
#   below the channel: XDC1, the matched 100 fF MIM row, the MOS devices
# Matching:
#   - Rf (XR1-8) and Rpz (XPZ1-8): one array of 18 identical rhigh units at 1.8 um pitch,
#     R P R P ... interleaved, a shorted dummy (both ends on vss) at each end; the series joins
#     alternate top/bottom, Rf's on a lower metal2 level than Rpz's, so the two chains never cross.
#   - Cf (XCF1), Cd (XCD), Ccal (XCC): one row of the same 8.12 um cap_cmim unit at 10.32 um pitch,
#     a dummy unit (both plates on vss) at each end.
#   - Q1: eight npn13G2 units in one row, 4 + 4 about a central gap where collector, base and
#     emitter leave, so each half sees the same wiring.

# the channel's tracks, bottom to top (the input net last: nearest Q1 and the feedback array)
set csa_tracks {vdda vcasc blr_fast blr_fastb rstf rstbf vbp vbpf rst rstb vss n1 x si in}
set csa_drops {}
# top of the channel: drops from above change from metal4 to metal2 here
set csa_ytop 19.0
# x offsets of the rows below the channel (chosen so that no two drops meet)
set csa_x_dc1 -4.0
set csa_x_row 24.0

proc csa_track {net} {
    global csa_tracks
    set k [lsearch -exact $csa_tracks $net]
    if {$k < 0} { error "csa: no track for $net" }
    return [expr {1.0 + $k * 1.0}]
}

# a square of half-size h centred on (x, y)
proc csa_sq {layer x y h} {
    rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}

# via stack from metal$from to metal$to at (x, y): 0.5 um metal pads, 0.3 um via areas
proc csa_stack {x y from to} {
    for {set n $from} {$n <= $to} {incr n} { csa_sq metal$n $x $y 0.25 }
    for {set n $from} {$n < $to} {incr n} { csa_sq via$n $x $y 0.15 }
}

# a drop from a pin at (x, y) (already on metal4) to the net's track, drawn with the channel
proc csa_drop {net x y} {
    global csa_drops
    lappend csa_drops [list $net $x $y]
}

# shift the selected cell so that its bounding box's lower-left corner lands on (x, y)
proc csa_moveto {name x y} {
    select cell $name
    set bb [box values]
    set dx [expr {$x - [lindex $bb 0]}]
    set dy [expr {$y - [lindex $bb 1]}]
    if {$dx > 0} { move right $dx } elseif {$dx < 0} { move left [expr {-$dx}] }
    if {$dy > 0} { move up $dy } elseif {$dy < 0} { move down [expr {-$dy}] }
    select cell $name
    return [box values]
}

proc csa_bbox {name} {
    select cell $name
    return [box values]
}

# ---------------------------------------------------------------- MOS
# A generated hv MOS with its guard ring (the body tap), gates contacted at both ends, placed with
# its box's left edge at xl and top edge at yt (below the channel). Even source/drain strips
# (0, 2, ...) join on a metal3 bar that leaves to the left, odd strips on one that leaves to the
# right; the gate leaves upwards on metal2; the ring leaves to the right on metal1 (as narrow as the
# ring, so that it keeps clear of the bottom gate pads).
# Returns the x of the box's right edge; the even bar's {x-first x-last y} goes to csa_ebar(name).
proc csa_mos {name type w l nf xl yt even odd gate body} {
    global csa_ebar
    box values $xl 0 $xl 0
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 1 topc 1 botc 1
    set bb [csa_bbox $name]
    set h [expr {[lindex $bb 3] - [lindex $bb 1]}]
    set bb [csa_moveto $name $xl [expr {$yt - $h}]]
    lassign $bb bx0 by0 bx1 by1
    if {$nf == 1} {
        lassign [at $name/D] x0 yc
        set x1 [lindex [at $name/S] 0]
        set gates [list [at $name/G]]
    } else {
        lassign [at $name/D0] x0 yc
        set x1 [lindex [at $name/S1] 0]
        set gates {}
        for {set j 0} {$j < $nf} {incr j} { lappend gates [at $name/G$j] }
    }
    set p [expr {$x1 - $x0}]
    set hl [expr {$w / 2.0 - 0.03}]
    if {$nf == 1} {
        set ye $yc; set yo $yc
    } else {
        set dy [expr {min(1.0, $hl - 0.35)}]
        set ye [expr {$yc + $dy}]; set yo [expr {$yc - $dy}]
    }
    set xL [expr {$bx0 - 0.8}]
    set xR [expr {$bx1 + 0.8}]
    set xB [expr {$bx1 + 1.6}]
    # metal3 bars, then the via2 on each strip
    set xe1 $x0; set xo0 [expr {$x0 + $p}]; set xo1 $xo0
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [expr {$x0 + $i * $p}]
        if {$i % 2 == 0} { set xe1 $xs } else { set xo1 $xs }
    }
    # (0.8 um wide where there are several fingers to gather)
    set hb [expr {$nf == 1 ? 0.2 : 0.4}]
    rect metal3 [expr {$xL - 0.25}] [expr {$ye - $hb}] [expr {$xe1 + 0.2}] [expr {$ye + $hb}]
    rect metal3 [expr {$xo0 - 0.2}] [expr {$yo - $hb}] [expr {$xR + 0.25}] [expr {$yo + $hb}]
    set csa_ebar($name) [list $x0 $xe1 $ye]
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [expr {$x0 + $i * $p}]
        set y [expr {$i % 2 == 0 ? $ye : $yo}]
        rect via2 [expr {$xs - 0.1}] [expr {$y - 0.15}] [expr {$xs + 0.1}] [expr {$y + 0.15}]
    }
    csa_stack $xL $ye 3 4
    csa_drop $even $xL $ye
    csa_stack $xR $yo 3 4
    csa_drop $odd $xR $yo
    # gate: metal1 across the pads, metal2 up from the first pad over the ring
    lassign [lindex $gates 0] xg yg
    if {$nf > 1} {
        set xgl [lindex [lindex $gates end] 0]
        rect metal1 [expr {$xg - 0.2}] [expr {$yg - 0.105}] [expr {$xgl + 0.2}] [expr {$yg + 0.105}]
    }
    # each gate's metal2 pads (top and bottom) lengthened 0.6 um outwards: alone they are under
    # the metal2 minimum area
    foreach g $gates {
        lassign $g x y
        set y2 [expr {2 * $yc - $y}]
        rect metal2 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$y + 0.6}]
        rect metal2 [expr {$x - 0.115}] [expr {$y2 - 0.6}] [expr {$x + 0.115}] $y2
    }
    set yx [expr {$by1 + 0.5}]
    rect metal2 [expr {$xg - 0.115}] $yg [expr {$xg + 0.115}] $yx
    csa_stack $xg $yx 2 4
    csa_drop $gate $xg $yx
    # body: the ring's bottom side, out to the right
    lassign [at $name/B] xb yb
    rect metal1 $xb [expr {$yb - 0.08}] [expr {$xB + 0.25}] [expr {$yb + 0.08}]
    csa_stack $xB $yb 1 4
    csa_drop $body $xB $yb
    return $bx1
}

# ---------------------------------------------------------------- MIM capacitor
# A cap_cmim unit of side s, left edge of its metal5 plate at xl. dir 1: the plate's top edge at y,
# both plates leave upwards; dir -1: its bottom edge at y, both leave downwards. The top plate
# leaves on a TopMetal1 strap to a metal5 island beyond the bottom plate (TopVia1 there, via4
# beside it), the bottom plate on a metal5 tab at its left side (via4 held 0.81 um and more from
# the MIM). dir 0: no connection (a unit joined to its neighbours by csa_bridge).
# Returns the plate's box.
proc csa_cap {name s xl y top bot {dir 1}} {
    box values $xl 0 $xl 0
    magic::gencell sg13g2::cap_cmim $name w $s l $s
    set bb [csa_bbox $name]
    set h [expr {[lindex $bb 3] - [lindex $bb 1]}]
    set bb [csa_moveto $name $xl [expr {$dir == 1 ? $y - $h : $y}]]
    if {$dir == 0} { return $bb }
    lassign [at $name/C1] cx cy
    set hp [expr {$s / 2.0 + 0.6}]
    set yp [expr {$cy + $dir * $hp}]
    # top plate
    rect metal6 [expr {$cx - 0.82}] $cy [expr {$cx + 0.82}] [expr {$yp + $dir * 2.9}]
    rect metal5 [expr {$cx - 0.82}] [expr {$yp + $dir * 0.6}] [expr {$cx + 0.82}] [expr {$yp + $dir * 2.9}]
    rect via5 [expr {$cx - 0.31}] [expr {$yp + $dir * 1.8}] [expr {$cx + 0.31}] [expr {$yp + $dir * 2.42}]
    set yv [expr {$yp + $dir * 1.0}]
    if {$top eq "cal"} {
        # the calibration input's pin sits on Ccal's own top plate strap: a track to the cell's
        # edge would add its capacitance to ground to what a meter at the pin reads as injected
        pin cal metal6 [expr {$cx - 0.82}] [expr {$yp + $dir * 2.4}] [expr {$cx + 0.82}] [expr {$yp + $dir * 2.9}]
    } else {
        csa_stack $cx $yv 4 5
        csa_drop $top $cx $yv
    }
    # bottom plate
    set xt [expr {$cx - $hp + 0.4}]
    rect metal5 [expr {$cx - $hp}] [expr {$yp - $dir * 0.1}] [expr {$cx - $hp + 0.8}] [expr {$yp + $dir * 2.0}]
    set yv [expr {$yp + $dir * 1.4}]
    csa_stack $xt $yv 4 5
    csa_drop $bot $xt $yv
    return $bb
}

# join two neighbouring units' plates (boxes a, b; horizontal or vertical neighbours): the bottom
# plates on a 4 um metal5 bridge, the top plates on a 2 um TopMetal1 bridge across the gap
proc csa_bridge {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    if {$bx0 > $ax1} {
        set yc [expr {($ay0 + $ay1) / 2.0}]
        rect metal5 $ax1 [expr {$yc - 2.0}] $bx0 [expr {$yc + 2.0}]
        rect metal6 [expr {$ax1 - 0.9}] [expr {$yc - 1.0}] [expr {$bx0 + 0.9}] [expr {$yc + 1.0}]
    } else {
        set xc [expr {($ax0 + $ax1) / 2.0}]
        rect metal5 [expr {$xc - 2.0}] $ay1 [expr {$xc + 2.0}] $by0
        rect metal6 [expr {$xc - 1.0}] [expr {$ay1 - 0.9}] [expr {$xc + 1.0}] [expr {$by0 + 0.9}]
    }
}

# ---------------------------------------------------------------- rhigh units
# an rhigh unit (w 0.5, l 38.5: the 125 kOhm unit) with its bottom at yb;
# returns {bottom-head top-head}
proc csa_res {name xl yb} {
    box values $xl $yb $xl $yb
    magic::gencell sg13g2::rhigh $name w 0.5 l 38.5 bar 0 guard 0 vias 0
    set b [at $name/R2]
    set t [at $name/R1]
    # metal1 pads over the heads (the generator's are under the metal1 minimum area)
    csa_sq metal1 {*}$b 0.25
    csa_sq metal1 {*}$t 0.25
    return [list $b $t]
}

# join two heads on the same row: up (dir 1) or down (dir -1) by lvl on metal1, across on metal2
proc csa_jump {a b dir lvl} {
    lassign $a xa ya
    lassign $b xb yb
    set y [expr {$ya + $dir * $lvl}]
    rect metal1 [expr {$xa - 0.15}] $ya [expr {$xa + 0.15}] $y
    rect metal1 [expr {$xb - 0.15}] $yb [expr {$xb + 0.15}] $y
    rect metal2 $xa [expr {$y - 0.15}] $xb [expr {$y + 0.15}]
    csa_stack $xa $y 1 2
    csa_stack $xb $y 1 2
}

# join two adjacent heads directly on metal1
proc csa_join1 {a b} {
    lassign $a xa ya
    lassign $b xb yb
    rect metal1 [expr {$xa - 0.25}] [expr {$ya - 0.25}] [expr {$xb + 0.25}] [expr {$yb + 0.25}]
}

# a head to its track: straight down
proc csa_head_drop {net a} {
    lassign $a x y
    csa_stack $x $y 1 4
    csa_drop $net $x $y
}

proc draw_csa {} {
    global csa_drops csa_tracks csa_ytop csa_x_dc1 csa_x_row csa_ebar
    set csa_drops {}
    set ytop 24.0

    # ---------------- load-bias filter (XRF1-8 in series) and the gate RC resistors XDR1/XDR2
    set h {}
    for {set i 0} {$i < 8} {incr i} {
        lappend h [csa_res xrf[expr {$i + 1}] [expr {2.0 + $i * 1.8}] $ytop]
    }
    # unit k's far end joins unit k+1: tops after odd units, bottoms after even ones
    for {set i 0} {$i < 7} {incr i} {
        set side [expr {$i % 2 == 0 ? 1 : 0}]
        csa_join1 [lindex $h $i $side] [lindex $h [expr {$i + 1}] $side]
    }
    csa_head_drop vbp [lindex $h 0 0]
    csa_head_drop vbpf [lindex $h 7 0]
    foreach {name xr a b} {xdr1 18.2 rst rstf xdr2 21.8 rstb rstbf} {
        lassign [csa_res $name $xr $ytop] hb ht
        csa_head_drop $a $hb
        # the top end leaves sideways, 1 um clear of the unit, and falls to the channel
        lassign $ht x y
        set xs [expr {$x + 1.0}]
        csa_stack $x $y 1 2
        rect metal2 $x [expr {$y - 0.15}] $xs [expr {$y + 0.15}]
        csa_stack $xs $y 2 4
        csa_drop $b $xs $y
    }

    # ---------------- Rf / Rpz array: dummy, R1 P1 R2 P2 ... R8 P8, dummy
    set names {}
    lappend names rdum0
    for {set k 1} {$k <= 8} {incr k} { lappend names xr$k xpz$k }
    lappend names rdum1
    set h {}
    for {set c 0} {$c < 18} {incr c} {
        lappend h [csa_res [lindex $names $c] [expr {27.0 + $c * 1.8}] $ytop]
    }
    # Rf: columns 1, 3, ... 15; Rpz: columns 2, 4, ... 16. Joins: unit k to k+1 at the top for
    # odd k, at the bottom for even k; Rf's on metal2 1 um from the heads, Rpz's 2.5 um.
    for {set k 1} {$k < 8} {incr k} {
        set side [expr {$k % 2 == 1 ? 1 : 0}]
        set dir [expr {$side == 1 ? 1 : -1}]
        set cr [expr {2 * $k - 1}]
        set cp [expr {2 * $k}]
        csa_jump [lindex $h $cr $side] [lindex $h [expr {$cr + 2}] $side] $dir 1.0
        csa_jump [lindex $h $cp $side] [lindex $h [expr {$cp + 2}] $side] $dir 2.5
    }
    # x feeds R1 and P1 side by side; R8 ends on the input, P8 on si
    csa_join1 [lindex $h 1 0] [lindex $h 2 0]
    csa_head_drop x [lindex $h 1 0]
    csa_head_drop in [lindex $h 15 0]
    csa_head_drop si [lindex $h 16 0]
    # dummies: both ends on vss
    foreach c {0 17} {
        lassign [lindex $h $c] hb ht
        csa_stack {*}$ht 1 2
        rect metal2 [expr {[lindex $hb 0] - 0.15}] [lindex $hb 1] [expr {[lindex $hb 0] + 0.15}] [lindex $ht 1]
        csa_head_drop vss $hb
    }

    # ---------------- Q1: eight npn13G2 units, 4 + 4 about a central gap (17.1 um pitch there)
    # that carries the wide straps: the base bar up to the input's pin and the emitters up to
    # vss's, both at the cell's top edge, so neither the detector's current nor the emitters' runs
    # through the channel (its 0.4 um tracks would add tens of ohms to rbb + re)
    set oy 28.0
    set ox {}
    for {set i 0} {$i < 8} {incr i} {
        set cx [expr {66.28 + $i * 7.4 + ($i >= 4 ? 9.7 : 0.0)}]
        box values [expr {$cx - 3.28}] [expr {$oy - 3.26}] [expr {$cx - 3.28}] [expr {$oy - 3.26}]
        getcell npn13G2
    }
    for {set i 0} {$i < 8} {incr i} {
        lappend ox [lindex [at npn13G2_$i/E] 0]
    }
    set oy [lindex [at npn13G2_0/E] 1]
    set xa [lindex $ox 0]
    set xz [lindex $ox 7]
    foreach x $ox {
        # collector up, base down, both on metal1
        rect metal1 [expr {$x - 0.2}] [expr {$oy + 1.05}] [expr {$x + 0.2}] [expr {$oy + 4.3}]
        rect metal1 [expr {$x - 0.2}] [expr {$oy - 4.2}] [expr {$x + 0.2}] [expr {$oy - 1.05}]
    }
    rect metal1 [expr {$xa - 0.5}] [expr {$oy + 3.9}] [expr {$xz + 0.5}] [expr {$oy + 4.3}]
    # the base bar: 1 um wide, so that the outer units see under 1 ohm more than the inner ones
    rect metal1 [expr {$xa - 0.5}] [expr {$oy - 4.4}] [expr {$xz + 0.5}] [expr {$oy - 3.4}]
    # emitters on one metal2 bar and one metal3 bar above it (via2 over each emitter)
    rect metal2 [expr {$xa - 0.9}] [expr {$oy - 0.6}] [expr {$xz + 0.9}] [expr {$oy + 0.6}]
    rect metal3 [expr {$xa - 0.9}] [expr {$oy - 0.6}] [expr {$xz + 0.9}] [expr {$oy + 0.6}]
    foreach x $ox {
        rect via2 [expr {$x - 0.7}] [expr {$oy - 0.45}] [expr {$x + 0.7}] [expr {$oy + 0.45}]
    }
    # substrate tap strip under the row (vss)
    rect psd [expr {$xa - 3.0}] [expr {$oy - 6.4}] [expr {$xz + 3.0}] [expr {$oy - 5.4}]
    rect psc [expr {$xa - 2.8}] [expr {$oy - 6.2}] [expr {$xz + 2.8}] [expr {$oy - 5.6}]
    rect metal1 [expr {$xa - 3.0}] [expr {$oy - 6.4}] [expr {$xz + 3.0}] [expr {$oy - 5.4}]
    set xm [expr {([lindex $ox 3] + [lindex $ox 4]) / 2.0}]
    set ytopedge 66.0
    # emitters: a 3 um metal3 strap up to vss's pin; one drop to the channel for the rest of vss
    rect metal3 [expr {$xm - 3.5}] [expr {$oy - 0.6}] [expr {$xm - 0.5}] $ytopedge
    pin vss metal3 [expr {$xm - 3.5}] [expr {$ytopedge - 0.5}] [expr {$xm - 0.5}] $ytopedge
    csa_stack [expr {$xm - 2.0}] $oy 3 4
    csa_stack [expr {$xm - 2.0}] [expr {$oy - 5.9}] 1 4
    csa_drop vss [expr {$xm - 2.0}] $oy
    # base: via arrays up to a 3 um metal4 strap to the input's pin; one drop to the channel for
    # Rf, Cf, Ccal and the reset switches
    set x0 [expr {$xm + 0.5}]
    set x1 [expr {$xm + 3.5}]
    foreach l {metal1 metal2 metal3} { rect $l $x0 [expr {$oy - 4.4}] $x1 [expr {$oy - 3.4}] }
    foreach l {via1 via2 via3} { rect $l [expr {$x0 + 0.1}] [expr {$oy - 4.3}] [expr {$x1 - 0.1}] [expr {$oy - 3.5}] }
    rect metal4 $x0 [expr {$oy - 4.4}] $x1 $ytopedge
    pin in metal4 $x0 [expr {$ytopedge - 0.5}] $x1 $ytopedge
    csa_drop in [expr {$xm + 2.0}] [expr {$oy - 3.9}]
    # collectors: one drop to the channel
    csa_stack [expr {$xm - 4.5}] [expr {$oy + 4.1}] 1 4
    csa_drop n1 [expr {$xm - 4.5}] [expr {$oy + 4.1}]

    # ---------------- below the channel: XDC1 under the filter, then the matched MIM row under the
    # Rf/Rpz array (dummy, Cd, Cf, Ccal, dummy: Cf and Ccal, both on the input, side by side)
    set yb -2.0
    set yc [expr {$yb - 3.0}]
    csa_cap xdc1 25.6 $csa_x_dc1 $yc rstf vss 1
    set x $csa_x_row
    foreach {name top bot} {cdum0 vss vss xcd x si xcf1 x in xcc cal in cdum1 vss vss} {
        csa_cap $name 8.12 $x $yc $top $bot 1
        set x [expr {$x + 10.32}]
    }

    # ---------------- MOS devices, the input's switches first (under Q1)
    set x [expr {$x + 3.0}]
    set x0mos $x
    set ymin $yb
    foreach {name type w l nf even odd gate body} {
        xmr   sg13_hv_nmos 10 0.45 1  x    in   rstf      vss
        xmrp  sg13_hv_pmos 10 0.45 1  in   x    rstbf     vdda
        xmrc  sg13_hv_nmos 20 0.45 1  n1   in   rst       vss
        xmrcp sg13_hv_pmos 24 0.45 1  in   n1   rstb      n1
        xmc   sg13_hv_nmos 4  0.45 5  n1   x    vcasc     vss
        xmcl  sg13_hv_pmos 1  1    1  vss  n1   vcasc     n1
        xmb   sg13_hv_pmos 10 1    20 vdda n1   vbpf      vdda
        xmp   sg13_hv_pmos 10 1    5  vdda x    vbpf      vdda
        xmbyp sg13_hv_pmos 10 0.45 1  vbpf vbp  rstb      vdda
        xmbyn sg13_hv_nmos 10 0.45 1  vbpf vbp  rst       vss
        xmsbn sg13_hv_nmos 1  0.45 1  vbpf vbp  blr_fast  vss
        xmsbp sg13_hv_pmos 1  0.45 1  vbpf vbp  blr_fastb vdda
    } {
        set xr [csa_mos $name $type $w $l $nf $x $yb $even $odd $gate $body]
        set ymin [expr {min($ymin, [lindex [csa_bbox $name] 1])}]
        set x [expr {$xr + 3.4}]
    }

    # ---------------- the load's and the bleed's sources (250 uA): their even bars doubled in
    # metal4 (via3 along them), three 1 um metal4 straps each down to a metal4 bus under the two
    # devices, and a 3 um strap from the bus to vdda's pin at the cell's bottom edge
    set ybot [lindex [csa_bbox xdc1] 1]
    set bm [csa_bbox xmb]
    set bp [csa_bbox xmp]
    set yb0 [expr {[lindex $bm 1] - 1.8}]
    set yb1 [expr {[lindex $bm 1] - 0.3}]
    foreach name {xmb xmp} {
        lassign $csa_ebar($name) x0 x1 y
        rect metal4 [expr {$x0 - 0.3}] [expr {$y - 0.4}] [expr {$x1 + 0.3}] [expr {$y + 0.4}]
        rect via3 [expr {$x0 - 0.2}] [expr {$y - 0.3}] [expr {$x1 + 0.2}] [expr {$y + 0.3}]
        foreach f {0.0 0.5 1.0} {
            set xs [expr {$x0 + $f * ($x1 - $x0)}]
            rect metal4 [expr {$xs - 0.5}] $yb0 [expr {$xs + 0.5}] $y
        }
    }
    rect metal4 [expr {[lindex $csa_ebar(xmb) 0] - 0.5}] $yb0 [expr {[lindex $csa_ebar(xmp) 1] + 0.5}] $yb1
    set xv [expr {([lindex $bm 0] + [lindex $bm 2]) / 2.0}]
    rect metal4 [expr {$xv - 1.5}] $ybot [expr {$xv + 1.5}] $yb1
    pin vdda metal4 [expr {$xv - 1.5}] $ybot [expr {$xv + 1.5}] [expr {$ybot + 0.5}]

    # ---------------- right of Q1, above the channel: XCF's four units as a 2 x 2 block (plates
    # bridged, one connection), then XDC2; both connect downwards
    set x0 [expr {$xz + 7.0}]
    set y0 [expr {$csa_ytop + 4.5}]
    set g 2.0
    set p [expr {18.15 + 1.2 + $g}]
    set ba [csa_cap xcfa 18.15 $x0 $y0 vdda vbpf -1]
    set bb [csa_cap xcfb 18.15 [expr {$x0 + $p}] $y0 vdda vbpf 0]
    set bc [csa_cap xcfc 18.15 $x0 [expr {$y0 + $p}] vdda vbpf 0]
    set bd [csa_cap xcfd 18.15 [expr {$x0 + $p}] [expr {$y0 + $p}] vdda vbpf 0]
    csa_bridge $ba $bb
    csa_bridge $ba $bc
    csa_bridge $bb $bd
    csa_cap xdc2 25.6 [expr {[lindex $bb 2] + 3.0}] $y0 rstbf vss -1

    # ---------------- the channel: drops, tracks, ports
    set lo {}; set hi {}
    foreach d $csa_drops {
        lassign $d net x y
        set yt [csa_track $net]
        if {$y > $yt} {
            # from above: metal4 down to just over the channel, metal2 across the channel
            rect metal4 [expr {$x - 0.15}] $csa_ytop [expr {$x + 0.15}] $y
            csa_stack $x $csa_ytop 2 4
            rect metal2 [expr {$x - 0.15}] $yt [expr {$x + 0.15}] $csa_ytop
            csa_stack $x $yt 2 3
        } else {
            # from below: metal4 all the way up
            rect metal4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $yt
            csa_stack $x $yt 3 4
        }
        if {![dict exists $lo $net] || $x < [dict get $lo $net]} { dict set lo $net $x }
        if {![dict exists $hi $net] || $x > [dict get $hi $net]} { dict set hi $net $x }
    }
    foreach net [dict keys $lo] {
        set yt [csa_track $net]
        rect metal3 [expr {[dict get $lo $net] - 0.25}] [expr {$yt - 0.2}] [expr {[dict get $hi $net] + 0.25}] [expr {$yt + 0.2}]
    }
    # drops of different nets must not meet (from above: metal2 in the channel; from below: metal4)
    set n [llength $csa_drops]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $csa_drops $i] na xa ya
        set ta [csa_track $na]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $csa_drops $j] nb xb yb
            if {$na eq $nb || abs($xa - $xb) >= 0.75 || ($ya > $ta) != ($yb > [csa_track $nb])} continue
            set tb [csa_track $nb]
            if {max($ya, $ta) + 0.5 > min($yb, $tb) && max($yb, $tb) + 0.5 > min($ya, $ta)} {
                error "csa: drops of $na ($xa, $ya) and $nb ($xb, $yb) meet"
            }
        }
    }
    # the other ports: each one's track runs on to the cell's left edge, where its pin sits
    foreach net {x si rst rstb vbp vcasc blr_fast blr_fastb} {
        set yt [csa_track $net]
        set x0 $csa_x_dc1
        rect metal3 $x0 [expr {$yt - 0.2}] [dict get $lo $net] [expr {$yt + 0.2}]
        pin $net metal3 $x0 [expr {$yt - 0.2}] [expr {$x0 + 0.5}] [expr {$yt + 0.2}]
    }
}

# ================================================================ shaper
# shaper: the CR-RC shaper with its baseline holder (circuits/shaper.spice), drawn by draw_shaper.
#
# Floorplan (um), bottom to top, one row of devices of one kind each:
#   three rows of cap_cmim (XCB1's nine units, XCINT's eleven, then the small caps)
#   the npn13G2 row (the Vbe stack, stage 3's sixteen, stage 2's pair, the CB input)
#   the resistor bank (every rppd and the rhigh chain, as straight series segments)
#   the NMOS row, the wide NMOS, XMTS alone (250 um long), the PMOS row, the wide PMOS
# Wiring: every row has a routing channel above it (and, where pins leave downwards, one below)
# of horizontal metal4 tracks, one a net. A pin reaches its net's track on a vertical metal3 drop
# (devices use metal1/metal2, the MIM plates metal5/TopMetal1, so metal3 and metal4 cross them);
# the tracks of one net meet on its vertical metal3 spine right of the rows, where the ports are.
# Light nodes: the rows end at the spines with c1, si, sn/sp and d2a/d2b at their right ends, so
# their tracks are short; in the channels and among the spines they are kept apart by AC-quiet
# nets, so no output couples back to si or c1 and no stage's output to its own input.
# Matching:
#   - stage 3: Q3A1-8 and Q3B1-8 interleaved A B A B ... in one row, same orientation.
#   - stage 2: Q2A and Q2B side by side; their loads XRL2A/B side by side, as are XRL3A/B and
#     Rdeg3 (XRDG3A/B), all in one bank of the same orientation.
#   - the vb1 mirror XMB31-310 in one row beside its diode XMB2; each OTA's pair and mirror
#     side by side.

# ---------------------------------------------------------------- channels, tracks, spines
# a channel: base y and direction (1: tracks stack upwards from base, -1: downwards)
proc shaper_channel {ch base dir {cap 1000}} {
    global shaper_ch shaper_rown
    set shaper_ch($ch$shaper_rown) [list $base $dir 0 $cap]
}

# the y of net's track in channel ch (made on first use); x widens the track's extent
proc shaper_track {ch net x} {
    global shaper_ch shaper_ty shaper_tx shaper_tx2 shaper_keys shaper_rown
    set ch $ch$shaper_rown
    set key "$ch $net"
    if {![info exists shaper_ty($key)]} {
        lassign $shaper_ch($ch) base dir k cap
        if {$k >= $cap} { error "shaper: channel $ch full at $net" }
        set shaper_ty($key) [expr {$base + $dir * (0.4 + 1.0 * $k)}]
        set shaper_ch($ch) [list $base $dir [expr {$k + 1}] $cap]
        set shaper_tx($key) $x
        set shaper_tx2($key) [expr {$x < 1e9 ? $x : -1e9}]
        lappend shaper_keys $key
    }
    if {$x < $shaper_tx($key)} { set shaper_tx($key) $x }
    if {$x > $shaper_tx2($key) && $x < 1e9} { set shaper_tx2($key) $x }
    return $shaper_ty($key)
}

# tracks made in a given order before the row's pins: the light nodes apart, with AC-quiet nets
# (vss, vdda, the filtered vb1, c1ref and vint, the diode node qb) between them as shields; a
# track that no pin uses (a shield only) spans the channel's other tracks
proc shaper_order {ch nets} {
    foreach net $nets { shaper_track $ch $net 1e9 }
}

# the far edge of a channel (after its last track)
proc shaper_chend {ch} {
    global shaper_ch shaper_rown
    lassign $shaper_ch($ch$shaper_rown) base dir k cap
    return [expr {$base + $dir * (1.0 * $k + 0.6)}]
}

# a metal3 drop from a via2 at (x, y) to net's track in ch, via3 onto the track
proc shaper_drop {x y ch net} {
    set ty [shaper_track $ch $net $x]
    rect metal3 [expr {$x-0.1}] [expr {min($y,$ty)-0.15}] [expr {$x+0.1}] [expr {max($y,$ty)+0.15}]
    rect via3 [expr {$x-0.1}] [expr {$ty-0.1}] [expr {$x+0.1}] [expr {$ty+0.1}]
}

proc shaper_sq {layer x y h} {
    rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}

# metal1 at (x, y) up to a metal3 drop: via1, a metal2 pad, via2
proc shaper_m1m3 {x y} {
    shaper_sq metal1 $x $y 0.21
    shaper_sq via1 $x $y 0.13
    shaper_sq metal2 $x $y 0.21
    shaper_sq via2 $x $y 0.1
}

proc shaper_bbox {name} {
    select cell $name
    return [box values]
}

# ---------------------------------------------------------------- devices
# Each device is placed at the row's cursor; its pins are noted (shaper_pend) and drawn to their
# tracks once the row is complete and its channels are known (shaper_endrow).
proc shaper_place {bb gap} {
    global shaper_x shaper_right shaper_rowbb
    set shaper_x [expr {[lindex $bb 2] + $gap}]
    set shaper_right [expr {max($shaper_right, [lindex $bb 2])}]
    lappend shaper_rowbb $bb
}

# hv MOS, one finger, its own guard ring (the body tap); D, G (top contact) and S rise to the
# channel above, the ring falls to the body's track in the channel below
proc shaper_mos {kind name w l d g s} {
    global shaper_x shaper_y shaper_pend
    box values $shaper_x $shaper_y $shaper_x $shaper_y
    magic::gencell sg13g2::sg13_hv_${kind}mos $name w $w l $l nf 1 guard 1
    shaper_place [shaper_bbox $name] 2.8
    # the generator's metal2 pads of short or narrow devices are under Metal2's minimum area:
    # the gate's grow away from the channel (over the ring), the source's and drain's outwards
    lassign [at $name/G] gx gy
    lassign [at $name/S] sx sy
    set gb [expr {2 * $sy - $gy}]
    rect metal2 [expr {$gx-0.115}] [expr {$gy-0.145}] [expr {$gx+0.115}] [expr {$gy+0.5}]
    rect metal2 [expr {$gx-0.115}] [expr {$gb-0.5}] [expr {$gx+0.115}] [expr {$gb+0.145}]
    foreach {lab net} [list D $d G $g S $s] {
        lassign [at $name/$lab] px py
        if {$lab ne "G"} {
            set o [expr {$px < $gx ? -0.3 : 0.3}]
            rect metal2 [expr {$px-0.1*($o/0.3)}] [expr {$py-0.195}] [expr {$px+$o}] [expr {$py+0.195}]
        }
        shaper_sq via2 $px $py 0.1
        lappend shaper_pend [list up $px $py $net]
    }
    set body [expr {$kind eq "n" ? "vss" : "vdda"}]
    lassign [at $name/B] bx by
    rect metal1 [expr {$bx-0.15}] [expr {$by-0.9}] [expr {$bx+0.15}] [expr {$by+0.05}]
    set vy [expr {$by-0.65}]
    shaper_m1m3 $bx $vy
    lappend shaper_pend [list down $bx $vy $body]
}

# npn13G2 (the kit's cell, Nx=1): C, B and E rise to the channel above on three drops
proc shaper_npn {c b e} {
    global shaper_x shaper_y shaper_npn shaper_pend
    box values $shaper_x $shaper_y $shaper_x $shaper_y
    getcell npn13G2
    set name npn13G2_$shaper_npn
    incr shaper_npn
    shaper_place [shaper_bbox $name] 1.0
    lassign [at $name/E] ex ey
    lassign [at $name/C] cxl cy
    lassign [at $name/B] bxl by
    # emitter: via2 on the cell's metal2 pad, drop at the left
    set x [expr {$ex-0.55}]
    shaper_sq via2 $x $ey 0.1
    lappend shaper_pend [list up $x $ey $e]
    # collector: via1 on the metal1 bar and a metal2 pad at the right, drop there
    set x [expr {$ex+0.55}]
    rect metal2 [expr {$ex+0.2}] [expr {$cy-0.12}] [expr {$ex+0.9}] [expr {$cy+0.12}]
    rect via1 [expr {$x-0.13}] [expr {$cy-0.12}] [expr {$x+0.13}] [expr {$cy+0.12}]
    shaper_sq via2 $x $cy 0.1
    lappend shaper_pend [list up $x $cy $c]
    # base: via1 on the metal1 bar and a metal2 pad in the middle, drop there (over the
    # emitter's metal2, between its drop and the collector's)
    rect metal2 [expr {$ex-0.35}] [expr {$by-0.12}] [expr {$ex+0.35}] [expr {$by+0.12}]
    rect via1 [expr {$ex-0.13}] [expr {$by-0.12}] [expr {$ex+0.13}] [expr {$by+0.12}]
    shaper_sq via2 $ex $by 0.1
    lappend shaper_pend [list up $ex $by $b]
}

# a poly resistor as n straight segments of length seg at pitch p, joined in series top and
# bottom alternately on metal1; the first segment's bottom is net a, the last's free end net b
proc shaper_res {type name w seg n a b p} {
    global shaper_x shaper_y
    set segs {}
    for {set i 0} {$i < $n} {incr i} {
        box values $shaper_x $shaper_y $shaper_x $shaper_y
        magic::gencell sg13g2::$type ${name}_$i w $w l $seg bar 0 guard 0 vias 0
        lappend segs ${name}_$i
        set x0 $shaper_x
        shaper_place [shaper_bbox ${name}_$i] 0
        set shaper_x [expr {$x0 + $p}]
    }
    set shaper_x [expr {$shaper_x + 1.5}]
    for {set i 0} {$i < $n - 1} {incr i} {
        set lab [expr {$i % 2 == 0 ? "R1" : "R2"}]
        lassign [at [lindex $segs $i]/$lab] x1 y1
        lassign [at [lindex $segs [expr {$i+1}]]/$lab] x2 y2
        rect metal1 [expr {$x1-0.2}] [expr {$y1-0.1}] [expr {$x2+0.2}] [expr {$y2+0.1}]
    }
    shaper_resend [lindex $segs 0]/R2 -1 $a
    set last [expr {$n - 1}]
    if {$last % 2 == 0} {
        shaper_resend [lindex $segs $last]/R1 1 $b
    } else {
        shaper_resend [lindex $segs $last]/R2 -1 $b
    }
}

# a resistor's free end: metal1 out of the head by 0.55 um, up to metal3, drop to the channel
proc shaper_resend {pin dir net} {
    global shaper_pend
    lassign [at $pin] x y
    set vy [expr {$y + $dir * 0.55}]
    rect metal1 [expr {$x-0.15}] $y [expr {$x+0.15}] [expr {$vy + $dir * 0.21}]
    shaper_m1m3 $x $vy
    lappend shaper_pend [list [expr {$dir > 0 ? "up" : "down"}] $x $vy $net]
}

# cap_cmim: the top plate (C1) rises on TopMetal1 to its track (TopVia1, Via4), the bottom plate
# (C2) falls on metal5 to its track (Via4)
proc shaper_cap {name w l top bot} {
    global shaper_x shaper_y shaper_pend
    box values $shaper_x $shaper_y $shaper_x $shaper_y
    magic::gencell sg13g2::cap_cmim $name w $w l $l
    set bb [shaper_bbox $name]
    shaper_place $bb 2.0
    lassign $bb x0 y0 x1 y1
    set cx [expr {($x0 + $x1) / 2.0}]
    lappend shaper_pend [list capt $cx $y1 $top] [list capb $cx $y0 $bot]
}

# start a row: a channel of nd tracks below it, then the row
proc shaper_row {nd {x0 2.0} {order {}}} {
    global shaper_x shaper_y shaper_top shaper_rowbb shaper_pend shaper_rown
    incr shaper_rown
    set shaper_x $x0
    set shaper_rowbb {}
    set shaper_pend {}
    set shaper_y [expr {$shaper_top + 3.0 + 1.0 * $nd}]
    shaper_channel down [expr {$shaper_y - 1.5}] -1 $nd
    shaper_order down $order
}

# end a row: the channel above starts 1.2 um over its top; draw every noted pin to its track
proc shaper_endrow {{order {}}} {
    global shaper_top shaper_rowbb shaper_pend shaper_rown
    set t -1e9
    set r -1e9
    foreach bb $shaper_rowbb {
        set t [expr {max($t, [lindex $bb 3])}]
        set r [expr {max($r, [lindex $bb 2])}]
    }
    puts "shaper: row $shaper_rown from [lindex $shaper_rowbb 0 0] to $r"
    shaper_channel up [expr {$t + 1.2}] 1
    shaper_order up $order
    foreach p $shaper_pend {
        lassign $p kind x y net
        switch $kind {
            up - down { shaper_drop $x $y $kind $net }
            capt {
                set ty [shaper_track up $net [expr {$x - 0.6}]]
                rect metal6 [expr {$x-1.0}] [expr {$y-1.6}] [expr {$x+1.0}] [expr {$ty+1.0}]
                shaper_sq metal5 $x $ty 0.6
                shaper_sq via5 $x $ty 0.5
                shaper_sq via4 $x $ty 0.1
            }
            capb {
                set ty [shaper_track down $net [expr {$x - 0.6}]]
                rect metal5 [expr {$x-0.5}] [expr {$ty-0.5}] [expr {$x+0.5}] [expr {$y+0.3}]
                shaper_sq via4 $x $ty 0.1
            }
        }
    }
    set shaper_top [shaper_chend up]
}

# ---------------------------------------------------------------- the block
proc draw_shaper {} {
    global shaper_x shaper_y shaper_top shaper_npn shaper_right shaper_keys shaper_ty shaper_tx
    global shaper_rown shaper_tx2
    set shaper_keys {}
    set shaper_rown 0
    set shaper_npn 0
    set shaper_right 0
    set shaper_top 0.0

    # --- caps. The generator draws at most 30 um a side: Cb (81 x 81 um) as nine 27 um units,
    # Cint (77 x 77 um) as eleven 22 x 24.5 um units, each the same total area (LVS merges
    # parallel units by area)
    shaper_row 1
    for {set i 1} {$i <= 9} {incr i} { shaper_cap XCB1_$i 27 27 vb1 vss }
    shaper_endrow
    shaper_row 1
    for {set i 1} {$i <= 11} {incr i} { shaper_cap XCINT_$i 22 24.5 vint vss }
    shaper_endrow
    # Rows of signal devices end at the right, where the spines are, with the nodes that must stay
    # light (c1, si, sp/sn, d2a/d2b, the servo's and the delay's nodes) at their right ends: each
    # row's start x is set so that it ends at 277.2 um, the edge of Cint's row.
    # the small caps: c1's Cd1 nearest the spines
    shaper_row 5 183.9 {c1 vss sn c1ref sp}
    shaper_cap XCREF 25.6 25.6 vdda c1ref
    shaper_cap XCBF 18 18 bfg vss
    shaper_cap XPD5 10.6 10.6 pdy vss
    shaper_cap XCL3A 5.5 5.5 vdda sn
    shaper_cap XCL3B 5.5 5.5 vdda sp
    shaper_cap XCD1 2 2 vdda c1
    shaper_endrow

    # --- npn row (C B E): the Vbe stack of ten, stage 3's sixteen interleaved A B A B ..., stage
    # 2's pair side by side beside them, the CB input last
    shaper_row 0 58.9
    for {set i 1} {$i <= 10} {incr i} { shaper_npn qb qb vss }
    for {set i 1} {$i <= 8} {incr i} {
        shaper_npn sn d2a e3a
        shaper_npn sp d2b e3b
    }
    shaper_npn d2a c1 e2a
    shaper_npn d2b c1ref e2b
    shaper_npn c1 vb1 si
    shaper_endrow {sn vdda sp vss d2a e3a qb e3b d2b c1ref e2b e2a c1 vb1 si}

    # --- resistor bank: straight segments under 46 um, one orientation; LVS merges each chain.
    # Loads side by side (RL3A/B, RL2A/B), Rdeg3 side by side. Each chain's light end last (right);
    # the bfg chain's ends away from sa (the servo's sink, whose charge reaches si).
    shaper_row 14 88.2 {blr_fast bfg vdda sa c1ref qb t3 e2a rdt si vss c1}
    shaper_res rppd XRA 0.5 [expr {785.0/18}] 18 vss sa 2.0
    shaper_res rppd XRREF 0.5 42.25 4 vdda c1ref 2.0
    shaper_res rppd XRB 1 42 1 qb vb1 2.5
    shaper_res rppd XRDG3A 1 41.9 1 t3 e3a 2.5
    shaper_res rppd XRDG3B 1 41.9 1 t3 e3b 2.5
    shaper_res rppd XRDG2 0.5 14.3 1 e2a e2b 2.0
    shaper_res rppd XRL3A 1 [expr {310.0/7}] 7 vdda sn 2.5
    shaper_res rppd XRL3B 1 [expr {310.0/7}] 7 vdda sp 2.5
    shaper_res rppd XRL2A 0.5 [expr {98.0/3}] 3 vdda d2a 2.0
    shaper_res rppd XRL2B 0.5 [expr {98.0/3}] 3 vdda d2b 2.0
    shaper_res rhigh XRBF 0.5 38.5 4 blr_fast bfg 2.0
    shaper_res rppd XRE 0.5 45.65 20 vss si 2.0
    shaper_res rppd XRD 0.5 45 12 rdt c1 2.0
    shaper_endrow {vb1 e2b vss d2a e3a qb e3b d2b vdda sn t3 sp}

    # --- NMOS row (D G S), body on vss through each ring
    shaper_row 1 94.35
    shaper_mos n XMB1 2 2 pb nb vss
    shaper_mos n XMREF 2 2 c1ref nb vss
    shaper_mos n XMT31 2 2 t3 nb vss
    shaper_mos n XMT32 2 2 t3 nb vss
    shaper_mos n XMT33 2 2 t3 nb vss
    shaper_mos n XMT34 2 2 t3 nb vss
    shaper_mos n XMTF1 2 2 tfs nb_blr vss
    shaper_mos n XMTF2 2 2 tfs nb_blr vss
    shaper_mos n XMTF3 2 2 tfs nb_blr vss
    shaper_mos n XMPB2 2 20 pbs nb_blr vss
    shaper_mos n XPD1 2 2 pdx nb vss
    shaper_mos n XPI1 0.45 0.45 pdxb pdx vss
    shaper_mos n XPI5 0.45 0.45 pdd pdyb vss
    shaper_mos n XPI3 0.45 0.45 pdyb pdy vss
    shaper_mos n XPD4 1 10 pdy nb vss
    shaper_mos n XMSW 4 0.45 tf bfg tfs
    shaper_mos n XMF1 4 4 df1 d2b tf
    shaper_mos n XMF2 4 4 vf d2a tf
    shaper_mos n XMGN 1 0.45 vint blr_fast vf
    shaper_mos n XMT2A1 2 2 e2a nb vss
    shaper_mos n XMT2A2 2 2 e2a nb vss
    shaper_mos n XMT2B1 2 2 e2b nb vss
    shaper_mos n XMT2B2 2 2 e2b nb vss
    shaper_mos n XMPB1 1 0.45 ds1 rst pbs
    shaper_mos n XPCE 1 0.45 c1 pdd si
    shaper_endrow {c1 vss si vint pdd ds1 vdda d2a qb d2b df1 vf tf e2a e2b}
    # the wide NMOS (the awake pair, the actuator) in a row of their own, so that the short
    # devices' drops beside them stay short
    shaper_row 1 254.0
    shaper_mos n XMS1 10 5 ds1 sn ts
    shaper_mos n XMS2 10 5 vint sp ts
    shaper_mos n XMA 8 2 si vint sa
    shaper_endrow {si vss sa vint ts ds1 vdda sp sn}
    # the awake OTA's tail, 250 um long, alone
    shaper_row 1 25.3
    shaper_mos n XMTS 0.5 250 ts nb_blr vss
    shaper_endrow

    # --- PMOS row (D G S), body on vdda through each ring; the vb1 mirror beside its diode
    shaper_row 1 91.05
    shaper_mos p XMB2 4 2 pb pb vdda
    for {set i 1} {$i <= 10} {incr i} { shaper_mos p XMB3$i 4 2 vb1 pb vdda }
    shaper_mos p XPD2 0.45 50 pdx vss vdda
    shaper_mos p XPI2 0.45 0.45 pdxb pdx vdda
    shaper_mos p XPVI 1 0.45 vint pdxb vdda
    shaper_mos p XPI6 0.45 0.45 pdd pdyb vdda
    shaper_mos p XPI4 0.45 0.45 pdyb pdy vdda
    shaper_mos p XPD3 1 0.45 pdy pdxb vdda
    shaper_mos p XMGP 1 0.45 vint blr_fastb vf
    shaper_mos p XMFU 1 0.45 df1 bfg vdda
    shaper_mos p XMFV 1 0.45 vf bfg vdda
    shaper_mos p XMS3 4 2 ds1 ds1 vdda
    shaper_mos p XMS4 4 2 vint ds1 vdda
    shaper_endrow {blr_fastb vdda vint ds1 pb vb1 vss pdx pdxb pdd pdyb pdy vf df1 bfg}
    # the wide PMOS (Rd's switch, the fast OTA's mirror) in a row of their own
    shaper_row 1 260.6
    shaper_mos p XPRD 10 0.45 rdt pdd vdda
    shaper_mos p XMF3 40 2 df1 df1 vdda
    shaper_mos p XMF4 40 2 vf df1 vdda
    shaper_endrow

    # --- spines: one vertical metal3 a net right of the rows, the ports at their tops
    set ports {si sp sn nb nb_blr rst blr_fast blr_fastb vdda vss}
    # the light nodes' spines nearest the rows, each between AC-quiet ones (t3 is common mode
    # to stage 3's pair)
    set nets {c1 vb1 si vss sa vint c1ref e2a e2b qb d2a e3a t3 e3b d2b vdda sn pb sp pdy ds1 rdt bfg df1 vf}
    foreach net $ports { if {[lsearch -exact $nets $net] < 0} { lappend nets $net } }
    foreach key $shaper_keys {
        set net [lindex $key 1]
        if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
    }
    foreach key $shaper_keys {
        if {$shaper_tx($key) < 1e9} continue
        set lo 1e9
        set hi -1e9
        foreach k2 $shaper_keys {
            if {[lindex $k2 0] ne [lindex $key 0] || $shaper_tx($k2) >= 1e9} continue
            set lo [expr {min($lo, $shaper_tx($k2))}]
            set hi [expr {max($hi, $shaper_tx2($k2))}]
        }
        set shaper_tx($key) $lo
        set shaper_tx2($key) $hi
    }
    set x0 [expr {$shaper_right + 3.0}]
    set ytop [expr {$shaper_top + 1.0}]
    set k 0
    foreach net $nets {
        set sx [expr {$x0 + 1.0 * $k}]
        incr k
        set keys {}
        foreach key $shaper_keys { if {[lindex $key 1] eq $net} { lappend keys $key } }
        if {[llength $keys] == 1 && [lsearch -exact $ports $net] < 0} {
            # one track only: it joins its drops and needs no spine
            set key [lindex $keys 0]
            set ty $shaper_ty($key)
            rect metal4 [expr {$shaper_tx($key)-0.15}] [expr {$ty-0.15}] [expr {$shaper_tx2($key)+0.15}] [expr {$ty+0.15}]
            incr k -1
            continue
        }
        set ys {}
        foreach key $keys {
            set ty $shaper_ty($key)
            lappend ys $ty
            rect metal4 [expr {$shaper_tx($key)-0.15}] [expr {$ty-0.15}] [expr {$sx+0.15}] [expr {$ty+0.15}]
            shaper_sq via3 $sx $ty 0.1
        }
        if {[llength $ys] == 0} { error "shaper: net $net has no track" }
        set y0 [tcl::mathfunc::min {*}$ys]
        set y1 [tcl::mathfunc::max {*}$ys]
        if {[lsearch -exact $ports $net] >= 0} {
            set y1 $ytop
            rect metal3 [expr {$sx-0.15}] [expr {$y0-0.15}] [expr {$sx+0.15}] $y1
            pin $net metal3 [expr {$sx-0.15}] [expr {$y1-1.0}] [expr {$sx+0.15}] $y1
        } elseif {[llength $ys] > 1} {
            rect metal3 [expr {$sx-0.15}] [expr {$y0-0.15}] [expr {$sx+0.15}] [expr {$y1+0.15}]
        }
    }
    puts "shaper: [llength $nets] nets, right edge of rows $shaper_right, top $ytop"
}

# ================================================================ comparator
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

# a guarded hv MOS with its box's lower-left corner at x y; returns its box
proc comparator_mos {name type w l nf x y {conn 1}} {
    box values $x $y $x $y
    magic::gencell sg13g2::sg13_hv_${type}mos $name w $w l $l nf $nf guard 1 conn_gates $conn \
        topc 1 botc 1 viagate 0
    select cell $name
    move to $x $y
    select cell $name
    return [box values]
}

# an rppd laid flat (rotated a quarter turn) with its box's lower-left corner at x y
proc comparator_rppd {name w l x y} {
    box values $x $y $x $y
    magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0 vias 0
    select cell $name
    rotate 90
    select cell $name
    move to $x $y
    select cell $name
    return [box values]
}

# a MIM capacitor with its box's lower-left corner at x y
proc comparator_cmim {name w l x y} {
    box values $x $y $x $y
    magic::gencell sg13g2::cap_cmim $name w $w l $l
    select cell $name
    move to $x $y
    select cell $name
    return [box values]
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

# a square via of one cut layer, 0.3 um, at x y
proc comparator_via {layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# a metal pad above the minimum area, 0.5 um square, at x y
proc comparator_pad {layer x y} {
    rect $layer [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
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
                        comparator_via via1 $tx $ty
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
                    comparator_via via4 $bx $tb
                    comparator_pad metal4 $bx $tb
                    comparator_via via3 $bx $tb
                    comparator_reach $c hi $nbot $bx
                    lappend obstacles [list $bx $tb $tb]
                    set tt [comparator_track $c hi $ntop]
                    set tx [expr {$cx + 1.5}]
                    rect metal6 [expr {$tx - 1.0}] [expr {$tt - 1.0}] [expr {$tx + 1.0}] $cy
                    rect via5 [expr {$tx - 0.5}] [expr {$tt - 0.5}] [expr {$tx + 0.5}] [expr {$tt + 0.5}]
                    comparator_via via4 $tx $tt
                    comparator_pad metal4 $tx $tt
                    comparator_via via3 $tx $tt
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
            comparator_via via1 $cx $ry
            comparator_pad metal2 $cx $ry
            comparator_via via2 $cx $ry
            comparator_pad metal3 $cx $ry
            comparator_via via3 $cx $ry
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
                comparator_via via3 $cx $ty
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

# ================================================================ the run
foreach cell $env(CELLS) {
    load $cell -silent
    box values 0 0 0 0
    draw_$cell
    select top cell
    gds write $cell.gds
}
} err]} {
    puts stderr "core.tcl: $err"
    exit 1
}
quit -noprompt
