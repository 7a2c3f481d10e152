* comparator: four-input threshold comparator with hysteresis, gate and open-drain current sink
* Fires when (sp - sn) > (vthp - vthn). Signal pair and threshold pair share one load (d1, d2):
*   d1 collects sp and vthn, d2 collects sn and vthp, so I(d1) - I(d2) ~ gm [(sp-sn) - (vthp-vthn)].
*   The two pairs are equal devices on equal tails, so the trip equals the threshold as long as both
*   tails deliver the same current: the input common-mode range is where each tail stays saturated.
*   Range (comp bench: trip within 2 % of its value at the shaper's output common mode, 100 mV
*   threshold), threshold common mode: 0.89-1.33 V at ss_cold, 0.85-1.50 V at tt, 0.83-1.67 V at
*   ff_hot; the signal's common mode has the same range. Low end: pair Vgs plus tail Vdsat; high
*   end: the pairs' drains (d1, d2 at VDDA less a PMOS Vsg) leave them in triode.
* The PMOS diode load keeps d1/d2 swings small; copies of the two load currents are compared at
* one high-impedance node h (high = fired). Hysteresis without a latch: once fired, the decision
* draws a small current from d1 (the fired side), so the release sits about 8 mV below the trip and
* the trip itself carries none of it.
* Inverters, a NAND with gate, and a series switch enable a 20-unit mirror of nb_out (100 uA) on out.
* Speed: the threshold pair holds d1/d2 and h out of balance at rest, so each firing first undoes
* that swing; short loads (l=1u) keep d1/d2 fast, and the delay spread between small and large
* overdrive comes mostly from how slowly h crosses the first inverter: h's capacitance over the
* difference current of the second stage. Drawn, h carries about 10 fF of wiring beside its devices'
* own (layout/comparator.tcl keeps it in one channel); the copies run at twice the load current and
* the first inverter's NMOS is wide, so that the extracted comparator keeps the walk within its row.
* nb, nb_out: gates of a diode-connected w=2u l=2u sg13_hv_nmos unit at 5 uA (PTAT). In power-down
* both sit at VSS: every branch stops, the detector (pdx) pulls h low, the sink is off.
* Grounds: vss for everything but the output sink; vsso is the sink's own return (the mirror's
* sources), so the 100 uA switched on every hit never flows in the ground of the
* channel's input transistor. The mirror's gate (nb_out) is referred to vss: vss and vsso meet
* off the block, and a difference of 1 mV between them moves the sink current by about 1 %.
* Bodies: every NMOS body is the p-substrate, which only vss taps (vsso carries no tap, so that the
* sink's current stays off the substrate); the sink's bodies are therefore on vss, as drawn.
.subckt comparator sp sn vthp vthn gate out nb nb_out vdda vss vsso

* --- tail reference: 5 uA from nb re-mirrored (PMOS) into a tail diode of the tails' own
* --- geometry, so that the tails can be wide and long: low Vdsat and high output resistance
XR1  pr  nb  vss  vss  sg13_hv_nmos w=2u l=2u ng=1    ; unit: 5 uA from nb
XR2  pr  pr  vdda vdda sg13_hv_pmos w=4u l=4u ng=1    ; PMOS diode, long for a quiet copy
XR3  nt  pr  vdda vdda sg13_hv_pmos w=2u l=4u ng=1    ; 2.5 uA into the tail diode
XT0  nt  nt  vss  vss  sg13_hv_nmos w=40u l=8u ng=4   ; tail diode, 1/4 of a tail unit (same W/L density)
* tails: 2 units each = 20 uA (gm and side current for speed). W/L 40 a tail (was 5): the tail
* saturates at about 0.15 V instead of 0.27 V (ss_cold), which is what sets the low end of the input
* common-mode range (pair Vgs 0.77 V at ss_cold + tail Vdsat); l=8u keeps the output resistance, so
* the trip moves by under 1 % over the range (l=2u: 5 % over 0.25 V, l=4u: 2.5 %). 2560 um2 a tail
* keeps the tail-to-tail error well under 1 % (under 1 mV at a 100 mV threshold).
XTA1 ta  nt  vss  vss  sg13_hv_nmos w=160u l=8u ng=16 ; signal-pair tail, unit 1
XTA2 ta  nt  vss  vss  sg13_hv_nmos w=160u l=8u ng=16 ; signal-pair tail, unit 2
XTB1 tb  nt  vss  vss  sg13_hv_nmos w=160u l=8u ng=16 ; threshold-pair tail, unit 1
XTB2 tb  nt  vss  vss  sg13_hv_nmos w=160u l=8u ng=16 ; threshold-pair tail, unit 2

* --- start: nt carries the gates of the four tails, XT0 and XHT (about 17 pF); from XR3's 2.5 uA
* --- alone it took 3 to 4 us to reach its level (0.54 V of 0.72 V at 2.4 us at ss_cold, ready at
* --- 2.0 us: the first pulse after ready gave no hit). While the channel is masked (gate low: from
* --- enable to ready) XK1 adds 3.5 x 2.5 uA and XK3, a diode then, takes it at XT0's Vgs, so nt
* --- charges 4.5 times faster and settles at its working level, not above it; at ready XK6 turns
* --- XK1 off and XK5 turns XK3 off, and nt stays where it was (comparator alone, schematic, nb on
* --- at 0.3 us, ready at 2 us: nt 0.720 / 0.648 / 0.574 V masked from 1.2 us on, against 0.718 /
* --- 0.646 / 0.570 V awake at ss_cold / tt / ff_hot, within 1.3 mV of it 0.4 us after ready).
* --- The switches are on XK1's and XK3's gates (no current through them, so no drop), and every
* --- node of the start is driven in every state; XK1 is a copy of pr like XR3, so in power-down (pr
* --- at VDDA, passed by XK2) it draws nothing. Twice the start (XK1 w=14u, XK3 w=88u) settled 0.4
* --- us sooner, but with it, and with a switch in series with XK1's drain, the channel's operating
* --- point failed in some benches (doc/design-notes.md 103).
XK1  nt  kp  vdda vdda sg13_hv_pmos w=7u l=4u ng=1     ; 3.5 x XR3: 8.75 uA while kp is on pr
XK2  kp  gate pr  vdda sg13_hv_pmos w=1u l=0.45u ng=1  ; XK1's gate on pr while masked (pass gate:
XK7  kp  gateb pr vss  sg13_hv_nmos w=1u l=0.45u ng=1  ; NMOS for pr at 0.36-0.74 V, PMOS at VDDA)
XK6  kp  gateb vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 ; XK1 off once awake
XK3  nt  kg  vss  vss  sg13_hv_nmos w=44u l=2u ng=4    ; start diode: W/L 22 at l=2u takes
*                                                        3.5 x XT0's current at XT0's Vgs
XK4  kg  gateb nt vss  sg13_hv_nmos w=1u l=0.45u ng=1  ; XK3's gate on nt while masked
XK5  kg  gate vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1 ; XK3 off once awake
XKIp gateb gate vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 ; gateb = NOT gate
XKIn gateb gate vss  vss  sg13_hv_nmos w=0.5u l=0.45u ng=1

* --- input pairs: 10 um2 each (2.2 mV sigma a device at 7 mV.um), W/L 40 for gm at 10 uA (so the
* --- same Vgs, and the same common-mode range, as the former w=40u l=1u).
* --- The signal pair's gate capacitance is bootstrapped by its own tail: seen from sp it fell from
* --- 91 fF at balance to 67 fF at 100 mV with w=40u l=1u, so the shaper's peak per fC was 5 % lower
* --- at 0.7 fC than at the 2 fC where the gain is measured, and the channel fired 5 % high (and
* --- the walk at ss_cold grew past 15 ns). A quarter of the area: the channel's nominal threshold
* --- went from 0.735 to 0.704 fC at tt and from 0.743 to 0.720 fC at ss_cold (thresh bench).
XA1  d1  sp   ta  vss  sg13_hv_nmos w=20u l=0.5u ng=2 ; signal +
XA2  d2  sn   ta  vss  sg13_hv_nmos w=20u l=0.5u ng=2 ; signal -
XB1  d2  vthp tb  vss  sg13_hv_nmos w=20u l=0.5u ng=2 ; threshold + (opposes sp)
XB2  d1  vthn tb  vss  sg13_hv_nmos w=20u l=0.5u ng=2 ; threshold - (adds to sp)
* input load: the shaper's tau_i counts the comparator's input. The 60 fF cmim a side that stood in
* for it on the schematic is gone: drawn, sp and sn carry about 100 fF of wiring each (extracted), and
* the shaper's CL3 sets the peaking time with that.

* --- shared load: plain PMOS diodes, 4 units a side (W/L 2.5 each, 5 uA a unit); l=1u keeps the
* --- gate load on d1/d2 a quarter of l=2u's, so the load's pole sits near 0.3 ns.
* --- The threshold pair holds the load about 90 mV out of balance at rest; a low-gain load keeps
* --- that swing small, so the large input devices do not slew it back slowly
XL1a d1  d1  vdda vdda sg13_hv_pmos w=2.5u l=1u ng=1  ; load side 1, unit a
XL1b d1  d1  vdda vdda sg13_hv_pmos w=2.5u l=1u ng=1  ; load side 1, unit b
XL1c d1  d1  vdda vdda sg13_hv_pmos w=2.5u l=1u ng=1  ; load side 1, unit c
XL1d d1  d1  vdda vdda sg13_hv_pmos w=2.5u l=1u ng=1  ; load side 1, unit d
XL2a d2  d2  vdda vdda sg13_hv_pmos w=2.5u l=1u ng=1  ; load side 2, unit a
XL2b d2  d2  vdda vdda sg13_hv_pmos w=2.5u l=1u ng=1  ; load side 2, unit b
XL2c d2  d2  vdda vdda sg13_hv_pmos w=2.5u l=1u ng=1  ; load side 2, unit c
XL2d d2  d2  vdda vdda sg13_hv_pmos w=2.5u l=1u ng=1  ; load side 2, unit d

* --- second stage: each side's load current copied 1:2 (2 units, about 40 uA); side 2 is
* --- turned by an NMOS mirror and subtracted at h, a high-impedance node; each 1 % of side current
* --- error there reads about 1.3 mV at the input. 1:2 and not 1:1: h's drawn wiring (about 10 fF,
* --- extracted) does not grow with the copies, so twice the current wins over the extra drain and
* --- gate load there (comp bench, 40 mV overdrive, extracted, ss_cold: delay spread 4.65 -> 4.05 ns;
* --- on the schematic alone it loses 0.3 ns, as 1:1.5 did before the core was drawn). Two fingers a
* --- device share one drain (less junction on h and m); two wide units a side instead of four
* --- narrow ones keep the copies' diffusion, and with it h's track, short.
XM5a h   d1  vdda vdda sg13_hv_pmos w=10u l=1u ng=2 ; copy of side 1 (sp wins: h high)
XM5b h   d1  vdda vdda sg13_hv_pmos w=10u l=1u ng=2
XM6a m   d2  vdda vdda sg13_hv_pmos w=10u l=1u ng=2 ; copy of side 2
XM6b m   d2  vdda vdda sg13_hv_pmos w=10u l=1u ng=2
* XM7/XM8: the gate load on m delays the side-2 path, so they are short (4.8 um2 since the copies
* went 1:2, twice the width at the same current density): l=2u gave 5.0 ns spread, l=1u 3.7, l=0.6u
* 3.2 (w=10u tails, 1:1 copies). At the trip both
* input pairs sit a threshold (about 100 mV) out of balance, where a pair's gm is 0.4 of its gm at
* balance, so every current error at h reads 2.5 times larger at the input. Undegenerated, this
* mirror's error was 14.5 mV sigma of the comparator's 15 mV (DC trip at a 107 mV threshold, 30
* mismatch samples, tt). XR7/XR8 put 10 kOhm under each (0.2 V at 20 uA): the error current is
* dVt / (1/gm + R), a third of dVt x gm, and the mirror now reads 3.1 mV (comparator 6.9 mV); the
* walk did not grow (walk: 10.9 ns at tt, 13.2 ns at ss_cold). 20 kOhm gave 6.1 mV with the
* systematic offset at -9 mV and a slower m. The mirror's finite output resistance sets h's finite
* gain, which leaves about -6 mV of systematic offset (-3 mV undegenerated). A cascode on XM8 raised
* that gain but moved the trip by -15 mV and slowed the side-2 path. At 40 uA (1:2 copies) the
* degeneration is halved to 5 kOhm (w=2u: the same 0.2 V, twice the area), so the error current
* keeps its share of the signal current. XR8 is 1.5 % shorter than XR7: XM8 then draws about 1 %
* more than XM7 passes, which holds the trip where it sat before the faster second stage (blk_comp,
* extracted: 96.1 / 95.7 / 96.2 mV at tt / ss_cold / ff_hot against 95.6 / 95.0 / 96.0 mV; with equal
* resistors 93.9 / 93.3 / 94.1 mV, and the channel's nominal threshold fell to 0.657 fC at ff_hot).
XM7  m   m   s7   vss  sg13_hv_nmos w=8u l=0.6u ng=2  ; NMOS diode
XM8  h   m   s8   vss  sg13_hv_nmos w=8u l=0.6u ng=2  ; subtracts side 2 at h
XR7  s7  vss vss  rppd w=2u l=38.6u                   ; 5 kOhm degeneration: sets the mirror ratio
XR8  s8  vss vss  rppd w=2u l=38u                     ; 1.5 % under XR7 (76 um2: 0.17 %, 0.2 mV at the input)

* --- hysteresis: once fired, a small current drawn from d1 (the fired side) holds the decision;
* --- before firing it is dumped to vdda, so it does not raise the trip (when it was steered onto d2
* --- at rest, the trip sat half a hysteresis above the threshold: +4 % at 0.7 fC).
* --- Input-referred ih/gm, about 8 mV at a 60 mV threshold.
XHT  th  nt  vss  vss  sg13_hv_nmos w=19.2u l=8u ng=2 ; ih = 2.5 uA x 19.2/40 = 1.2 uA (one side)
XH1  d1  f   th  vss  sg13_hv_nmos w=1u l=0.45u ng=1  ; on when fired: draws ih from d1
XH2  vdda hb th  vss  sg13_hv_nmos w=1u l=0.45u ng=1  ; on when not fired: ih to vdda

* --- power-down detector: pdx high when nb is parked at VSS
XP1  pdx nb   vss  vss  sg13_hv_nmos w=2u l=2u ng=1   ; 5 uA when biased: wins over XP2
XP2  pdx vss  vdda vdda sg13_hv_pmos w=0.5u l=10u ng=1 ; weak pull-up, about 1 uA
XP3  h   pdx  vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1 ; parks h low in power-down

* --- logic at VDDA: h -> hb -> fired; en = fired AND gate
XI1p hb  h     vdda vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 ; skewed: trips at 0.71 V (tt; 0.75 V
XI1n hb  h     vss  vss  sg13_hv_nmos w=2u l=0.45u ng=1    ; with w=1u), so h, resting near VSS,
*                                                            swings less before it acts
XI2p f   hb    vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
XI2n f   hb    vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1
XN1p nd  f     vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 ; NAND(fired, gate)
XN2p nd  gate  vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
XN1n nd  f     nx   vss  sg13_hv_nmos w=2u l=0.45u ng=1
XN2n nx  gate  vss  vss  sg13_hv_nmos w=2u l=0.45u ng=1
XI3p en  nd    vdda vdda sg13_hv_pmos w=4u l=0.45u ng=1 ; drives the switch gate
XI3n en  nd    vss  vss  sg13_hv_nmos w=2u l=0.45u ng=1

* --- output: series switch over a 20-unit mirror of nb_out (20 x 5 uA = 100 uA), sources on vsso,
* --- bodies on the substrate (vss). Compliance (comp bench, within 10 % of the current at out = 1 V): down to
* --- 0.21 V (ss_cold), 0.25 V (tt), 0.28 V (ff_hot); set by the mirror units' Vdsat (a 4x wider
* --- switch gained under 2 % at 0.3 V, so the switch stays as it was).
XSW  out en   s    vss  sg13_hv_nmos w=10u l=0.45u ng=2 ; about 1 kohm on: 0.1 V at 100 uA
XO1  s  nb_out vsso vss  sg13_hv_nmos w=2u l=2u ng=1
XO2  s  nb_out vsso vss  sg13_hv_nmos w=2u l=2u ng=1
XO3  s  nb_out vsso vss  sg13_hv_nmos w=2u l=2u ng=1
XO4  s  nb_out vsso vss  sg13_hv_nmos w=2u l=2u ng=1
XO5  s  nb_out vsso vss  sg13_hv_nmos w=2u l=2u ng=1
XO6  s  nb_out vsso vss  sg13_hv_nmos w=2u l=2u ng=1
XO7  s  nb_out vsso vss  sg13_hv_nmos w=2u l=2u ng=1
XO8  s  nb_out vsso vss  sg13_hv_nmos w=2u l=2u ng=1
XO9  s  nb_out vsso vss  sg13_hv_nmos w=2u l=2u ng=1
XO10 s  nb_out vsso vss  sg13_hv_nmos w=2u l=2u ng=1
XO11 s  nb_out vsso vss  sg13_hv_nmos w=2u l=2u ng=1
XO12 s  nb_out vsso vss  sg13_hv_nmos w=2u l=2u ng=1
XO13 s  nb_out vsso vss  sg13_hv_nmos w=2u l=2u ng=1
XO14 s  nb_out vsso vss  sg13_hv_nmos w=2u l=2u ng=1
XO15 s  nb_out vsso vss  sg13_hv_nmos w=2u l=2u ng=1
XO16 s  nb_out vsso vss  sg13_hv_nmos w=2u l=2u ng=1
XO17 s  nb_out vsso vss  sg13_hv_nmos w=2u l=2u ng=1
XO18 s  nb_out vsso vss  sg13_hv_nmos w=2u l=2u ng=1
XO19 s  nb_out vsso vss  sg13_hv_nmos w=2u l=2u ng=1
XO20 s  nb_out vsso vss  sg13_hv_nmos w=2u l=2u ng=1
.ends comparator
