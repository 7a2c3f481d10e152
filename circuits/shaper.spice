* goosefe CR-RC shaper with baseline holder.
*
* Signal path (positive input charge -> sp - sn positive):
*   x --(Cd || Rpz)--> si : pole-zero in current mode (drawn in the CSA cell with Rf and Cf). Cd = Cf and Rpz = Rf (the CSA's units), so the
*       CSA's Rf*Cf decay is cancelled and a charge Q at the detector arrives at si as a charge Q.
*   si : emitter of a common-base npn (low-impedance input, re about 16 kOhm at 1.6 uA against about
*       200 fF on si: 3 ns). Its collector c1 carries Rd || Cd1: tau_d = rppd x cmim (the CR).
*   stage 2 : npn pair, c1 against the replica level c1ref, degenerated, gain 8 (linear to about
*       +-40 mV in, so 2 fC is not compressed), wide band.
*   stage 3 : eight repeated npn per side (offset 1.3 mV), degenerated, gain 5.9, loads RL3 || CL3:
*       tau_i = rppd x cmim (the RC), differential output sp/sn at a common mode of VDDA - 0.8 V.
*   Peak gain about 10 mV/fC x 8 x 5.9 x 1/e = 170 mV/fC before the CSA's loop factor and the
*   peaking losses.
*
* Baseline holder: a gm-C integrator sets the current of a degenerated sink at si. Awake: an OTA
*   at about 10 nA senses the output sp - sn, crossover 30 to 60 kHz, slew-limited by its tail (blr
*   bench: 85 to 87 deg); while blr_fast a separate 15 uA OTA senses stage 2's output (d2a - d2b),
*   which keeps tau_i out of its 2.6 MHz loop, and drives vint through a gate (70 deg at tt,
*   blrfast bench), so the hand-over moves no charge onto vint.
*   Awake, every offset up to sp - sn is removed (Rpz's DC current, Rd/Re spread, stages 2 and 3);
*   the servo's own (1.4 mV at sp - sn) stays in the threshold spread. The fast OTA nulls d2, so at
*   the hand-over the baseline steps by stage 3's offset (1.3 mV x 5.9 at sp - sn, a random figure
*   in each channel) and by the fast OTA's systematic offset (up to 12 mV at sp - sn at the corners):
*   the awake OTA runs at ten times its tail through the fast window and bfg's fall after it, so its
*   loop takes the step up before the first pulse, and at its own tail after that.
*   A hit must not move the baseline: the awake OTA's pair is cascoded (vcc), so its tail node cannot
*   follow sp up and draw charge out of vint, and the tail sits beside the pair (ts short).
*
* Noise at si (a current there is a charge at the CSA input, Cd = Cf): 4kT/Re + 4kT/Ra + 4kT/Rd
*   = (0.19^2 + 0.20^2 + 0.25^2)^0.5 = 0.37 pA/rtHz, plus Rpz (0.13 pA/rtHz).
*
* Bias: nb and nb_blr are gates of the bias block's w=2u l=2u NMOS unit at 5 uA (PTAT, rppd), so
*   currents x rppd resistors give ratio-set, PTAT voltages.
*
* Ports: si (input, from the CSA's pole-zero network, which sits in the CSA cell), sp sn (to the
*        comparator), nb, nb_blr, rst (VDDA logic, reset while high),
*        blr_fast/blr_fastb (VDDA logic, servo fast while blr_fast high), vdda, vss.
.subckt shaper si sp sn nb nb_blr rst blr_fast blr_fastb vdda vss
*
* --- common-base input
* selft=0 on every npn of the shaper: they run at 1.6 to 10 uA with Vce under 1 V (under 10 uW, so the
* omitted self-heating is negligible), and the CB npn sits at zero current in power-down, where the
* model's self-heating network stalls the operating point.
* Nx = 1: the smallest npn keeps Ccb and Cbe on si and c1 small.
XQCB c1 vb1 si vss npn13G2 Nx=1 selft=0
* Re: pulls 1.25 uA out of si (v_si about 0.58 V); with the servo's sink of about 0.8 uA it takes
* the CB's 1.6 uA and Rpz's 0.5 uA. rppd, like Rb, Rd and Rref: v_si is about 5 uA x Rb (PTAT x
* rppd), so Re's current, the CB's and the bias all move together and the servo only takes up
* Rpz's current and mismatch (rhigh's +-25 % here used up the servo's range). 465 kOhm, raised
* until the servo's vint sits mid-range at every corner (1.04 V at ff_hot, 1.20 V at ss_cold);
* its noise 4kT/Re counts as input noise.
XRE si vss vss rppd w=0.5u l=913u
* Rd || Cd1: tau_d = 275 kOhm x about 100 fF: the cmim, plus Rd's own distributed capacitance
* (270 um2 of rppd, about 50 fF), Ccb, Ccs, stage 2's input and the drawn wiring (about 31 fF on c1,
* extracted). 330 kOhm gave 47 ns. The cmim is the kit's smallest (2 um, 6 fF): with the drawn
* wiring, the 3.2 um one used before put the peaking time at 50 ns at ss_cold (pulse, extracted).
* 258 kOhm (l=507u, was 540u) with CL3 at 3.5 um: the peaking time about 6 % shorter (31.5 -> 29.8 ns
* at ff_hot, 42.6 -> 40.3 ns at ss_cold), which shortens the walk and a large pulse's tail.
XRD rdt c1 vss rppd w=0.5u l=507u
XCD1 vdda c1 cap_cmim w=2u l=2u
*
* --- CB base bias: vb1 = Vbe + 50 uA x 11 kOhm (PTAT x rppd, so 0.55 V above a Vbe at every
* corner); fed by a PMOS mirror of one nb unit (1:10), filtered by 10 pF so its noise does not
* reach si. Why 50 uA into 11 kOhm and not 5 uA into 110 kOhm: every mV still to come on vb1 after
* the servo's hand-over moves si by a mV, 3 nA through Re and Rpz, 14 mV at sp - sn, which the
* slow awake servo takes microseconds to follow. At 115 kOhm and 2 pF (0.23 us) vb1 was still
* settling at the hand-over (it slews from power-down and the reset-release step knocks it through
* the CB's base current): 110 mV of baseline at the first pulse (wake, tt). At 11.5 kOhm the knock
* is a tenth and 10 pF settles in 115 ns, with its corner at 1.4 MHz (noise, tt: ENC 856 e against
* 864 e before; with 5 pF 951 e, and a 0.25 pF filter at 115 kOhm gave 1245 e). Copies of the branch switched in while the servo
* was fast held vb1 nominally, but their mirror mismatch (about 1 % of 0.55 V) would be left on vb1
* as a baseline step at the hand-over.
XMB1 pb nb vss vss sg13_hv_nmos w=2u l=2u
XMB2 pb pb vdda vdda sg13_hv_pmos w=4u l=2u
XMB31 vb1 pb vdda vdda sg13_hv_pmos w=4u l=2u
XMB32 vb1 pb vdda vdda sg13_hv_pmos w=4u l=2u
XMB33 vb1 pb vdda vdda sg13_hv_pmos w=4u l=2u
XMB34 vb1 pb vdda vdda sg13_hv_pmos w=4u l=2u
XMB35 vb1 pb vdda vdda sg13_hv_pmos w=4u l=2u
XMB36 vb1 pb vdda vdda sg13_hv_pmos w=4u l=2u
XMB37 vb1 pb vdda vdda sg13_hv_pmos w=4u l=2u
XMB38 vb1 pb vdda vdda sg13_hv_pmos w=4u l=2u
XMB39 vb1 pb vdda vdda sg13_hv_pmos w=4u l=2u
XMB310 vb1 pb vdda vdda sg13_hv_pmos w=4u l=2u
* 11 kOhm: w=1u for a 1 % match (the drop sets si); ten npn in parallel, the density of one at 5 uA
XRB vb1 qb vss rppd w=1u l=42u
XQB1 qb qb vss vss npn13G2 Nx=1 selft=0
XQB2 qb qb vss vss npn13G2 Nx=1 selft=0
XQB3 qb qb vss vss npn13G2 Nx=1 selft=0
XQB4 qb qb vss vss npn13G2 Nx=1 selft=0
XQB5 qb qb vss vss npn13G2 Nx=1 selft=0
XQB6 qb qb vss vss npn13G2 Nx=1 selft=0
XQB7 qb qb vss vss npn13G2 Nx=1 selft=0
XQB8 qb qb vss vss npn13G2 Nx=1 selft=0
XQB9 qb qb vss vss npn13G2 Nx=1 selft=0
XQB10 qb qb vss vss npn13G2 Nx=1 selft=0
XCB1 vb1 vss cap_cmim w=81u l=81u
*
* --- replica level for stage 2: c1ref = VDDA - 5 uA x 86 kOhm (0.43 V), where the servo puts c1
* (Ic(CB) = 0.43 V / 275 kOhm = 1.6 uA); 1 pF to VDDA filters the unit's noise.
XRREF vdda c1ref vss rppd w=0.5u l=169u
XMREF c1ref nb vss vss sg13_hv_nmos w=2u l=2u
XCREF vdda c1ref cap_cmim w=25.6u l=25.6u
*
* --- stage 2: npn pair, one 10 uA tail per side (2 nb units each), emitters joined by Rdeg2, so
* no DC drop; gain = RL2 / (re + Rdeg2/2) = 50k / (2.6k + 3.65k) = 8. Its gain divides the fast
* servo's offset and stage 3's when referred to the input (while the servo senses d2). Linear to
* about +-40 mV in (2 fC is 20 mV at c1).
XQ2A d2a c1 e2a vss npn13G2 Nx=1 selft=0
XQ2B d2b c1ref e2b vss npn13G2 Nx=1 selft=0
XRDG2 e2a e2b vss rppd w=0.5u l=14.3u
XMT2A1 e2a nb vss vss sg13_hv_nmos w=2u l=2u
XMT2A2 e2a nb vss vss sg13_hv_nmos w=2u l=2u
XMT2B1 e2b nb vss vss sg13_hv_nmos w=2u l=2u
XMT2B2 e2b nb vss vss sg13_hv_nmos w=2u l=2u
* RL2: 50 kOhm x 10 uA = 0.5 V, so d2 sits at VDDA - 0.5 V, high enough for stage 3's tails.
XRL2A vdda d2a vss rppd w=0.5u l=98u
XRL2B vdda d2b vss rppd w=0.5u l=98u
*
* --- stage 3: eight repeated npn per side (offset 2.6 mV/sqrt(8) x sqrt(2) = 1.3 mV, 8.7 mV sigma at
* sp - sn: the awake servo senses sp - sn and takes it up), one common 20 uA tail (4 nb units), so
* the tail's mismatch is common mode; each emitter through Rdeg3 = 10.9 kOhm (0.11 V drop, tail
* node about 0.2 V at ss_cold); gain = RL3 / (re + Rdeg3) = 80k / (2.6k + 10.9k) = 5.9. Rdeg3 was
* 12.2 kOhm (gain 5.4): with the awake OTA's pair moved from d2 onto sp/sn and CL3 raised to hold
* the peaking time, the gain at the comparator fell from 153 to 139 mV/fC (pulse, tt); 10.9 kOhm
* brings it back to 152 mV/fC.
XQ3A1 sn d2a e3a vss npn13G2 Nx=1 selft=0
XQ3A2 sn d2a e3a vss npn13G2 Nx=1 selft=0
XQ3A3 sn d2a e3a vss npn13G2 Nx=1 selft=0
XQ3A4 sn d2a e3a vss npn13G2 Nx=1 selft=0
XQ3A5 sn d2a e3a vss npn13G2 Nx=1 selft=0
XQ3A6 sn d2a e3a vss npn13G2 Nx=1 selft=0
XQ3A7 sn d2a e3a vss npn13G2 Nx=1 selft=0
XQ3A8 sn d2a e3a vss npn13G2 Nx=1 selft=0
XQ3B1 sp d2b e3b vss npn13G2 Nx=1 selft=0
XQ3B2 sp d2b e3b vss npn13G2 Nx=1 selft=0
XQ3B3 sp d2b e3b vss npn13G2 Nx=1 selft=0
XQ3B4 sp d2b e3b vss npn13G2 Nx=1 selft=0
XQ3B5 sp d2b e3b vss npn13G2 Nx=1 selft=0
XQ3B6 sp d2b e3b vss npn13G2 Nx=1 selft=0
XQ3B7 sp d2b e3b vss npn13G2 Nx=1 selft=0
XQ3B8 sp d2b e3b vss npn13G2 Nx=1 selft=0
XRDG3A e3a t3 vss rppd w=1u l=41.9u
XRDG3B e3b t3 vss rppd w=1u l=41.9u
XMT31 t3 nb vss vss sg13_hv_nmos w=2u l=2u
XMT32 t3 nb vss vss sg13_hv_nmos w=2u l=2u
XMT33 t3 nb vss vss sg13_hv_nmos w=2u l=2u
XMT34 t3 nb vss vss sg13_hv_nmos w=2u l=2u
* RL3 || CL3: w = 1 um for matching (0.5 % of 0.8 V is 4 mV at sp - sn, which the awake servo now
* takes up); 80 kOhm x 10 uA = 0.8 V (PTAT: common mode 0.95 V at ss_cold, 1.07 V at ff_hot);
* tau_i = 80 kOhm x about 0.45 pF: 130 fF cmim, the eight collectors, RL3's own capacitance, the
* comparator's input, the awake OTA's pair (about 50 fF) and wiring; the cmim sets the peaking time.
* Drawn, sp and sn carry about 100 fF of wiring each (extracted), and d2a/d2b 90 fF (a pole of about
* 4.6 ns with RL2): with the 130 fF cmim (9.35 um) and the comparator's 60 fF stand-in loads the
* peaking time was 36.9 / 43.1 / 49.9 ns at ff_hot / tt / ss_cold (pulse, extracted csa and shaper).
* The stand-ins are gone and the cmim is 5.5 um (45 fF): 6.3 um gave 31.9 / 37.2 / 42.8 ns, 2.2 ns
* from the 45 ns row at ss_cold, before the comparator's own wiring was extracted.
XRL3A vdda sn vss rppd w=1u l=310u
XRL3B vdda sp vss rppd w=1u l=310u
XCL3A vdda sn cap_cmim w=3.5u l=3.5u
XCL3B vdda sp cap_cmim w=3.5u l=3.5u
*
* --- baseline holder (servo): two OTAs on one integrating node vint (Cint), which sets an NMOS sink
* that pulls current out of si. d2a rising (c1 low, too much collector current) turns vint down and
* the sink off: d2b is the fast OTA's diode side, sn the awake OTA's.
*
* Awake OTA (always on): a 5-transistor OTA at about 10 nA, in weak inversion, that senses the
* shaper's output sp - sn (sn on its diode side; sp - sn follows d2a - d2b through stage 3, so the
* sign is the fast OTA's). Sensing after stage 3 takes up stage 3's offset with all the others: what
* stays at sp - sn is this OTA's own. On d2 it left stage 3's npn (8.7 mV sigma at sp - sn), stage
* 3's resistors (2.7 mV) and its own pair and mirror times 5.4 (7.0 and 2.3 mV): 13 mV of baseline
* sigma, now 1.6 mV (operating point, 30 mismatch samples, tt). tau_i's pole (about 4 MHz) is inside
* this loop, far above its crossover; the fast OTA still senses d2, where its 2.6 MHz loop needs it
* outside. gm about 0.15 uS at 10 nA: with stage 3's 5.9 in the loop the crossover stays where the
* 50 nA OTA on d2 had it (blr, tt: 45 kHz, 86 deg; 40 kHz, 83 deg before), and the output current
* is limited to the tail's 8 nA. A hit drives sp - sn by 0.3 V (2 fC) to 1.5 V (10 fC), past the
* pair's linear range (about +-70 mV), so the charge a hit puts on Cint is the tail current times
* the time it stays out. A faster awake servo (0.5 uA tail on d2, 0.3 MHz) left an undershoot of
* 8 % of a 2 fC peak.
* Pair w=10u l=5u: its offset (7 mV.um / sqrt(50 um2) x sqrt(2) = 1.4 mV) is the baseline's at
* sp - sn; its gate capacitance (about 50 fF in weak inversion, mostly to the bulk, so it hardly
* moves with the signal) is part of tau_i.
XMS1 kc1 sn ts vss sg13_hv_nmos w=10u l=5u
XMS2 kc2 sp ts vss sg13_hv_nmos w=10u l=5u
* Cascodes on the pair's drains, gates on vcc (about 0.13 to 0.17 V above sp/sn's common mode, so the
* pair keeps about 0.1 V of Vds at rest). A hit lifts sp by up to 0.5 V and the tail node ts follows it
* through XMS2, whose channel charged ts's capacitance out of vint: 1.4 mV on vint, -25 mV at sp - sn
* for microseconds after a 10 fC pulse, with the OTA dead until the 8 nA tail had pulled ts back
* (dpulse, ss_cold, extracted). With the cascode, XMS2's drain cannot follow ts up: ts rises at most
* about 0.1 V through the channel (dpulse at 1 us after 10 fC, ss_cold: -26 -> -2 mV, design note 91).
* w=4u l=2u: the pair's W/L, so their Vgs match at the tail's current (the drains then sit at
* vcc - Vgs, about 0.1 V above ts).
XMK1 ds1 vcc kc1 vss sg13_hv_nmos w=4u l=2u
XMK2 vint vcc kc2 vss sg13_hv_nmos w=4u l=2u
* vcc = VDDA - 5 uA x 130 kOhm: an nb unit into rppd, PTAT like the output's common mode (VDDA - 10 uA
* x 80 kOhm), 0.15 x T/300 K above it. The gates draw no current; the cascodes' kicks are common to
* both sides.
XRCC vdda vcc vss rppd w=0.5u l=255u
* 0.5 pF to VDDA: vf's parking (XMFV, below) moves about 0.1 pC onto vcc after the hand-over; with vcc's
* wiring alone it dipped by 45 mV (wake, ff_hot, extracted).
XCCC vcc vdda cap_cmim w=18u l=18u
XMCC vcc nb vss vss sg13_hv_nmos w=2u l=2u
* Mirror w=4u l=2u: 4.5 mV.um / sqrt(8 um2) x sqrt(2) = 2.2 mV of offset, which counts in full at
* sp - sn (in weak inversion the pair's and the mirror's gm per current are equal): 0.015 fC. Small, so that
* its pole (gm at 5 nA over its gate capacitance) stays well above the crossover: w=16u l=8u at
* 10 nA cost 12 deg (blr, tt: 71 deg). Its gate capacitance is on ds1 only, out of the signal path.
XMS3 ds1 ds1 vdda vdda sg13_hv_pmos w=4u l=2u
XMS4 vint ds1 vdda vdda sg13_hv_pmos w=4u l=2u
* Mirror pre-bias: the mirror's diode node ds1 sits at VDDA in power-down, and at the OTA's few nA
* it has no current to come down with (0.5 V x its gate capacitance / 5 nA: microseconds to tens of
* us); meanwhile the mirror gives vint less than the pair takes, and the baseline drifted by 100 mV
* over the 10 us after ready (wake, tt, with the 50 nA OTA and a w=16u l=8u mirror). While rst is
* high a 0.5 uA sink (an nb_blr unit at 1/10 of its W/L) holds ds1 near its operating level; after
* the release it has the 36-cycle fast window and more to settle the last 0.2 V with the mirror's
* time constant (its gate capacitance over gm, a few tenths of a us at w=4u l=2u).
XMPB1 ds1 rst pbs vss sg13_hv_nmos w=1u l=0.45u
XMPB2 pbs nb_blr vss vss sg13_hv_nmos w=2u l=20u
* Tail: the nb_blr unit (w=2u l=2u, 5 uA) at 1/500 of its W/L: about 10 nA (8.3 nA at tt). As
* w=1u l=500u the operating point failed in some mismatch samples (thresh, ss_cold and ff_hot), and
* the transient fallback left the servo and the comparator unsettled; w=0.5u l=250u solved them.
XMTS ts nb_blr vss vss sg13_hv_nmos w=0.5u l=250u
* Boost: about ten times the tail (an nb_blr unit at 1/50 of its W/L, about 80 nA) while bfg is high:
* through the fast window and the 250 ns of bfg's fall after it. The fast OTA nulls d2 to within its
* own systematic offset, which moves with VDDA (vf at vint's level against df1 a Vsg under VDDA):
* +2.0 / -0.3 / -2.0 mV at d2 at ff_hot / tt / ss_cold (blrfast), 12 mV at sp - sn, which the awake
* loop at 30 to 60 kHz left almost whole at the first pulse (its tail node was also still high from
* the wake-up). Boosted, the awake loop crosses over near 0.5 MHz and takes the step up in the few
* hundred ns after the hand-over; the boost fades with bfg's ramp, slowly enough that the mirror's Vsg
* moves back while the loop is still fast. The switch sits at the source, away from ts.
XMTB ts nb_blr tb vss sg13_hv_nmos w=0.5u l=25u
XMSB tb bfg vss vss sg13_hv_nmos w=1u l=0.45u
*
* Fast OTA (while blr_fast): 15 uA (three nb_blr units), gm about 60 uS: crossover about 2.6 MHz,
* so the reset-release step (x rises by Ib x Rf) settles within the fast window. It drives vint
* through a transmission gate that blr_fast opens at once as the fast mode ends; its tail fades
* only afterwards (through 250 ns), so the OTA's own collapse never reaches vint. Nothing of its
* mirror is shared with the awake OTA, so the hand-over moves no charge onto vint: only the gate's
* channel charge (about 0.3 fC, 30 uV at vint). What stays is the two OTAs' offset difference and
* stage 3's offset (the fast OTA nulls d2, the awake OTA sp - sn), which the awake loop takes up
* over its 3 to 5 us.
* Pair w=4u l=4u: gate capacitance on d2 about a third of the awake pair's; offset about 2.5 mV.
XMF1 df1 d2b tf vss sg13_hv_nmos w=4u l=4u
XMF2 vf d2a tf vss sg13_hv_nmos w=4u l=4u
XMF3 df1 df1 vdda vdda sg13_hv_pmos w=40u l=2u
XMF4 vf df1 vdda vdda sg13_hv_pmos w=40u l=2u
* With its tail off, the wide mirror's gate would float a threshold below VDDA and its leakage would
* reach vint through the open gate: vint drifted by 1 mV in the 0.4 us after the hand-over (wake, tt,
* without the benches' 1 TOhm shunts). The delayed bfg pulls the gate to VDDA once the gate is open.
XMFU df1 bfg vdda vdda sg13_hv_pmos w=1u l=0.45u
* and its output vf, else floating between off devices behind the open gate (the operating point then
* failed at ff_hot). vf is parked at vcc (the cascodes' bias; VDDA in power-down), not at VDDA: at VDDA
* the gate's PMOS XMGP had its source at its gate's level (Vgs = 0) and leaked about 5 nA into vint at
* ff_hot (vint crept up by 0.26 mV in 0.5 us after the hand-over, wake, extracted). vcc is within
* 0.2 V of vint at every corner (1.20 against 1.04 V at ff_hot, 1.08 against 1.17 V at ss_cold), so
* both halves of the gate stay off by 0.45 V or more. Parked at qb (the Vbe stack, floating in
* power-down) the parked operating point of the wake bench failed at ff_hot.
* Weak (w=0.45u l=20u): vf's 0.1 pC moves onto vcc over microseconds, not in 50 ns (a 45 mV dip of vcc
* that reached stage 2 through its wiring, 3 % of the first pulse's gain at count 63, wake, ff_hot).
XMFV vf bfg vcc vdda sg13_hv_pmos w=0.45u l=20u
XMTF1 tfs nb_blr vss vss sg13_hv_nmos w=2u l=2u
XMTF2 tfs nb_blr vss vss sg13_hv_nmos w=2u l=2u
XMTF3 tfs nb_blr vss vss sg13_hv_nmos w=2u l=2u
XMSW tf bfg tfs vss sg13_hv_nmos w=4u l=0.45u
* tail switch gate: blr_fast through 500 kOhm and 0.5 pF (250 ns), so the tail goes after the gate
XRBF1 blr_fast bf1 vss rhigh w=0.5u l=38.5u
XRBF2 bf1 bf2 vss rhigh w=0.5u l=38.5u
XRBF3 bf2 bf3 vss rhigh w=0.5u l=38.5u
XRBF4 bf3 bfg vss rhigh w=0.5u l=38.5u
XCBF bfg vss cap_cmim w=18u l=18u
* output gate vf -> vint: NMOS and PMOS of equal size, so their channel charges cancel to first
* order; vint sits at 0.8 to 1.55 V, where one of the two is always well on.
XMGN vint blr_fast vf vss sg13_hv_nmos w=1u l=0.45u
XMGP vint blr_fastb vf vdda sg13_hv_pmos w=1u l=0.45u
*
* Integrating capacitor: 9 pF cmim.
XCINT vint vss cap_cmim w=77u l=77u
* Actuator: sink of 0 to about 1.8 uA out of si as vint moves from 0.8 to 1.55 V. Degenerated by
* 400 kOhm of rppd (tracks Re and Rd, so the servo's range is centred at every corner), so its noise
* is close to 4kT/400k = 0.2 pA/rtHz and its gm about 2.5 uS: loop gain from vint to d2
* K = 2.5 uS x 275k x 8 = 5.5.
XMA si vint sa vss sg13_hv_nmos w=8u l=2u
XRA sa vss vss rppd w=0.5u l=785u
*
* --- power-down: pdx is high while nb is parked at VSS (the bias is off). Then, and until about
* 0.3 us after the bias is up (pdd), Rd's top is switched off and the common-base npn's collector
* is tied to its emitter (Vce = 0, no current:
* with Rd to VDDA and Re to VSS it saw Vce = VDDA), and vint is parked at VDDA instead of floating
* between off devices; the fast OTA brings it down on wake-up.
* Detector: an nb unit (5 uA when biased) against a weak, long PMOS (about 0.1 uA), so pdx sits
* near VSS awake; parked, no current flows.
XPD1 pdx nb vss vss sg13_hv_nmos w=2u l=2u
XPD2 pdx vss vdda vdda sg13_hv_pmos w=0.45u l=50u
* Wake-up: Rd's switch and the collector tie let go only about 0.3 us after the bias is up, once
* vb1 (10 pF, slewed by 50 uA) has lifted si above VSS and the CB conducts: released with the bias
* (pdx), Rd pulled c1 towards VDDA while vb1 was still a Vbe short and si sat at VSS (Vce 1.57 to
* 1.66 V, wake). pdy: precharged to VDDA in power-down (XPD3, at once), discharged on wake-up by a
* tenth of an nb unit (XPD4, about 0.5 uA) into 0.17 pF, so the delay tracks vb1's slew (both are
* nb currents into cmim). Neither draws static current: XPD4 is off in power-down, XPD3 awake.
XPD3 pdy pdxb vdda vdda sg13_hv_pmos w=1u l=0.45u
XPD4 pdy nb vss vss sg13_hv_nmos w=1u l=10u
XPD5 pdy vss cap_cmim w=10.6u l=10.6u
* two inverters square pdy's slow ramp: pdd is high in power-down and until the delay has run.
XPI3 pdyb pdy vss vss sg13_hv_nmos w=0.45u l=0.45u
XPI4 pdyb pdy vdda vdda sg13_hv_pmos w=0.45u l=0.45u
XPI5 pdd pdyb vss vss sg13_hv_nmos w=0.45u l=0.45u
XPI6 pdd pdyb vdda vdda sg13_hv_pmos w=0.45u l=0.45u
* Rd's high-side switch: w=10u keeps its on-resistance (about 2 kOhm) under 1 % of Rd.
XPRD rdt pdd vdda vdda sg13_hv_pmos w=10u l=0.45u
XPCE c1 pdd si vss sg13_hv_nmos w=1u l=0.45u
* vint is parked at VDDA, not VSS: the OTAs' pair gates sit at VDDA (stage 2's loads) in
* power-down, so with vint at VSS each pair, turned round, carried its mirror's current into vint
* (80 uA at tt through the parking switch). At VDDA no path reaches VSS: the tails are off and the
* actuator's source has no supply. pdxb (an inverter of pdx, no static current) drives the switch.
XPI1 pdxb pdx vss vss sg13_hv_nmos w=0.45u l=0.45u
XPI2 pdxb pdx vdda vdda sg13_hv_pmos w=0.45u l=0.45u
XPVI vint pdxb vdda vdda sg13_hv_pmos w=1u l=0.45u
*
.ends shaper
