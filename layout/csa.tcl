# goosefe core layout, csa: draw_csa and the helpers only it uses; sourced by core.tcl
# after common.tcl (at, rect, pin, sq, stack, moveto, bbox). Units: um.
# csa: the charge amplifier (circuits/csa.spice), drawn by draw_csa.
#
# Floorplan (um): a routing channel of horizontal metal3 tracks, one a net, along y = 1 .. 15;
# every device pin rises or falls to its net's track on a vertical drop: metal4 over the devices
# (they use metal1 to metal3, the MIM plates metal5/TopMetal1, so metal4 crosses them all); in
# the channel, drops from above run on metal2 and drops from below on metal4, so the two never
# meet. Ports: in and vss on wide straps from Q1's base and emitter bars to the cell's top edge,
# vdda on a wide strap from the load's source and the bleed's degeneration resistor to the bottom
# edge (so that no signal or supply current of note runs in the thin tracks), blr_fast and
# blr_fastb at their tracks' right ends on the cell's right edge, the others at their tracks' left
# ends on the left edge.
#   above the channel: the load-bias filter resistors and XDR1/XDR2, the Rf/Rpz array, Q1's row
#   above Q1's row, right of the input's strap: XCV (the cascode gate's decoupling MIM)
#   above the channel, right of Q1: XCF's four units (a bridged 2 x 2 block) and XDC2
#   below the channel: XDC1, the matched 100 fF MIM row, the MOS devices; under the bleed its
#   source resistor XBS
# Logic and bias: the six logic nets (rst, rstb, rstf, rstbf, blr_fast, blr_fastb) have the
# channel's lowest tracks, under a vdda track; the bias and signal nets (vbp, vbpf, vcasc, n1, x,
# si, in) are above it, so no logic track runs beside one of them. Every logic edge of the
# wake-up (reset release, the servo's hand-over) used to reach vcasc and vbpf through 8.1 and
# 11.9 fF of neighbouring tracks (blr_fast beside vcasc, rst beside vbpf); now none and 0.93 fF,
# and the six logic nets reach vcasc, vbpf, x, in and n1 through 12.2 fF in all (34.1 fF before),
# most of it inside the reset switches (extracted). blr_fast and blr_fastb, whose edges are
# 1.5 ns apart, sit on either side of the logic group's vss track: side by side (12.6 fF),
# blr_fastb's early rise lifted blr_fast 0.14 V above VDDA.
# Matching:
#   - Rf (XR1-8) and Rpz (XPZ1-8): one array of 18 identical rhigh units at 1.8 um pitch,
#     R P R P ... interleaved, a shorted dummy (both ends on vss) at each end; the series joins
#     alternate top/bottom, Rf's on a lower metal2 level than Rpz's, so the two chains never cross.
#   - Cf (XCF1), Cd (XCD), Ccal (XCC): one row of the same 8.12 um cap_cmim unit at 10.32 um pitch,
#     a dummy unit (both plates on vss) at each end.
#   - Q1: eight npn13G2 units in one row, 4 + 4 about a central gap where collector, base and
#     emitter leave, so each half sees the same wiring.

# the channel's tracks, bottom to top: the logic nets (blr_fast and blr_fastb apart, vss between),
# then vdda, then the bias and signal nets (the input net last: nearest Q1 and the feedback array)
set csa_tracks {blr_fast rstf rst vss rstb rstbf blr_fastb vdda vbp vbpf vcasc n1 x si in}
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

# a drop from a pin at (x, y) (already on metal4) to the net's track, drawn with the channel
proc csa_drop {net x y} {
    global csa_drops
    lappend csa_drops [list $net $x $y]
}

# ---------------------------------------------------------------- MOS
# A generated hv MOS with its guard ring (the body tap), gates contacted at both ends, placed with
# its box's left edge at xl and top edge at yt (below the channel). Even source/drain strips
# (0, 2, ...) join on a metal3 bar that leaves to the left, odd strips on one that leaves to the
# right; the gate leaves upwards on metal2; the ring leaves to the right on metal1 (as narrow as the
# ring, so that it keeps clear of the bottom gate pads). A bar whose net is "-" gets no drop.
# Returns the x of the box's right edge; the even bar's {x-first x-last y} goes to csa_ebar(name).
proc csa_mos {name type w l nf xl yt even odd gate body} {
    global csa_ebar
    box values $xl 0 $xl 0
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 1 topc 1 botc 1
    set bb [bbox $name]
    set h [expr {[lindex $bb 3] - [lindex $bb 1]}]
    set bb [moveto $name $xl [expr {$yt - $h}]]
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
    # (a net named "-" has no track: the caller wires that bar)
    if {$even ne "-"} {
        stack $xL $ye 3 4
        csa_drop $even $xL $ye
    }
    if {$odd ne "-"} {
        stack $xR $yo 3 4
        csa_drop $odd $xR $yo
    }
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
    stack $xg $yx 2 4
    csa_drop $gate $xg $yx
    # body: the ring's bottom side, out to the right
    lassign [at $name/B] xb yb
    rect metal1 $xb [expr {$yb - 0.08}] [expr {$xB + 0.25}] [expr {$yb + 0.08}]
    stack $xB $yb 1 4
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
    set bb [bbox $name]
    set h [expr {[lindex $bb 3] - [lindex $bb 1]}]
    set bb [moveto $name $xl [expr {$dir == 1 ? $y - $h : $y}]]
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
        stack $cx $yv 4 5
        csa_drop $top $cx $yv
    }
    # bottom plate
    set xt [expr {$cx - $hp + 0.4}]
    rect metal5 [expr {$cx - $hp}] [expr {$yp - $dir * 0.1}] [expr {$cx - $hp + 0.8}] [expr {$yp + $dir * 2.0}]
    set yv [expr {$yp + $dir * 1.4}]
    stack $xt $yv 4 5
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
    sq metal1 {*}$b 0.25
    sq metal1 {*}$t 0.25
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
    stack $xa $y 1 2
    stack $xb $y 1 2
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
    stack $x $y 1 4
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
        stack $x $y 1 2
        rect metal2 $x [expr {$y - 0.15}] $xs [expr {$y + 0.15}]
        stack $xs $y 2 4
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
        stack {*}$ht 1 2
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
    stack [expr {$xm - 2.0}] $oy 3 4
    stack [expr {$xm - 2.0}] [expr {$oy - 5.9}] 1 4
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
    stack [expr {$xm - 4.5}] [expr {$oy + 4.1}] 1 4
    csa_drop n1 [expr {$xm - 4.5}] [expr {$oy + 4.1}]

    # ---------------- XCV: the cascode gate's 1 pF to vss (its top plate on vcasc), above Q1's row
    # right of the input's strap; both plates leave downwards, past Q1's row, to the channel
    csa_cap xcv 25.6 [expr {$xm + 6.5}] [expr {$oy + 8.0}] vcasc vss -1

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
        xmb   sg13_hv_pmos 10 0.5  20 -    n1   vbpf      vdda
        xmp   sg13_hv_pmos 10 1    5  vdda x    vbpf      vdda
        xmbyp sg13_hv_pmos 10 0.45 1  vbpf vbp  rstb      vdda
        xmbyn sg13_hv_nmos 10 0.45 1  vbpf vbp  rst       vss
        xmsbn sg13_hv_nmos 1  0.45 1  vbpf vbp  blr_fast  vss
        xmsbp sg13_hv_pmos 1  0.45 1  vbpf vbp  blr_fastb vdda
    } {
        set xr [csa_mos $name $type $w $l $nf $x $yb $even $odd $gate $body]
        set ymin [expr {min($ymin, [lindex [bbox $name] 1])}]
        set x [expr {$xr + 3.4}]
    }

    # ---------------- the load's and the bleed's sources (250 uA at tt): their even bars doubled in
    # metal4 (via3 along them), three 1 um metal4 straps each down to a metal4 bus under the
    # device: the bleed's (sb) feeds its degeneration resistor XBS (one wide rhigh unit, centred
    # under the bleed), whose other end joins the load's bus (vdda) under it; a 3 um strap from that
    # bus to vdda's pin at the cell's bottom edge
    set bm [bbox xmb]
    set bp [bbox xmp]
    set ys0 [expr {[lindex $bm 1] - 1.8}]
    set ys1 [expr {[lindex $bm 1] - 0.3}]
    foreach name {xmb xmp} {
        lassign $csa_ebar($name) x0 x1 y
        rect metal4 [expr {$x0 - 0.3}] [expr {$y - 0.4}] [expr {$x1 + 0.3}] [expr {$y + 0.4}]
        rect via3 [expr {$x0 - 0.2}] [expr {$y - 0.3}] [expr {$x1 + 0.2}] [expr {$y + 0.3}]
    }
    # the bleed's bus (sb)
    lassign $csa_ebar(xmb) x0 x1 y
    foreach f {0.0 0.5 1.0} {
        set xs [expr {$x0 + $f * ($x1 - $x0)}]
        rect metal4 [expr {$xs - 0.5}] $ys0 [expr {$xs + 0.5}] $y
    }
    rect metal4 [expr {$x0 - 0.5}] $ys0 [expr {$x1 + 0.5}] $ys1
    # XBS: top head (R1) to the bleed's bus, bottom head (R2) down to the vdda bus; each head a
    # metal1 bar across the unit with three via stacks to metal4 (up to 0.43 mA at ff_hot)
    set xv [expr {([lindex $bm 0] + [lindex $bm 2]) / 2.0}]
    box values [expr {$xv - 3.0}] 0 [expr {$xv - 3.0}] 0
    magic::gencell sg13g2::rhigh xbs w 6 l 1.71 bar 0 guard 0 vias 0
    set br [bbox xbs]
    set hr [expr {[lindex $br 3] - [lindex $br 1]}]
    moveto xbs [expr {$xv - 3.0}] [expr {$ys0 - 2.0 - $hr}]
    set yh1 [lindex [at xbs/R1] 1]
    set yh2 [lindex [at xbs/R2] 1]
    foreach yh [list $yh1 $yh2] {
        rect metal1 [expr {$xv - 2.7}] [expr {$yh - 0.15}] [expr {$xv + 2.7}] [expr {$yh + 0.15}]
        foreach dx {-2.0 0.0 2.0} { stack [expr {$xv + $dx}] $yh 1 4 }
    }
    rect metal4 [expr {$xv - 2.25}] $yh1 [expr {$xv + 2.25}] $ys0
    # the vdda bus: under XBS, from the bleed's left end to the load's right end
    set yb1 [expr {$yh2 - 1.5}]
    set yb0 [expr {$yb1 - 1.5}]
    rect metal4 [expr {$xv - 2.25}] $yb1 [expr {$xv + 2.25}] $yh2
    lassign $csa_ebar(xmp) x0 x1 y
    foreach f {0.0 0.5 1.0} {
        set xs [expr {$x0 + $f * ($x1 - $x0)}]
        rect metal4 [expr {$xs - 0.5}] $yb0 [expr {$xs + 0.5}] $y
    }
    rect metal4 [expr {[lindex $csa_ebar(xmb) 0] - 0.5}] $yb0 [expr {$x1 + 0.5}] $yb1
    set ybot [expr {min([lindex [bbox xdc1] 1], $yb0 - 1.0)}]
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
            stack $x $csa_ytop 2 4
            rect metal2 [expr {$x - 0.15}] $yt [expr {$x + 0.15}] $csa_ytop
            stack $x $yt 2 3
        } else {
            # from below: metal4 all the way up
            rect metal4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $yt
            stack $x $yt 3 4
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
    # the other ports: each one's track runs on to the cell's left edge, where its pin sits; but
    # blr_fast and blr_fastb, whose only devices (the small bypass) sit at the right end, run on
    # to the right edge, so that their tracks pass under no other net's drop
    foreach net {x si rst rstb vbp vcasc} {
        set yt [csa_track $net]
        set x0 $csa_x_dc1
        rect metal3 $x0 [expr {$yt - 0.2}] [dict get $lo $net] [expr {$yt + 0.2}]
        pin $net metal3 $x0 [expr {$yt - 0.2}] [expr {$x0 + 0.5}] [expr {$yt + 0.2}]
    }
    set x1 [lindex [bbox xdc2] 2]
    foreach net {blr_fast blr_fastb} {
        set yt [csa_track $net]
        rect metal3 [dict get $hi $net] [expr {$yt - 0.2}] $x1 [expr {$yt + 0.2}]
        pin $net metal3 [expr {$x1 - 0.5}] [expr {$yt - 0.2}] $x1 [expr {$yt + 0.2}]
    }
}
