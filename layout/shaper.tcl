# goosefe core layout, shaper: draw_shaper and the helpers only it uses; sourced by core.tcl
# after common.tcl (at, rect, pin, sq, stack, moveto, bbox). Units: um.
# shaper: the CR-RC shaper with its baseline holder (circuits/shaper.spice), drawn by draw_shaper.
#
# Floorplan (um), bottom to top, one row of devices of one kind each:
#   three rows of cap_cmim (XCB1's nine units, XCINT's eleven, then the small caps)
#   the npn13G2 row (the Vbe stack, stage 3's sixteen, stage 2's pair, the CB input)
#   the resistor bank (every rppd and the rhigh chain, as straight series segments)
#   the NMOS row, the wide NMOS (with the awake OTA's 250 um tail XMTS and its boost beside the pair),
#   the PMOS row, the wide PMOS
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

# metal1 at (x, y) up to a metal3 drop: via1, a metal2 pad, via2
proc shaper_m1m3 {x y} {
    sq metal1 $x $y 0.21
    sq via1 $x $y 0.13
    sq metal2 $x $y 0.21
    sq via2 $x $y 0.1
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
    shaper_place [bbox $name] 2.8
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
        sq via2 $px $py 0.1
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
    shaper_place [bbox $name] 1.0
    lassign [at $name/E] ex ey
    lassign [at $name/C] cxl cy
    lassign [at $name/B] bxl by
    # emitter: via2 on the cell's metal2 pad, drop at the left
    set x [expr {$ex-0.55}]
    sq via2 $x $ey 0.1
    lappend shaper_pend [list up $x $ey $e]
    # collector: via1 on the metal1 bar and a metal2 pad at the right, drop there
    set x [expr {$ex+0.55}]
    rect metal2 [expr {$ex+0.2}] [expr {$cy-0.12}] [expr {$ex+0.9}] [expr {$cy+0.12}]
    rect via1 [expr {$x-0.13}] [expr {$cy-0.12}] [expr {$x+0.13}] [expr {$cy+0.12}]
    sq via2 $x $cy 0.1
    lappend shaper_pend [list up $x $cy $c]
    # base: via1 on the metal1 bar and a metal2 pad in the middle, drop there (over the
    # emitter's metal2, between its drop and the collector's)
    rect metal2 [expr {$ex-0.35}] [expr {$by-0.12}] [expr {$ex+0.35}] [expr {$by+0.12}]
    rect via1 [expr {$ex-0.13}] [expr {$by-0.12}] [expr {$ex+0.13}] [expr {$by+0.12}]
    sq via2 $ex $by 0.1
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
        shaper_place [bbox ${name}_$i] 0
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
    set bb [bbox $name]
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
                sq metal5 $x $ty 0.6
                sq via5 $x $ty 0.5
                sq via4 $x $ty 0.1
            }
            capb {
                set ty [shaper_track down $net [expr {$x - 0.6}]]
                rect metal5 [expr {$x-0.5}] [expr {$ty-0.5}] [expr {$x+0.5}] [expr {$y+0.3}]
                sq via4 $x $ty 0.1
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
    shaper_row 6 163.9 {c1 vss sn c1ref sp}
    shaper_cap XCREF 25.6 25.6 vdda c1ref
    shaper_cap XCBF 18 18 bfg vss
    shaper_cap XCCC 18 18 vcc vdda
    shaper_cap XPD5 10.6 10.6 pdy vss
    shaper_cap XCL3A 3.5 3.5 vdda sn
    shaper_cap XCL3B 3.5 3.5 vdda sp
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
    shaper_row 14 74.7 {blr_fast bfg vdda sa c1ref qb t3 e2a rdt si vss c1}
    # vcc's chain first, its vcc end beside XRA's vss end: beside XRREF it put 13.6 fF between vcc
    # and c1ref, and vf's parking kick on vcc reached stage 2's reference
    shaper_res rppd XRCC 0.5 42.5 6 vdda vcc 2.0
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
    shaper_res rppd XRD 0.5 42.25 12 rdt c1 2.0
    shaper_endrow {vb1 e2b vss d2a e3a qb e3b d2b vdda sn t3 sp}

    # --- NMOS row (D G S), body on vss through each ring
    shaper_row 1 82.6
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
    shaper_mos n XMSB 1 0.45 tb bfg vss
    shaper_mos n XMF1 4 4 df1 d2b tf
    shaper_mos n XMF2 4 4 vf d2a tf
    shaper_mos n XMGN 1 0.45 vint blr_fast vf
    shaper_mos n XMT2A1 2 2 e2a nb vss
    shaper_mos n XMT2A2 2 2 e2a nb vss
    shaper_mos n XMT2B1 2 2 e2b nb vss
    shaper_mos n XMT2B2 2 2 e2b nb vss
    shaper_mos n XMPB1 1 0.45 ds1 rst pbs
    shaper_mos n XPCE 1 0.45 c1 pdd si
    # vcc's nb unit last, so that its track is short and not beside c1ref's (13.6 fF there)
    shaper_mos n XMCC 2 2 vcc nb vss
    shaper_endrow {c1 vss si vint pdd ds1 vdda d2a qb d2b df1 vf tf e2a e2b}
    # the wide NMOS (the awake OTA and the actuator) in a row of their own, so that the short
    # devices' drops beside them stay short. The OTA's tail XMTS (250 um long) sits in the row
    # beside its pair, so that the tail node ts is one short track: drawn in a row of its own, ts
    # ran up a spine and carried about 40 fF of wiring, charged out of vint through XMS2 on every
    # large hit. Each cascode beside its half of the pair (kc1, kc2 short).
    shaper_row 1 -43.6
    shaper_mos n XMTS 0.5 250 vss nb_blr ts
    shaper_mos n XMTB 0.5 25 tb nb_blr ts
    shaper_mos n XMK1 4 2 ds1 vcc kc1
    shaper_mos n XMS1 10 5 kc1 sn ts
    shaper_mos n XMS2 10 5 kc2 sp ts
    shaper_mos n XMK2 4 2 vint vcc kc2
    shaper_mos n XMA 8 2 si vint sa
    shaper_endrow {si vss sa vint kc2 ts kc1 ds1 vdda sp sn vcc}

    # --- PMOS row (D G S), body on vdda through each ring; the vb1 mirror beside its diode
    shaper_row 1 71.55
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
    shaper_mos p XMFV 0.45 20 vf bfg vcc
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
    # to stage 3's pair); the bias spines nb and nb_blr between vdda and vcc, away from the nets
    # that swing at the hand-over (vf beside nb put 7.6 fF on it, and its kick reached c1ref and vb1)
    set nets {c1 vb1 si vss sa vint c1ref e2a e2b qb d2a e3a t3 e3b d2b vdda nb nb_blr vcc sn pb sp pdy ds1 rdt bfg df1 vf}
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
            sq via3 $sx $ty 0.1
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
