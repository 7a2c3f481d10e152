* goosefe bias generator: two PTAT cores with start-up, the cascode gate, power-down switches,
* a VDDD sense in the VDDA domain and four level shifters 1.2 V -> VDDA.
*
* Core 1 (rhigh): I1 = VT ln(8) / (R1 + Rb / beta), 40 uA at tt; R1 and Rb are rhigh like the CSA's
*   Rf, so Ib(Q1) x Rf carries neither rhigh's spread nor, through Rb, most of the HBT's beta spread
*   (see the core). Reference: the diode-connected hv PMOS w=40u l=1u at vbp, four of the CSA's
*   w=10u l=1u units; the CSA mirrors it 25 x in units of I1/4.
* Core 2 (rppd): Ic = VT ln(8) / R2, R2 = 4 rppd units = 21.5 kOhm -> 2.5 uA per branch; every nb*
*   output is two PMOS units of it, I2 = 5 uA at tt (= VT ln(8) / (R2/2)), into its own w=2u l=2u
*   diode-connected NMOS unit.
* vcasc = Vgs of a replica of the CSA cascode (w=4u l=0.45u at I1/4, the cascode's current density,
*   its source lifted like the cascode's) + (I1/4) x Rd, Rd = 17 rhigh units of 2.69 kOhm: the drop
*   is set by resistor ratios and follows I1, so the CSA's Q1 collector sits at that drop. Rd is rhigh
*   like R1 and carries the replica's own current; an rppd drop would need a third current and a sink
*   to stay ratio-set.
* Power-down (en low, pd high): vbp and the core-2 mirror gate at VDDA, vb*, nb*, vcasc and the
*   collectors at VSS; every npn is then at zero current with Vce <= 0 V.
* The 8x collectors reach vbp through an NMOS gated by en, so they never follow vbp to VDDA (parked)
*   and stay below VDDA - Vgs on wake-up (1.39 V max at 1.98 V); the 1x devices are diodes (Vce = Vbe).
* Budget at tt: core 1 2 x 40 uA, vcasc 10 uA, core 2 2 x 2.5 uA, nb outputs 3 x 5 uA = 110 uA, plus
*   the start-up detectors' weak pull-downs (about 0.2 uA each); no static current in the logic.
*   Power-down: leakage only (0.1 nA at tt, 2 nA at ff_hot, 70 C), the VDDD sense included.
.subckt bias bias_en_l rst_l blr_fast_l mask_l vddd vdda vss vbp vcasc nb nb_blr nb_out rst rstb blr_fast blr_fastb gate bias_ok

*** VDDD sense: sn high while VDDD is absent. The pull-up is gated by VDDD itself, so with VDDD present
*** it is nearly off (Vsg = VDDA - VDDD); two L = 50 um units keep it under 0.1 uA at full Vsg.
XMSN sn vddd vss vss sg13_hv_nmos w=1u l=1u ng=1
XMSP1 sn vddd sp1 vdda sg13_hv_pmos w=0.45u l=50u ng=1
XMSP2 sp1 vddd vdda vdda sg13_hv_pmos w=0.45u l=50u ng=1
* two inverters: vok high with VDDD present, vlo high while VDDD is absent (forces the shifters)
XMSI1N vok sn vss vss sg13_hv_nmos w=0.45u l=0.45u ng=1
XMSI1P vok sn vdda vdda sg13_hv_pmos w=0.9u l=0.45u ng=1
XMSI2N vlo vok vss vss sg13_hv_nmos w=0.45u l=0.45u ng=1
XMSI2P vlo vok vdda vdda sg13_hv_pmos w=0.9u l=0.45u ng=1

*** Level shifters 1.2 V -> VDDA: VDDD inverter (lv), hv NMOS pull-downs driven by the input and its
*** inverse, cross-coupled hv PMOS (weak: L = 1 um, so the NMOS wins at VDDD = 1.08 V, -20 C).
*** a_* is low while the input is high, b_* low while it is low. No static current.
* bias_en_l -> en (high: bias on), pd = NOT en. VDDD absent: b_en forced low -> en low.
XLEP enb bias_en_l vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XLEN enb bias_en_l vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XEAN a_en bias_en_l vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XEBN b_en enb vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XEAP a_en b_en vdda vdda sg13_hv_pmos w=0.45u l=1u ng=1
XEBP b_en a_en vdda vdda sg13_hv_pmos w=0.45u l=1u ng=1
XEF b_en vlo vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XEIN1 en a_en vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XEIP1 en a_en vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
XEIN2 pd b_en vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XEIP2 pd b_en vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
* rst_l -> rst, rstb. VDDD absent: a_rst forced low -> rst high (reset).
XLRP rsi rst_l vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XLRN rsi rst_l vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XRAN a_rst rst_l vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XRBN b_rst rsi vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XRAP a_rst b_rst vdda vdda sg13_hv_pmos w=0.45u l=1u ng=1
XRBP b_rst a_rst vdda vdda sg13_hv_pmos w=0.45u l=1u ng=1
XRF a_rst vlo vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XRIN1 rst a_rst vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XRIP1 rst a_rst vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
XRIN2 rstb b_rst vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XRIP2 rstb b_rst vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
* blr_fast_l -> blr_fast, blr_fastb. VDDD absent: a_blr forced low -> blr_fast high (as on disable).
XLBP bli blr_fast_l vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XLBN bli blr_fast_l vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XBAN a_blr blr_fast_l vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XBBN b_blr bli vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XBAP a_blr b_blr vdda vdda sg13_hv_pmos w=0.45u l=1u ng=1
XBBP b_blr a_blr vdda vdda sg13_hv_pmos w=0.45u l=1u ng=1
XBF a_blr vlo vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XBIN1 blr_fast a_blr vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XBIP1 blr_fast a_blr vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
XBIN2 blr_fastb b_blr vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XBIP2 blr_fastb b_blr vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
* mask_l -> gate = NOT mask_l. VDDD absent: a_msk forced low -> b_msk high -> gate low (masked).
XLMP mki mask_l vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XLMN mki mask_l vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMAN a_msk mask_l vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XMBN b_msk mki vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XMAP a_msk b_msk vdda vdda sg13_hv_pmos w=0.45u l=1u ng=1
XMBP b_msk a_msk vdda vdda sg13_hv_pmos w=0.45u l=1u ng=1
XMF a_msk vlo vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMIN gate b_msk vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMIP gate b_msk vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1

*** Core 1: PTAT in rhigh with a base resistor, I1 = VT ln(8) / (R1 + Rb / beta), 40 uA at tt.
* Why Rb: the CSA's Q1 takes its base current through Rf, so its output sits at
*   x = Vbe + (Ic/beta - Ileak) Rf, and Ic/beta x Rf = VT ln(8) (Rf/R1) x 25/4 / beta for a plain
*   PTAT core: 0.32 V at tt (beta 785 at Q1's density), but 0.84 V with the slow HBT at 70 C (beta
*   340; the kit's beta falls with temperature, to half from -20 to 70 C): x at 1.48 V left the
*   CSA's load 0.14 V at 1.62 V, in triode (pulse, before Rb; the channel did not settle for the
*   pulse and noise benches' gain step there). Rb carries the 8x side's base
*   current (I1/beta): part of the dVBE drops on it, so I1 falls where beta falls, as the noise
*   optimum does (Ic_opt = C_in VT sqrt(beta) / tau, csa.spice). Relative to a plain core at this
*   current (R1_0 = 5.38 kOhm / 4) the core carries 1 / (R1/R1_0 + (Rb/R1_0) / beta) =
*   1 / (0.6 + 279 / beta), beta at the core's density (685 at tt, 566 ss_cold, 989 ff_hot, 305
*   with the slow HBT at 70 C): 0.99 x at tt, 0.92 ss_cold, 1.13 ff_hot and 0.66 with the slow HBT
*   at 70 C, where Ib Rf falls from 0.84 to about 0.55 V (x 1.32 V at 1.62 V, pulse). R1 and Rb are
*   rhigh like Rf, so Ib Rf keeps clear of rhigh's spread.
* Why 40 uA: Rb with the 8x bases' capacitance sets how fast the core settles. At 10 uA (Rb 1.5 MOhm)
*   it took 2 us at ss_cold; at 40 uA (Rb 375 kOhm, with XCRB) it is within 1 % 0.82 us after
*   enable (startup, ss_cold).
* PMOS mirror 1:1; XP1R is the interface reference: w=40u l=1u at I1 is four of the CSA's w=10u l=1u
*   units at I1/4 each, so the CSA mirrors vbp 25 x in units of I1/4.
XP1R vbp vbp vdda vdda sg13_hv_pmos w=40u l=1u ng=4
XP1A vb1 vbp vdda vdda sg13_hv_pmos w=40u l=1u ng=4
* 1x diode; the 8x side is 8 repeated instances (a 10% area sigma per instance averages over 8).
* selft=0 on every core npn: they park at zero current in power-down (self-heating stalls there),
* and at 40 uA and Vce < 1.5 V they dissipate under 60 uW, so the omitted self-heating is negligible.
XQ1A vb1 vb1 vss vss npn13G2 Nx=1 selft=0
XQ1B1 c1 vb1b e1 vss npn13G2 Nx=1 selft=0
XQ1B2 c1 vb1b e1 vss npn13G2 Nx=1 selft=0
XQ1B3 c1 vb1b e1 vss npn13G2 Nx=1 selft=0
XQ1B4 c1 vb1b e1 vss npn13G2 Nx=1 selft=0
XQ1B5 c1 vb1b e1 vss npn13G2 Nx=1 selft=0
XQ1B6 c1 vb1b e1 vss npn13G2 Nx=1 selft=0
XQ1B7 c1 vb1b e1 vss npn13G2 Nx=1 selft=0
XQ1B8 c1 vb1b e1 vss npn13G2 Nx=1 selft=0
* Rb: three of the CSA's Rf units (rhigh w=0.5u l=38.5u, 125 kOhm each), 375 kOhm; about 22 mV of
* the 54 mV dVBE at tt. Its thermal noise (79 nV/rtHz in the dVBE, about 1.5 ppm/rtHz of I1) reaches
* Q1 through vbp (the bleed and load, behind the CSA's 80 kHz filter) and vcasc: unfiltered it
* added about 160 e at tt in quadrature through vbp alone (noise, a run without XCRB). XCRB (0.3 pF)
* across Rb puts a pole near 1.3 MHz on it (ENC at tt as before Rb: 874.7 e, noise, extracted
* core); more capacitance slows the core's settling (0.45 pF: 0.85 us to 1 % at ss_cold, startup).
* XCRB also carries the 8x bases up with vb1 at wake-up (through Rb alone, 1.5 MOhm at 10 uA, they
* were 0.43 V under vb1 0.3 us after enable at ss_cold); Rb's 22 mV then builds with Rb x (XCRB +
* the bases), about 0.15 us. (A switch across Rb while the start-up kick ran settled the core
* 0.08 us sooner at ss_cold, but with it the awake operating point failed in two of thresh's 30
* mismatch samples and in the channel bench with the ground returns, at tt.)
XRB1 vb1 rb1 vss rhigh w=0.5u l=38.5u b=0
XRB2 rb1 rb2 vss rhigh w=0.5u l=38.5u b=0
XRB3 rb2 vb1b vss rhigh w=0.5u l=38.5u b=0
XCRB vb1 vb1b cap_cmim w=14.1u l=14.1u
* R1: 0.6 R1_0 = 807 Ohm, two rhigh units (w=4u l=1.71u, 0.67 kOhm) in series, in parallel with
* three.
XR1A e1 r1m vss rhigh w=4u l=1.71u b=0
XR1B r1m vss vss rhigh w=4u l=1.71u b=0
XR1C e1 r1n vss rhigh w=4u l=1.71u b=0
XR1D r1n r1o vss rhigh w=4u l=1.71u b=0
XR1E r1o vss vss rhigh w=4u l=1.71u b=0
* NMOS switch/cascode gated by en: c1 = min(vbp, VDDA - Vgs), so the 8x collector never follows vbp
* to VDDA on wake-up (c1 <= 1.98 - 0.6 V once the kick runs); wide enough to sit in triode at 40 uA.
XC1 vbp en c1 vss sg13_hv_nmos w=8u l=1u ng=1
* power-down: vbp to VDDA, base and collector to VSS (the 8x bases through Rb)
XP1U vbp en vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
XP1D vb1 pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XP1C c1 pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1
* start-up 1: current-sensed. The detector XS1D is a 0.1 x copy of the reference (gate on vbp); d1
* goes high only once the core carries more than about 5% of I1 (XS1D beats the weak XS1W, 0.2 uA).
* While d1 is low (dead core; precharged low in power-down by XS1R), k1 is high and XS1K (long,
* about 100 uA: vbp carries four times the plain core's mirror gates, and the CSA's 2 pF filter
* while in reset) pulls vbp down through the enable switch XS1E, open in power-down, so the kick
* acts from the first ns of wake-up and during a VDDA ramp. Sensing current rather than the base voltage keeps the kick on
* through the near-dead state (base at 0.63 V, nA) met at -20 C. Two inverters give k1 a full swing.
XS1D d1 vbp vdda vdda sg13_hv_pmos w=4u l=1u ng=1
XS1W d1 vdda vss vss sg13_hv_nmos w=0.45u l=100u ng=1
XS1R d1 pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XS1IN1 d1b d1 vss vss sg13_hv_nmos w=0.45u l=0.45u ng=1
XS1IP1 d1b d1 vdda vdda sg13_hv_pmos w=0.9u l=0.45u ng=1
XS1K vbp d1b ks1 vss sg13_hv_nmos w=4u l=4u ng=1
XS1E ks1 en vss vss sg13_hv_nmos w=4u l=0.45u ng=1

*** vcasc: replica of the CSA cascode at the CSA's unit current (w=10u l=1u: I1/4) on a PTAT drop
*** (I1/4) x Rd, Rd = 17 rhigh units of 2.69 kOhm (ratio-set to R1 and Rb, so Vce(Q1) follows I1:
*** 0.50 V at tt, 0.38 V at ss_cold, 0.66 V at ff_hot, 0.38 V with the slow HBT at 70 C; pulse).
* Its mirror's gate is vbp through a filter (1 MOhm, 2 pF to vdda, 80 kHz): the replica's current
* noise reaches n1 through vcasc, filtered there only by the CSA's 1 pF (corner about 3 MHz), so
* Rb's noise on vbp would reach Q1 almost whole. Bypassed while the bias settles: a
* transmission gate on rst (w=10u) and an NMOS on blr_fast, which holds vcf on vbp through the
* baseline holder's fast window. At ss_cold vbp sits at 0.70 V, where a PMOS half hardly conducts
* and its channel charge does not cancel the NMOS's as blr_fast falls; the half-size NMOS dummy XQSD,
* switched on by blr_fastb, takes the NMOS's back (with a transmission gate there, 2 fC after ready
* read 4.39 / 7.34 / 4.61 % off at tt / ss_cold / ff_hot, against 4.08 / 7.08 / 4.34 % with the
* dummy; wake, in an earlier version of core 1, doc/design-notes.md 107).
XRQ1 vbp q1 vss rhigh w=0.5u l=38.5u b=0
XRQ2 q1 q2 vss rhigh w=0.5u l=38.5u b=0
XRQ3 q2 q3 vss rhigh w=0.5u l=38.5u b=0
XRQ4 q3 q4 vss rhigh w=0.5u l=38.5u b=0
XRQ5 q4 q5 vss rhigh w=0.5u l=38.5u b=0
XRQ6 q5 q6 vss rhigh w=0.5u l=38.5u b=0
XRQ7 q6 q7 vss rhigh w=0.5u l=38.5u b=0
XRQ8 q7 vcf vss rhigh w=0.5u l=38.5u b=0
XCQA vdda vcf cap_cmim w=18.15u l=18.15u
XCQB vdda vcf cap_cmim w=18.15u l=18.15u
XCQC vdda vcf cap_cmim w=18.15u l=18.15u
XCQD vdda vcf cap_cmim w=18.15u l=18.15u
XQBN vcf rst vbp vss sg13_hv_nmos w=10u l=0.45u
XQBP vcf rstb vbp vdda sg13_hv_pmos w=10u l=0.45u
XQSN vcf blr_fast vbp vss sg13_hv_nmos w=1u l=0.45u
XQSD vcf blr_fastb vcf vss sg13_hv_nmos w=0.5u l=0.45u
XPC vcasc vcf vdda vdda sg13_hv_pmos w=10u l=1u ng=1
XNC vcasc vcasc sr vss sg13_hv_nmos w=4u l=0.45u ng=1
XRD1 sr rd1 vss rhigh w=1u l=1.71u b=0
XRD2 rd1 rd2 vss rhigh w=1u l=1.71u b=0
XRD3 rd2 rd3 vss rhigh w=1u l=1.71u b=0
XRD4 rd3 rd4 vss rhigh w=1u l=1.71u b=0
XRD5 rd4 rd5 vss rhigh w=1u l=1.71u b=0
XRD6 rd5 rd6 vss rhigh w=1u l=1.71u b=0
XRD7 rd6 rd7 vss rhigh w=1u l=1.71u b=0
XRD8 rd7 rd8 vss rhigh w=1u l=1.71u b=0
XRD9 rd8 rd9 vss rhigh w=1u l=1.71u b=0
XRD10 rd9 rd10 vss rhigh w=1u l=1.71u b=0
XRD11 rd10 rd11 vss rhigh w=1u l=1.71u b=0
XRD12 rd11 rd12 vss rhigh w=1u l=1.71u b=0
XRD13 rd12 rd13 vss rhigh w=1u l=1.71u b=0
XRD14 rd13 rd14 vss rhigh w=1u l=1.71u b=0
XRD15 rd14 rd15 vss rhigh w=1u l=1.71u b=0
XRD16 rd15 rd16 vss rhigh w=1u l=1.71u b=0
XRD17 rd16 vss vss rhigh w=1u l=1.71u b=0
XPCD vcasc pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1

*** Core 2: PTAT in rppd, 2.5 uA per branch. PMOS unit w=5u l=2u (2.5 uA); vbp2 is internal.
XP2R vbp2 vbp2 vdda vdda sg13_hv_pmos w=5u l=2u ng=1
XP2A vb2 vbp2 vdda vdda sg13_hv_pmos w=5u l=2u ng=1
XQ2A vb2 vb2 vss vss npn13G2 Nx=1 selft=0
XQ2B1 c2 vb2 e2 vss npn13G2 Nx=1 selft=0
XQ2B2 c2 vb2 e2 vss npn13G2 Nx=1 selft=0
XQ2B3 c2 vb2 e2 vss npn13G2 Nx=1 selft=0
XQ2B4 c2 vb2 e2 vss npn13G2 Nx=1 selft=0
XQ2B5 c2 vb2 e2 vss npn13G2 Nx=1 selft=0
XQ2B6 c2 vb2 e2 vss npn13G2 Nx=1 selft=0
XQ2B7 c2 vb2 e2 vss npn13G2 Nx=1 selft=0
XQ2B8 c2 vb2 e2 vss npn13G2 Nx=1 selft=0
* R2: 4 rppd units of 5.38 kOhm (w=1u l=20.6u)
XR2A e2 r2m1 vss rppd w=1u l=20.6u b=0
XR2B r2m1 r2m2 vss rppd w=1u l=20.6u b=0
XR2C r2m2 r2m3 vss rppd w=1u l=20.6u b=0
XR2D r2m3 vss vss rppd w=1u l=20.6u b=0
* NMOS switch/cascode gated by en, as in core 1
XC2 vbp2 en c2 vss sg13_hv_nmos w=1u l=1u ng=1
XP2U vbp2 en vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
XP2D vb2 pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XP2C c2 pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1
* start-up 2: as start-up 1 (detector = one core-2 PMOS unit), the kick scaled to the 2.5 uA core
XS2D d2 vbp2 vdda vdda sg13_hv_pmos w=5u l=2u ng=1
XS2W d2 vdda vss vss sg13_hv_nmos w=0.45u l=100u ng=1
XS2R d2 pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XS2IN1 d2b d2 vss vss sg13_hv_nmos w=0.45u l=0.45u ng=1
XS2IP1 d2b d2 vdda vdda sg13_hv_pmos w=0.9u l=0.45u ng=1
XS2K vbp2 d2b ks2 vss sg13_hv_nmos w=0.45u l=4u ng=1
XS2E ks2 en vss vss sg13_hv_nmos w=1u l=0.45u ng=1

*** nb outputs: two core-2 PMOS units (5 uA) into a diode-connected w=2u l=2u unit, parked at VSS.
XON1 nb vbp2 vdda vdda sg13_hv_pmos w=5u l=2u ng=1
XON2 nb vbp2 vdda vdda sg13_hv_pmos w=5u l=2u ng=1
XONN nb nb vss vss sg13_hv_nmos w=2u l=2u ng=1
XOND nb pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XOB1 nb_blr vbp2 vdda vdda sg13_hv_pmos w=5u l=2u ng=1
XOB2 nb_blr vbp2 vdda vdda sg13_hv_pmos w=5u l=2u ng=1
XOBN nb_blr nb_blr vss vss sg13_hv_nmos w=2u l=2u ng=1
XOBD nb_blr pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XOO1 nb_out vbp2 vdda vdda sg13_hv_pmos w=5u l=2u ng=1
XOO2 nb_out vbp2 vdda vdda sg13_hv_pmos w=5u l=2u ng=1
XOON nb_out nb_out vss vss sg13_hv_nmos w=2u l=2u ng=1
XOOD nb_out pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1

*** Bias good: bias_ok (0 / VDDD) high once both cores carry their current, that is once both start-up
*** detectors are high (d1b and d2b low, each core above about 5 % of its current); the sequencer
*** counts its settling from there. d1 and d2 are held low in power-down (XS1R, XS2R), so bias_ok is
*** low there; with VDDD absent its drivers have no supply. No static current in any state.
* NOR of the two kick enables in the VDDA domain: ok high (VDDA) only with both kicks off.
* Minimum hv sizes: it switches once a wake-up and drives one gate.
XOKP1 okp d1b vdda vdda sg13_hv_pmos w=0.9u l=0.45u ng=1
XOKP2 ok d2b okp vdda sg13_hv_pmos w=0.9u l=0.45u ng=1
XOKN1 ok d1b vss vss sg13_hv_nmos w=0.45u l=0.45u ng=1
XOKN2 ok d2b vss vss sg13_hv_nmos w=0.45u l=0.45u ng=1
* Down-shift VDDA -> VDDD: an hv inverter on VDDD. ok at VDDA (above VDDD) turns the PMOS fully off,
* so it draws no current; ok at 0 gives okb = VDDD. With VDDA absent ok is 0, so okb is high and
* bias_ok low: the flag is never high without the analog supply. hv devices: the gates see VDDA.
XOKSP okb ok vddd vddd sg13_hv_pmos w=0.9u l=0.45u ng=1
XOKSN okb ok vss vss sg13_hv_nmos w=0.45u l=0.45u ng=1
* VDDD inverter (lv, gate at okb: 0 / VDDD only) drives the sequencer's input with a logic edge.
XOKIP bias_ok okb vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XOKIN bias_ok okb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* estimated wire loads (the kit's cparasitic, which follows the corner): outputs running to the
* other blocks, and the switch-control nets
XCw_vbp vbp vss cparasitic c=10f
XCw_vcasc vcasc vss cparasitic c=10f
XCw_nb nb vss cparasitic c=10f
XCw_nb_blr nb_blr vss cparasitic c=10f
XCw_nb_out nb_out vss cparasitic c=10f
XCw_en en vss cparasitic c=5f
XCw_pd pd vss cparasitic c=5f
XCw_bias_ok bias_ok vss cparasitic c=10f
.ends bias
