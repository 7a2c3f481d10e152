* goosefe charge amplifier (CSA): common-emitter npn13G2 input at its noise-optimum current,
* sg13_hv_nmos cascode, sg13_hv_pmos active load fed from the bias through a low-noise RC filter,
* feedback Rf (rhigh, 8 x 125 kOhm units = 1.0 MOhm) in parallel with Cf (cap_cmim 100 fF),
* MOS reset switch across the feedback, calibration capacitor Ccal (cap_cmim 100 fF).
*
* Noise-optimum collector current (why Ic is near 250 uA):
*   series noise   e_n^2 = 4kT (rbb + re) + 2 (kT)^2 / (q Ic)      (collector shot through 1/gm)
*   parallel noise i_n^2 = 2 q Ic / beta                          (base shot)
*   CR-RC (tau = t_peak): ENC^2 = (e^2/8) [ i_n^2 tau + e_n^2 C_in^2 / tau ] / q^2
*   d/dIc = 0 on the two Ic terms gives  Ic_opt = C_in VT sqrt(beta) / tau
*   C_in = 14 pF strip + about 1.3 pF (Cf, Ccal, Cbe, wiring) = 15.3 pF, VT = 25.9 mV, beta = 1000,
*   tau = 33 ns:  Ic_opt = 15.3p * 25.9m * 31.6 / 33n = 380 uA. ENC is flat near the optimum
*   (at Ic_opt/1.5 it rises by 4 %), and 250 uA keeps the CSA inside its power share, so Ic = 250 uA
*   at tt. Ic is 25 units of the bias' core-1 current, PTAT in rhigh and lowered where beta is low
*   (bias.spice, core 1: x 0.99 at tt, 0.92 at ss_cold, 1.13 at ff_hot, 0.66 with the slow HBT at
*   70 C, against a plain PTAT current), as Ic_opt's sqrt(beta) asks: beta at Q1's density is 785 at
*   tt, 660 at ss_cold, 1124 at ff_hot and 340 with the slow HBT at 70 C.
*   At 250 uA: collector shot 2(kT)^2/(q Ic) = 4kT x 52 Ohm; rbb + re of Q1 (eight units) about 20 Ohm,
*   so the series noise is 4kT x 72 Ohm, and base shot 0.28 pA/rtHz.
*
* DC: x = Vbe + (Ib - Ileak) Rf. Ic is set by rhigh ratios like Rf, so Ib Rf carries no rhigh
* spread, and the bias' base resistor takes most of beta's out of it: x is 1.09 V at tt, 1.10 V at
* ss_cold, 1.03 V at ff_hot and 1.32 V with the slow HBT at 70 C and 1.62 V, where the load keeps
* 0.30 V (pulse; with a plain PTAT Ic x reached 1.48 V there, 0.14 V for the load, in triode). The
* cascode gate vcasc = replica Vgs + a drop that follows Ic from the bias holds Vce(Q1) at 0.38 to
* 0.66 V over the corners (pulse); in power-down and reset Q1's collector is switched to its base
* (Vce = Vbe), so the npn never sees more than its Vce limit.
*
* Ports: in (detector), cal (calibration input), x (the CSA's output), si (the shaper's input, through
*        the pole-zero network),
*        rst/rstb (VDDA logic, reset while rst high), vbp (load bias from the bias block),
*        vcasc (cascode gate), blr_fast/blr_fastb (VDDA logic, the servo's fast window: the
*        load-bias filter stays bypassed through it), vdda, vss.
.subckt csa in cal x si rst rstb vbp vcasc blr_fast blr_fastb vdda vss
* Input transistor: eight Nx = 1 units in parallel (the kit's fixed npn13G2 cell, drawn side by side)
* bring rbb + re to about 20 Ohm (one unit: about 135 Ohm, 4kT x 135 would double the series noise);
* Cbe adds well under 1 % to the 14 pF strip.
* selft=0: Q1 sits at zero current in power-down, where the model's self-heating network stalls the
* operating point (NaN at ff_hot); awake it dissipates under 0.3 mW, and at the
* kit's rth of one Nx = 1 unit (3260 K/W) each unit's eighth of that is under 0.5 K, about 1 mV of Vbe.
XQ1A n1 in vss vss npn13G2 Nx=1 selft=0
XQ1B n1 in vss vss npn13G2 Nx=1 selft=0
XQ1C n1 in vss vss npn13G2 Nx=1 selft=0
XQ1D n1 in vss vss npn13G2 Nx=1 selft=0
XQ1E n1 in vss vss npn13G2 Nx=1 selft=0
XQ1F n1 in vss vss npn13G2 Nx=1 selft=0
XQ1G n1 in vss vss npn13G2 Nx=1 selft=0
XQ1H n1 in vss vss npn13G2 Nx=1 selft=0
* Current splitting: the bleed supplies 200 uA of Q1's 250 uA straight into the cascode's source,
* so the load and cascode carry 50 uA. The load's output resistance (Early voltage about 7 V at
* L = 1 um) then rises five-fold and the open-loop gain at x reaches about 1000 with gm(Q1) kept.
* Degenerated: every uA the bleed changes is a uA that Q1 must change, so vbpf is an input of the
* amplifier (undegenerated, 0.1 mV there was 0.25 uA, about 0.36 fC at the input through the
* loop), and the bleed's drain noise counts like Q1's collector noise. XBS (one rhigh unit of the
* bias' kind, w=6u l=1.71u, 450 Ohm at tt: a sixth of the 2.69 kOhm unit) drops 20 bias units' current
* x R/6, 90 mV at tt, free of rhigh's spread like the bias' own drops. At equal current the gate needs 90 mV
* less of Vsg: l=0.5u at the same width gives it back (201 / 116 / 359 uA at tt / ss_cold /
* ff_hot against 205 / 125 / 343 uA undegenerated at l=1u) with half the gate area on vbpf. The
* wider l=1u bleed of the same current (w=600u) put 1.8 pF more on vbpf, which the bias slews
* from VDDA at wake-up: at ss_cold vbpf was still 0.3 mV from vbp at the servo's hand-over and
* the baseline 88 mV off just before the first pulse (wake). gm 1.45 -> 1.07 mS at tt (1.17 ->
* 0.79 at ss_cold, 1.82 -> 1.49 at ff_hot): Q1's current per mV of vbpf (load included) is 17 to
* 21 % lower. Noise: bleed and load 312 -> 213 e at tt (noise, schematic, with XCV). Vsd 1.2 V
* at ss_cold.
XMB n1 vbpf sb vdda sg13_hv_pmos w=200u l=0.5u ng=20
XBS vdda sb vss rhigh w=6u l=1.71u b=0
* Cascode: 50 uA, five 4 um fingers of the bias' replica (w=4u l=0.45u at one unit, 10 uA), the same
* current density, so Vce(Q1) = vcasc - Vgs = the bias' drop at every corner.
XMC x vcasc n1 vss sg13_hv_nmos w=20u l=0.45u ng=5
* Cascode gate decoupling, 1 pF to vss (the rail of Q1's emitter, so Vce(Q1) holds when vss moves;
* to vdda it would bring the supply onto n1). vcasc comes from the bias replica's diode through
* its Rd, about 55 kOhm: with the cascode's gate and the wiring alone (about 70 fF) a 0.5 fF
* neighbour with a 2 V edge moved it by 15 mV, and n1 follows vcasc into Q1's Ccb, i.e. the
* input. 1 pF: 1 mV for that edge; the replica's noise corner falls to 3 MHz, under the shaping
* band (ENC 918 -> 848 e at tt, noise, schematic; 0.5 pF 856 e, 2 pF 844 e); and vcasc, slewed
* from VSS by the replica's 10 uA (0.14 us at tt), follows the bias' own settling: at ss_cold, the
* slowest, it is within 0.6 mV of its level at the servo's hand-over and moves by 0.16 mV after it
* (wake, extracted). (5 pF settled over microseconds and spoiled the wake-up: design notes 30.)
XCV vcasc vss cap_cmim w=25.6u l=25.6u
* Collector reset switch: while rst is high (power-down and the first half of wake-up) Q1's
* collector is tied to its base, so Q1 is a diode that takes the bleed's and the load's current
* (the load's through the feedback reset switch): Vce(Q1) = Vbe, about 0.8 V, in every state,
* and the 14 pF detector charges to Vbe in about 50 ns from the bleed's 200 uA instead of through
* Rf (14 us). Without it the bleed, on before Q1 conducts, lifted n1 to VDDA during wake-up.
* Width: until the input reaches Vbe all of the bleed's current (up to 430 uA at ff_hot) flows
* through it into the detector, with Vds under 0.45 V (so Vce(Q1) < 1.2 V) at Vgs down to 1 V.
* Off (awake) it sees 0.3 V; its junctions add about 20 fF to n1 (a pole near 1 GHz).
* A transmission gate: at ss_cold the NMOS has only VDDA - Vbe = 0.82 V of gate drive, so the PMOS
* (gate rstb at 0 V, well on n1) carries the charging current there, and it conducts harder the
* higher n1 goes (Vsg = n1): 156 uA at n1 = 1.2 V needs W/L near 50.
XMRC n1 rst in vss sg13_hv_nmos w=20u l=0.45u
XMRCP in rstb n1 n1 sg13_hv_pmos w=24u l=0.45u
* Collector clamp for power-down whatever rst holds: with vcasc at VSS this PMOS (its well on n1,
* so no body effect) conducts once n1 is a threshold above vcasc and holds Vce(Q1) near 0.7 V
* against the off bleed's leakage; awake (vcasc 1.35 V, n1 0.5 V) it is off by 0.85 V.
XMCL vss vcasc n1 n1 sg13_hv_pmos w=1u l=1u
* Active load: 5 fingers of the bias' w=10u l=1u reference unit (5 x 10 uA = 50 uA). Vsd,sat about
* 0.2 V; the least headroom over the corners is 0.30 V, with the slow HBT at 70 C and 1.62 V (pulse).
* Its drain noise counts like Q1's collector noise.
XMP x vbpf vdda vdda sg13_hv_pmos w=50u l=1u ng=5
* Low-noise filter of the load bias: 1 MOhm (8 Rf units) and 2 pF, corner 80 kHz, so the bias
* core's noise, multiplied by 25 in the mirrors, is filtered far below the 5 MHz shaping band.
* Body on vss: drawn on the p-substrate, like every rhigh of the cell.
XRF1 vbp nf1 vss rhigh w=0.5u l=38.5u
XRF2 nf1 nf2 vss rhigh w=0.5u l=38.5u
XRF3 nf2 nf3 vss rhigh w=0.5u l=38.5u
XRF4 nf3 nf4 vss rhigh w=0.5u l=38.5u
XRF5 nf4 nf5 vss rhigh w=0.5u l=38.5u
XRF6 nf5 nf6 vss rhigh w=0.5u l=38.5u
XRF7 nf6 nf7 vss rhigh w=0.5u l=38.5u
XRF8 nf7 vbpf vss rhigh w=0.5u l=38.5u
* XCF drawn as four 18.15 um units, the area of one 36.3 um square: the kit's generator draws at
* most 30 um a side. The kit's model counts the area only, so the value is unchanged.
XCFA vdda vbpf cap_cmim w=18.15u l=18.15u
XCFB vdda vbpf cap_cmim w=18.15u l=18.15u
XCFC vdda vbpf cap_cmim w=18.15u l=18.15u
XCFD vdda vbpf cap_cmim w=18.15u l=18.15u
* Bypass of the filter while in reset, so the load current settles within the reset time
* (2 us time constant otherwise): a transmission gate, since at ss_cold vbp sits at 0.7 V, below
* what a PMOS alone (gate at 0 V) passes; the NMOS half carries it there. Equal widths: the two
* halves' channel charges, released onto vbpf as reset ends, then cancel to first order (NMOS at
* twice the width left a 5 mV step on vbpf that the 3 us filter took microseconds to recover, and
* the load current drifted through the first pulse after ready).
XMBYP vbpf rstb vbp vdda sg13_hv_pmos w=10u l=0.45u
XMBYN vbpf rst vbp vss sg13_hv_nmos w=10u l=0.45u
* A second, small bypass holds vbpf on vbp through the baseline holder's fast window as well (it
* ends with blr_fast, 30 cycles after the reset). At the reset release n1 falls from Vbe to its
* awake level (0.2 to 0.3 V) and x moves; through the bleed's and the load's gate-drain
* capacitance that left 2.5 to 5 mV on vbpf, which the 1 MOhm filter gave back over 3 to 4 us,
* after the fast window: x drifted by 3 mV and the baseline by 100 mV through those microseconds
* (wake, tt). Held, vbpf returns to vbp within tens of ns. Minimum devices of equal size: their
* channel charges, released onto vbpf as blr_fast falls, cancel to first order (under 0.2 mV).
XMSBN vbpf blr_fast vbp vss sg13_hv_nmos w=1u l=0.45u
XMSBP vbpf blr_fastb vbp vdda sg13_hv_pmos w=1u l=0.45u
* Feedback resistor: 8 series rhigh units of 125 kOhm (w = 0.5 um keeps their capacitance on x small;
* the shaper's pole-zero resistor uses the same unit, and the layout interleaves them).
XR1 x r1 vss rhigh w=0.5u l=38.5u
XR2 r1 r2 vss rhigh w=0.5u l=38.5u
XR3 r2 r3 vss rhigh w=0.5u l=38.5u
XR4 r3 r4 vss rhigh w=0.5u l=38.5u
XR5 r4 r5 vss rhigh w=0.5u l=38.5u
XR6 r5 r6 vss rhigh w=0.5u l=38.5u
XR7 r6 r7 vss rhigh w=0.5u l=38.5u
XR8 r7 in vss rhigh w=0.5u l=38.5u
* Feedback capacitor: 100 fF cap_cmim unit (same unit as the shaper's Cd), top plate on x.
XCF1 x in cap_cmim w=8.12u l=8.12u
* Reset switch across Rf || Cf: in reset it carries the load's 50 uA from x to the input with
* about 0.1 V across it (w = 1 um left x at the rail during reset, so x jumped 0.7 V at release);
* its off leakage is far below the 10 nA detector current.
* A PMOS beside it (gate rstb, well at VDDA, so no well capacitance on x) carries the load at
* ss_cold, where the NMOS has 0.82 V of gate drive and left x at the rail.
* Release order: the feedback switch opens about 100 ns after the collector switch, through an RC
* on its gates (one Rf unit, 125 kOhm, and 1 pF: its gate ramps over a few hundred ns). While it
* still conducts, the charge that the collector switch and n1's fall (through Q1's Ccb) put on the
* input flows back into x instead of landing on Cf, and x follows its final level as the switch
* opens. Released together, the two switches left x 0.3 V high at ss_cold (1.48 V), decaying with
* Rf x Cf through the servo's fast window: 96 mV of baseline at the first pulse after ready (wake).
XDR1 rst rstf vss rhigh w=0.5u l=38.5u
XDC1 rstf vss cap_cmim w=25.6u l=25.6u
XDR2 rstb rstbf vss rhigh w=0.5u l=38.5u
XDC2 rstbf vss cap_cmim w=25.6u l=25.6u
XMR x rstf in vss sg13_hv_nmos w=10u l=0.45u
XMRP in rstbf x vdda sg13_hv_pmos w=10u l=0.45u
* Pole-zero network (x --(Cd || Rpz)--> si, the shaper's current-mode input): it sits in this cell, not
* the shaper's, so that Rpz and Cd are drawn as one array with Rf and Cf: Rpz*Cd = Rf*Cf holds only
* as far as the units match, and units side by side, interleaved, match best.
XPZ1 x p1 vss rhigh w=0.5u l=38.5u
XPZ2 p1 p2 vss rhigh w=0.5u l=38.5u
XPZ3 p2 p3 vss rhigh w=0.5u l=38.5u
XPZ4 p3 p4 vss rhigh w=0.5u l=38.5u
XPZ5 p4 p5 vss rhigh w=0.5u l=38.5u
XPZ6 p5 p6 vss rhigh w=0.5u l=38.5u
XPZ7 p6 p7 vss rhigh w=0.5u l=38.5u
XPZ8 p7 si vss rhigh w=0.5u l=38.5u
XCD x si cap_cmim w=8.12u l=8.12u
* Calibration capacitor, the same 100 fF unit: the benches measure the charge it injects.
XCC cal in cap_cmim w=8.12u l=8.12u
.ends csa
