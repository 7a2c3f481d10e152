* goosefe CR-RC shaper with baseline holder.
*
* Signal path (positive input charge -> sp - sn positive):
*   x --(Cd || Rpz)--> si : pole-zero in current mode. Cd = Cf and Rpz = Rf (the CSA's units), so the
*       CSA's Rf*Cf decay is cancelled and a charge Q at the detector arrives at si as a charge Q.
*   si : emitter of a common-base npn (low-impedance input, re about 16 kOhm at 1.6 uA against about
*       200 fF on si: 3 ns). Its collector c1 carries Rd || Cd1: tau_d = rppd x cmim (the CR).
*   stage 2 : npn pair, c1 against the replica level c1ref, degenerated, gain 8 (linear to about
*       +-40 mV in, so 2 fC is not compressed), wide band.
*   stage 3 : eight repeated npn per side (offset 1.3 mV), degenerated, gain 5.4, loads RL3 || CL3:
*       tau_i = rppd x cmim (the RC), differential output sp/sn at a common mode of VDDA - 0.8 V.
*   Peak gain about 10 mV/fC x 8 x 5.4 x 1/e = 160 mV/fC before the CSA's loop factor and the
*   peaking losses.
*
* Baseline holder: a gm-C integrator senses stage 2's output (d2a - d2b) and sets the current of a
*   degenerated sink at si. Sensing before tau_i keeps one shaping pole out of the loop. Awake: loop
*   crossover about 0.3 MHz (tau 0.5 us); while blr_fast a 15 uA tail raises the OTA's gm about
*   ninefold (crossover about 2.6 MHz, tau 60 ns, 68 deg of margin at tt, blr bench).
*   Every offset before d2 (Rpz's DC current, Rd/Re spread, stage 2 offset) is removed; stage 3's
*   offset (1.3 mV x 5.4) is not, nor the servo's own (1.4 mV x 5.4); both are in the threshold spread.
*
* Noise at si (a current there is a charge at the CSA input, Cd = Cf): 4kT/Re + 4kT/Ra + 4kT/Rd
*   = (0.19^2 + 0.20^2 + 0.25^2)^0.5 = 0.37 pA/rtHz, plus Rpz (0.13 pA/rtHz).
*
* Bias: nb and nb_blr are gates of the bias block's w=2u l=2u NMOS unit at 5 uA (PTAT, rppd), so
*   currents x rppd resistors give ratio-set, PTAT voltages.
*
* Ports: x (CSA output), sp sn (to the comparator), nb, nb_blr, blr_fast/blr_fastb (VDDA logic,
*        servo fast while blr_fast high), vdda, vss.
.subckt shaper x sp sn nb nb_blr blr_fast blr_fastb vdda vss
*
* --- pole-zero: the same units as the CSA's Rf (8 x 125 kOhm rhigh) and Cf (100 fF cmim)
XPZ1 x p1 vss rhigh w=0.5u l=38.5u
XPZ2 p1 p2 vss rhigh w=0.5u l=38.5u
XPZ3 p2 p3 vss rhigh w=0.5u l=38.5u
XPZ4 p3 p4 vss rhigh w=0.5u l=38.5u
XPZ5 p4 p5 vss rhigh w=0.5u l=38.5u
XPZ6 p5 p6 vss rhigh w=0.5u l=38.5u
XPZ7 p6 p7 vss rhigh w=0.5u l=38.5u
XPZ8 p7 si vss rhigh w=0.5u l=38.5u
XCD x si cap_cmim w=8.12u l=8.12u
*
* --- common-base input
* Nx = 1: the smallest npn keeps Ccb and Cbe on si and c1 small.
XQCB c1 vb1 si vss npn13G2 Nx=1
* Re: pulls 1.25 uA out of si (v_si about 0.58 V); with the servo's sink of about 0.8 uA it takes
* the CB's 1.6 uA and Rpz's 0.5 uA. rppd, like Rb, Rd and Rref: v_si is about 5 uA x Rb (PTAT x
* rppd), so Re's current, the CB's and the bias all move together and the servo only takes up
* Rpz's current and mismatch (rhigh's +-25 % here used up the servo's range). 465 kOhm, raised
* until the servo's vint sits mid-range at every corner (1.04 V at ff_hot, 1.20 V at ss_cold);
* its noise 4kT/Re counts as input noise.
XRE si vss vss rppd w=0.5u l=913u
* Rd || Cd1: tau_d = 275 kOhm x about 100 fF: 16 fF cmim, plus Rd's own distributed capacitance
* (270 um2 of rppd, about 50 fF), Ccb, Ccs and stage 2's input. 330 kOhm gave 47 ns.
XRD vdda c1 vss rppd w=0.5u l=540u
XCD1 vdda c1 cap_cmim w=3.2u l=3.2u
*
* --- CB base bias: vb1 = Vbe + 5 uA x 110 kOhm (PTAT x rppd, so 0.55 V above a Vbe at every
* corner); fed by a PMOS mirror of one nb unit, filtered by 2 pF so its noise does not reach si.
XMB1 pb nb vss vss sg13_hv_nmos w=2u l=2u
XMB2 pb pb vdda vdda sg13_hv_pmos w=4u l=2u
XMB3 vb1 pb vdda vdda sg13_hv_pmos w=4u l=2u
XRB vb1 qb vss rppd w=0.5u l=216u
XQB qb qb vss vss npn13G2 Nx=1
XCB1 vb1 vss cap_cmim w=36.3u l=36.3u
*
* --- replica level for stage 2: c1ref = VDDA - 5 uA x 86 kOhm (0.43 V), where the servo puts c1
* (Ic(CB) = 0.43 V / 275 kOhm = 1.6 uA); 1 pF to VDDA filters the unit's noise.
XRREF vdda c1ref vss rppd w=0.5u l=169u
XMREF c1ref nb vss vss sg13_hv_nmos w=2u l=2u
XCREF vdda c1ref cap_cmim w=25.6u l=25.6u
*
* --- stage 2: npn pair, one 10 uA tail per side (2 nb units each), emitters joined by Rdeg2, so
* no DC drop; gain = RL2 / (re + Rdeg2/2) = 50k / (2.6k + 3.65k) = 8. The offsets that the servo
* does not remove (stage 3's pair and the servo's own) sit at d2, so this gain divides them when
* referred to the input: at a gain of 6 the threshold spread was 0.151 fC. Linear to about
* +-40 mV in (2 fC is 20 mV at c1).
XQ2A d2a c1 e2a vss npn13G2 Nx=1
XQ2B d2b c1ref e2b vss npn13G2 Nx=1
XRDG2 e2a e2b vss rppd w=0.5u l=14.3u
XMT2A1 e2a nb vss vss sg13_hv_nmos w=2u l=2u
XMT2A2 e2a nb vss vss sg13_hv_nmos w=2u l=2u
XMT2B1 e2b nb vss vss sg13_hv_nmos w=2u l=2u
XMT2B2 e2b nb vss vss sg13_hv_nmos w=2u l=2u
* RL2: 50 kOhm x 10 uA = 0.5 V, so d2 sits at VDDA - 0.5 V, high enough for stage 3's tails.
XRL2A vdda d2a vss rppd w=0.5u l=98u
XRL2B vdda d2b vss rppd w=0.5u l=98u
*
* --- stage 3: eight repeated npn per side (offset 2.6 mV/sqrt(8) x sqrt(2) = 1.3 mV: the servo
* does not see this stage), one common 20 uA tail (4 nb units), so the tail's mismatch is
* common mode; each emitter through Rdeg3 = 12.2 kOhm (0.12 V drop, tail node about 0.2 V at
* ss_cold); gain = RL3 / (re + Rdeg3) = 80k / (2.6k + 12.2k) = 5.4.
XQ3A1 sn d2a e3a vss npn13G2 Nx=1
XQ3A2 sn d2a e3a vss npn13G2 Nx=1
XQ3A3 sn d2a e3a vss npn13G2 Nx=1
XQ3A4 sn d2a e3a vss npn13G2 Nx=1
XQ3A5 sn d2a e3a vss npn13G2 Nx=1
XQ3A6 sn d2a e3a vss npn13G2 Nx=1
XQ3A7 sn d2a e3a vss npn13G2 Nx=1
XQ3A8 sn d2a e3a vss npn13G2 Nx=1
XQ3B1 sp d2b e3b vss npn13G2 Nx=1
XQ3B2 sp d2b e3b vss npn13G2 Nx=1
XQ3B3 sp d2b e3b vss npn13G2 Nx=1
XQ3B4 sp d2b e3b vss npn13G2 Nx=1
XQ3B5 sp d2b e3b vss npn13G2 Nx=1
XQ3B6 sp d2b e3b vss npn13G2 Nx=1
XQ3B7 sp d2b e3b vss npn13G2 Nx=1
XQ3B8 sp d2b e3b vss npn13G2 Nx=1
XRDG3A e3a t3 vss rppd w=1u l=47u
XRDG3B e3b t3 vss rppd w=1u l=47u
XMT31 t3 nb vss vss sg13_hv_nmos w=2u l=2u
XMT32 t3 nb vss vss sg13_hv_nmos w=2u l=2u
XMT33 t3 nb vss vss sg13_hv_nmos w=2u l=2u
XMT34 t3 nb vss vss sg13_hv_nmos w=2u l=2u
* RL3 || CL3: w = 1 um for matching (0.5 % of 0.8 V is 4 mV of offset); 80 kOhm x 10 uA = 0.8 V (PTAT: common mode 0.95 V at ss_cold, 1.07 V at ff_hot);
* tau_i = 80 kOhm x about 0.4 pF: 100 fF cmim, the eight collectors, RL3's own capacitance, the
* comparator's input and wiring; the cmim sets the peaking time at 35 ns at tt (30 to 41 ns).
XRL3A vdda sn vss rppd w=1u l=310u
XRL3B vdda sp vss rppd w=1u l=310u
XCL3A vdda sn cap_cmim w=8.2u l=8.2u
XCL3B vdda sp cap_cmim w=8.2u l=8.2u
*
* --- baseline holder (servo): 5-transistor OTA integrating on Cint (node vint), driving an NMOS
* sink that pulls current out of si. NMOS pair w=10u l=5u (offset 7 mV.um/sqrt(50 um2) x sqrt(2)
* = 1.4 mV at d2: the servo holds d2a - d2b at it, and stage 3 multiplies it by 5.4; a larger pair
* would lower it, but its gate capacitance on d2 (0.25 pF here, 50 kOhm) is a pole of the signal path). d2a rising (c1 low, too much
* collector current) turns vint down and the sink off: d2b is the diode side.
XMS1 ds1 d2b ts vss sg13_hv_nmos w=10u l=5u
XMS2 vint d2a ts vss sg13_hv_nmos w=10u l=5u
* Mirror w=8u l=2u: its Vsg at the fast tail's 8 uA a side stays small enough that the diode-side
* input (gate at d2, about 1.3 V) keeps its Vds (w=2u l=4u here cut the fast gm to a fifth). Its
* area sets two things: the charge that leaves ds1 as the fast current fades (C x dVsg, onto vint)
* and the mirror's Vt mismatch, which is the servo's offset at d2 (times 5.4 at sp - sn). At
* w=4u l=1u the threshold spread grew from 0.13 to 0.19 fC, so the area stays.
XMS3 ds1 ds1 vdda vdda sg13_hv_pmos w=8u l=2u
XMS4 vint ds1 vdda vdda sg13_hv_pmos w=8u l=2u
* Awake tail: about 0.5 uA (nb_blr unit at ten times its length): gm about 7 uS; twice that
* settled the wake-up residual a little sooner (12 % against 14 % at tt) but cost 17 e of noise.
XMTS ts nb_blr vss vss sg13_hv_nmos w=2u l=20u
* Fast tail: three nb_blr units (15 uA) switched in while blr_fast: gm about 60 uS.
XMTF1 tf nb_blr vss vss sg13_hv_nmos w=2u l=2u
XMTF2 tf nb_blr vss vss sg13_hv_nmos w=2u l=2u
XMTF3 tf nb_blr vss vss sg13_hv_nmos w=2u l=2u
XMSW ts bfg tf vss sg13_hv_nmos w=4u l=0.45u
* Soft hand-over: the switch's gate follows blr_fast through 500 kOhm and 0.5 pF (250 ns), so the
* fast tail fades out while the loop still tracks. Switched at once, the OTA's mirror (at 0.25 uA
* after 15 uA) slewed for some 0.3 us and left about 3 mV on vint, which is 65 mV at sp - sn
* (vint to sp - sn is K x A3 = 22), with the awake servo's 1.2 us to recover.
XRBF1 blr_fast bf1 vss rhigh w=0.5u l=38.5u
XRBF2 bf1 bf2 vss rhigh w=0.5u l=38.5u
XRBF3 bf2 bf3 vss rhigh w=0.5u l=38.5u
XRBF4 bf3 bfg vss rhigh w=0.5u l=38.5u
XCBF bfg vss cap_cmim w=18u l=18u
* Integrating capacitor: 9 pF cmim.
XCINT vint vss cap_cmim w=77u l=77u
* Actuator: sink of 0 to about 1.8 uA out of si as vint moves from 0.8 to 1.55 V. Degenerated by
* 400 kOhm of rppd (tracks Re and Rd, so the servo's range is centred at every corner), so its noise
* is close to 4kT/400k = 0.2 pA/rtHz and its gm about 2.5 uS: loop gain from vint to d2
* K = 2.5 uS x 275k x 8 = 5.5; tau = Cint/(gm_ota K) = 9p/(7u x 5.5) = 0.25 us by this estimate
* (the blr bench reads a crossover of about 0.3 MHz awake).
XMA si vint sa vss sg13_hv_nmos w=2u l=2u
XRA sa vss vss rppd w=0.5u l=785u
*
* Estimated wire loads (the kit's cparasitic, which follows the corner).
XCw_si si vss cparasitic c=20f
XCw_c1 c1 vss cparasitic c=10f
XCw_d2a d2a vss cparasitic c=10f
XCw_d2b d2b vss cparasitic c=10f
XCw_sp sp vss cparasitic c=20f
XCw_sn sn vss cparasitic c=20f
.ends shaper
