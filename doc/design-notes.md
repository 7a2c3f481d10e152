# Design notes: failures met, with cause and fix

Each entry names the bench and corner that showed it. Figures are from the schematic.

## Charge amplifier (circuits/csa.spice)
1. **Charge gain 0.63 instead of about 0.87** (CSA alone, tt). Cause: the 250 uA PMOS load at
   L = 1 um has an Early voltage of about 7 V, so the gain node saw 28 kOhm and the open-loop gain
   at 1 MHz was about 270. Fix: current splitting. A bleed of 20 reference units feeds 200 uA
   straight into the cascode's source; the load and cascode carry 50 uA, and the open-loop gain
   reaches about 1000.
2. **The CSA rose slowly (about 6 ns).** Cause: Rf and Rpz were drawn at w = 1 um, and their
   distributed capacitance sat on x. Fix: w = 0.5 um units. This cut the area, and the
   capacitance, to a quarter.
3. **Load-bias filter bypass off at ss_cold** (startup bench, ss_cold: settling over 4 us). Cause:
   vbp sits at 0.70 V there, and a PMOS switch with its gate at 0 V does not conduct at that level.
   Fix: a transmission gate (PMOS with rstb, NMOS with rst).

## Shaper (circuits/shaper.spice)
4. **Baseline 170 mV off** (CSA + shaper, tt). Cause: the servo's OTA drove si through a resistor
   directly, so the OTA's output current was itself the correction. The "integrator" was a
   proportional stage with a loop gain of 14. Fix: the OTA integrates on Cint at a node with no DC
   path. That node sets the gate of a degenerated NMOS sink at si.
5. **Servo out of range at ss_cold and ff_hot** (pulse bench: vint at a rail, baseline -0.16 V or
   +32 mV). Cause: Re in rhigh (+-25 %, -2300 ppm/K) and an undegenerated actuator in rhigh moved
   the needed correction by more than its range. Fix: Re, Rd, Rb, Rref and the actuator's
   degeneration are all rppd. The CB current, Re's current and the bias then move together
   (PTAT x rppd), and the servo takes up only Rpz's current and mismatch. Re was then raised, so
   that the servo's node sits near the middle of its range at every corner (vint 1.04 to 1.20 V).
6. **Peaking time 52 ns** (tt). Cause: the 330 kOhm rppd Rd has about 60 fF of its own
   distributed capacitance, which made tau_d 47 ns. The CSA's and CB input's rise added about
   10 ns on top. Fix: the cmim capacitors were cut to leave the parasitics inside the 33 ns; Rd
   became 275 kOhm. Peaking is now 36 ns at tt, 42 ns at ss_cold and 32 ns at ff_hot.
7. **Threshold spread 0.19 fC** (thresh, 30 samples, tt). Cause: the baseline offset at sp - sn
   had a sigma of 21 mV. Stage 3 had one tail per side, so the tails' mismatch (about 1.2 %, into
   80 kOhm) was an output offset; four npn per side also contributed. Fix: a common tail with
   emitter degeneration, eight npn per side, and RL3 at w = 1 um. The baseline sigma fell to
   10 mV and thr_sigma to 0.125 fC.
8. **Peaking time 50 ns after a larger servo pair** (pulse, tt). Cause: a w=20u l=10u servo input
   pair puts 1 pF on d2, and with RL2 = 50 kOhm that is a 50 ns pole in the signal path. Fix: back
   to w=10u l=5u (0.25 pF). The servo's own offset, 1.4 mV x 5.4, is carried in the threshold
   spread.

9. **Threshold spread 0.151 fC after the peaking time was centred** (clean-clone run, tt). Cause:
   the larger CL3 lowered the gain, and the offsets that the servo leaves at d2 (stage 3's pair
   and the servo's own) are referred to the input through the gain ahead of d2. Fix: stage 2's
   gain from 6 to 8 (Rdeg2 7.3 kOhm). The spread is now 0.135 fC and the gain 152 mV/fC at tt.

10. **The common-base npn saw Vce = VDDA in power-down** (fixed: entry 31) (power bench at ff_hot, read from
    its parked window: 1.98 V; stage 2 and 3 npn under 0.25 V). Cause: with the bias off, Rd pulls
    c1 to VDDA and Re pulls si to VSS, and no current flows to lift si or drop c1. A clamp between
    c1 and si would draw several uA in power-down against the 2 uA row. Not fixed yet; listed in
    signoff/pending (shaper_cb_vce). A likely fix: a high-side switch on Rd, off in power-down.

## Comparator (circuits/comparator.spice)
11. **Hysteresis 37 mV, then 60 mV.** Cause: the cross-coupled load ratio (1.2) and then an NMOS
   decision latch (1.25) were far too strong, because both input pairs are compressed at the
   threshold. Fix: hysteresis is a small current (0.25 uA), steered by the decision onto the
   winning side of the load.
12. **64 ns delay, and a 40 mV pulse that never fired.** Cause: a latching load swung d1/d2 from
    rail to rail, drove the inputs into triode and left large capacitances to slew. Fix: a plain
    diode load with small swing, with the decision made at a separate high-impedance node.
13. **Delay spread 5.6 ns** between 40 mV and 800 mV overdrive (comp bench), and a walk of
    16.4 ns (walk, tt, limit 15). Cause: the decision node h charged from a few uA, and the long
    loads and 50u/2u inputs put about 0.3 pF on d1/d2. Fix: 20 uA tails, inputs at w=40u l=1u,
    loads at l=1u and the side-2 mirror at l=0.6u; idle current is 90 uA. The spread is now
    2.6 to 3.2 ns, and the walk is 12.5 ns at tt. Partly cross-coupled loads, a feedback PMOS at
    h and a cascode on the mirror were each tried and were slower.

## Bias (circuits/bias.spice)
14. **The core's cascode, gated by vcasc, had a second stable state** at about 6.8 uA. Cause:
    vcasc falls with I1, so the 8x collectors saturate and hold the core low. Fix: an NMOS gated
    by the enable, in triode.
15. **Voltage-sensed start-up let go too early at -20 C.** The core restarted only after 0.5 us.
    Fix: current sensing, with a 0.4x PMOS copy of the reference against a 0.2 uA weak pull-down.
16. **A kick into the base node slewed vbp too slowly** (about 0.5 us). Fix: the kick pulls vbp
    down directly, through an enable switch.
17. **The parked operating point fails** (.op at ss_cold, and in the whole channel with the bias
    off; one mismatch sample of thresh too, which then started from a transient operating point
    with x at the rail and read 1.2 fC). Cause: parked, the servo's vint (9 pF between off
    devices) and a few other nodes have no DC path. Fix: the bench fixture puts 1 TOhm from every
    node to ground (1 pA per volt); the startup bench ramps its supply from 0 V.

## Wake-up (wake bench; recorded attempts on wake.gain_dev_pct, wake.false_hits, wake.vce_max_v)
18. **Vce(Q1) 1.75 V during wake-up** (tt; 1.96 V at ff_hot). Cause: the bleed turns on before
    the input has charged to Vbe (the 14 pF detector starts at 0 V), so nothing takes its 200 uA
    and n1 rises to VDDA. Fix: in reset a switch ties Q1's collector to its base. Q1 is then a
    diode, and the bleed charges the detector in about 50 ns. A PMOS clamp gated by vcasc covers
    power-down whatever rst holds. Vce is now 0.75 V (tt) and 0.95 V (ss_cold).
19. **x at the rail during reset, then a 0.7 V jump at release** (tt). Cause: the w = 1 um reset
    switch could not carry the load's 50 uA. At ss_cold both NMOS switches had only 0.82 V of gate
    drive. Fix: wider switches, each with a PMOS beside it (gate rstb), forming transmission gates.
20. **Baseline 80 to 100 mV off after blr_fast drops** (attempt 2; false hit at tt). Cause: switched
    off at once, the servo OTA's mirror slewed from 15 uA to 0.25 uA, and its gate charge landed
    on vint. From vint to sp - sn the gain is K x A3 = 22. Fix: the fast tail's switch follows
    blr_fast through a 250 ns RC, a soft hand-over. Result: no false hit at tt; gain deviation
    28 % at tt.
21. **Attempt 3: smaller servo mirror (w=4u l=1u).** Less gate charge: 14 % at tt. Its Vt
    mismatch, however, raised the threshold spread from 0.145 to 0.19 fC, so the mirror went back
    to w=8u l=2u (23 % at tt).
22. **Attempt 4: faster awake servo (1 uA tail).** 12 % at tt, but 17 e more noise; reverted. A
    shorter load-bias filter (250 kOhm) was also tried: no gain at ss_cold, and 22 e more noise;
    reverted. Equal NMOS/PMOS widths in the filter bypass kept (its charge injection left a 5 mV
    step on vbpf). What is left is the change in the servo OTA's offset between its fast and
    awake currents (about 2 mV at d2, x 5.4) and the slow settling of the load-bias filter. Both
    are open: wake_gain and wake_false stay in signoff/pending.

## Baseline holder, second design (wake bench, blr bench; its own attempts)
The design of entries 20 to 22 changed one OTA's tail between a fast and an awake current; as the
fast current faded, the mirror's diode node moved by 0.35 V and its gate charge landed on vint.
The second design has two OTAs on vint: an awake OTA at about 50 nA (weak inversion, crossover
30 to 50 kHz, output current limited to its tail, so a hit leaves little on Cint), always on, and
a fast OTA (15 uA) that drives vint through a transmission gate only while blr_fast. The gate opens
at once when blr_fast falls and the fast tail fades 250 ns later, so nothing of the fast OTA's
collapse reaches vint; the two OTAs share no device.
27. **Attempt 1: the two OTAs' nulls 3.4 mV apart at d2** (blr bench, tt: d2_fast_mv -3.27 against
    d2_awake_mv 0.13; 18 mV at sp - sn, 6 % of a 2 fC peak, which the 2 us awake loop takes up only
    after the first pulse). Cause: the fast OTA's systematic offset: its mirror's diode sits at VDDA
    - Vsg while vint sits at about 1.1 V. Longer devices (pair w=8u l=4u, mirror w=16u l=8u) made it
    worse (-4.5 mV tt, -7.1 mV ss_cold): the mirror's Vsg rose to 1.18 V and the diode-side pair
    went near triode (Vds 0.29 V). Fix: a narrow, long pair (w=4u l=4u) and a wide mirror (w=40u
    l=2u), and a wider actuator (w=8u, vint lower): -0.47 / -1.80 / +1.41 mV at tt / ss_cold / ff_hot.
    What stays (nominal, and the pairs' random offsets) is a baseline step at the hand-over that the
    awake servo removes over its 2 to 5 us.
28. **Operating point failed at ff_hot and ss_cold** (blr bench, NaN in the npn's self-heating
    network). Fix: selft=0 on every npn of the shaper (under 10 uW each).
29. **Attempt 2: baseline 110 mV off at the first pulse** (wake, tt) with vint within 9 mV.
    Cause: the common-base npn's base vb1 (2 pF filter, 115 kOhm, 0.23 us) was still settling at
    the hand-over: it slews at 5 uA from power-down, and the reset-release step knocks it through
    the CB's base current; each mV on vb1 is 3 nA at si and 14 mV at sp - sn. Shrinking the filter
    to 0.25 pF: ENC 864 -> 1245 e (noise, tt); 4 pF: 901 e; both rejected. Fix: four copies of the
    vb1 branch hold vb1 through a gate while blr_fast. First with one supply switch in series with
    the copies: they sat 4 mV low (its drop cut their Vsd; 28 % at tt). Fix: each copy with its own
    diode, the switch in the diodes' NMOS leg, the copies' current stopped by the delayed bfg after
    the gate has opened: 0.76 % at tt (old sequencer).
30. **A 5 pF filter on the cascode gate** (the noise shares showed vcasc's noise, through n1's
    capacitance, as the largest part of the bias group: ENC 858 -> 818 e at tt). Through the bias
    replica's impedance vcasc then settled over microseconds (n1 0.37 -> 0.515 V from 1.2 to 3 us)
    and the wake gain deviation at tt went to 30 %. Reverted; left to the noise redesign.
31. **The common-base npn in power-down** (entry 10). Fix: a power-down detector in the shaper (nb
    unit against a 0.1 uA pull-up) switches Rd's top off, ties the CB's collector to its emitter
    and parks vint at VSS (it floated between off devices). Every npn's highest Vce is now printed
    by the wake bench (npn_vce_max_v): the CB's stays above 1.5 V during wake-up at ss_cold (1.57 V),
    and stage 3's sp side reaches 1.54 to 1.65 V; open (signoff/pending).
32. **Attempt 3, with the bias-good sequencer: a false hit at ss_cold, 5.2 % at ff_hot** (wake). The
    reset now ends later (after bias_ok and its settling count) and the fast window is 15 cycles.
    At ss_cold x overshoots to 1.48 V at the reset release; through the load's gate-drain
    capacitance this left about 5 mV on the load-bias filter (vbpf), which recovers over the
    filter's 3 us, and every mV there is about 1 mV on x (through Ib x Rf) and 12 mV at sp - sn. A
    10 pF filter cap (gain 155 -> 164 mV/fC and ENC 858 -> 811 e at tt, as the signal no longer
    reaches vbpf) loaded core 1's reference through the bypass: ready at 2.1 to 2.3 us and no
    start at ss_cold; rejected. Fix: the bypass is held through the fast window (blr_fast), so the
    release step is gone before it lets go.

33. **Attempt 4: the CB base bias rebuilt** (wake, all corners). The copies of entry 29 held vb1
    nominally, but their mirror mismatch (about 1 % of the 0.55 V drop) would be left on vb1 at the
    hand-over, and stopping their current kicked nb and vb1 by 1.6 mV (ff_hot). Fix: one branch at
    50 uA into 11 kOhm with 10 pF (115 ns; ENC 856 e at tt against 864 e; 951 e with 5 pF). With
    the bias-good sequencer: 0.9 % at tt and 3.3 % at ff_hot (met); at ss_cold x's reset-release
    overshoot (1.48 V) leaves about 3 mV on the load-bias filter, recovering over 3 us: one false
    hit; open. Holding the filter's bypass through the fast window instead (1 um and 10 um
    switches, and a 250 ns delayed release) left the baseline 67 to 320 mV off at ready or the CSA
    at its rail at ss_cold; reverted.
34. **Power-down current 56 to 107 uA** (crossing runs, supply bench, every corner). Cause: vint was
    parked at VSS while the servo OTAs' pair gates sit at VDDA in power-down: each pair, turned
    round, carried its mirror's current into vint. Fix: vint parked at VDDA (pd_current 3.6 nA at
    ff_hot).
35. **Operating point failed at ff_hot** (pulse, noise, loop, blr in the clean-clone run). Causes:
    Q1's self-heating network (NaN), and the fast OTA's output vf floating behind the open gate in
    the awake state. Fix: selft=0 on Q1 (under 0.5 K at 0.3 mW with the kit's rth), vf and the fast
    mirror's gate pulled to VDDA after the hand-over. Wider iteration and stepping options
    (itl1, gminsteps, srcsteps) made it worse; not kept.
36. **Threshold spread 0.162 fC** (thresh, 30 samples, tt) after the comparator's input pairs were
    cut to a quarter of their area (entry 40) and with the awake servo in weak inversion. A larger
    awake mirror (w=16u l=8u) left it at 0.162 fC. Open (signoff/pending).

## Sequencer and benches
23. **A reset held low from t = 0 was never seen** by the RTL's asynchronous reset in d_cosim,
    because its inputs start at 0 and only changes are passed on. Fix: a 50 ps start pulse, ORed
    into rst_n in the bench's sequencer wrapper (benches/seq.inc).
24. **Charge meter 1.3 % low** (tests/measure/charge.sp: 20 mV into an ideal 100 fF read
    1.974 fC). Cause: at a 0.25 ns time step the 1 ns edge's current is not resolved. Fix: every
    charge-measuring transient runs at 0.1 ns (2.00 fC within 0.1 %).
25. **func at ff_hot: 4 of 5 windows with every hit right.** Cause: the channel bench stepped
    by the nominal 100 fF, and at ff_hot (cmim bcs) the 1.25 fC window held 1.13 fC, which is
    neither a hit charge nor a no-hit one. Fix: every step is sized by the calibration capacitor
    measured in the same run (channel and walk).
26. **ngspice control traps.** `<` and `>` inside `let` are file redirections, so the benches use
    lt/gt. A vector made with `let` lives in the plot that was current, and every `tran` opens a
    new one: searches keep their state in shell variables (thresh). A failed `.meas` voids the run.

## Bias and sequencer (bias-good release, start-up bench)
37. **A 1 % band around VT ln(8)/R was never reached** (startup, all corners: ratio 1.013 to 1.041).
    Cause: the npn's emission coefficient (nf 1.018 and its temperature term), the mirrors' Vds and
    the Early effect. Fix: settle to 1 % of the final current, with the final current held to 0.9 to
    1.1 of VT ln(8)/R in both cases, or no figure.
38. **The channel's operating point failed at VDDA = 0** (startup, ramp case, tt: every npn at zero
    current). Fix: the ramp starts at 0.1 V and drops to 0 within 10 ns.
39. **The load bias reached 0.1 % only 1.04 us after bias_ok at ss_cold** (startup). Cause: the
    filter's bypass conducts about 2 uA at vbp = 0.7 V. Fix: a 46-cycle settling count after
    bias_ok; the phases after the release fixed at 15 + 3 cycles, so ready stays under 2 us. With
    1 + 1 cycles (count 0) there was a false hit at ss_cold and ff_hot; with 8 + 3 or 12 + 3 still one
    at ss_cold.
40. **blr_fast fell in the same cycle as rst at count 0** (Icarus). Cause: the phase counter started
    from the next-state reset value. Fix: count from the registered rst.
41. **A core 2 start-up fault is caught only at tt and ss_cold**: at ff_hot leakage starts core 2
    within 0.28 us (fault bias2_no_startup).

## Comparator (threshold common mode, output return)
42. **The channel fired at 0.55 fC at ss_cold when set to 0.7 fC** (thresh, 30 samples; wake). Cause:
    the threshold's common mode (VDDA - 0.8 V, 0.82 V at ss_cold) put the threshold pair's tail
    (W/L 5) near Vdsat: its current, and so the threshold's weight, fell. Fix: tails of W/L 40 at
    l = 8 um (saturated from about 0.15 V), and a fixed threshold common mode of 1.0 V inside the
    measured range at every corner (row thr_nominal).
43. **The channel fired 5 % high at 0.7 fC** against the 2 fC gain. Cause: the larger signal pair's
    gate capacitance is bootstrapped by its tail (91 fF at balance, 67 fF at 100 mV), so the
    shaper's peak per fC fell with charge; at ss_cold the walk, read at a true 0.7 fC, passed 15 ns.
    Fix: input pairs at a quarter of the area with 60 fF of linear cmim a side in their place; the
    threshold spread paid for it (entry 36).
44. **The sink sat in triode with the 10 kohm receiver** (out 0.17 V at ff_hot). Fix: an 8 kohm
    receiver (out about 0.4 V on at every corner, above the sink's 0.25 V compliance).

## Noise bench (shares)
45. **490 e of the 858 e at tt were unaccounted for.** The shares show them: bias through vcasc and
    nb, the shaper's local references (the CB base and c1ref filters have corners in the shaping
    band), the stages, Rpz and the servo. The CB base bias was rebuilt (entry 33); vcasc's filter
    waits for the noise redesign (entry 30).
46. **ngspice's per-device integrals in the integrated noise plot are wrong** (one stage-3 resistor
    read 9858 e there against 9.5 e from its own density). Fix: the bench integrates the spectra
    itself (benches/meas/specint.ctl).
47. **The shares' parsing took 17 s at first**: every ngspice command slows with the vectors held.
    Fix: the transient and integrated plots are dropped first (the bench runs in about 21 s).
48. **abs(q) read a wrong-sign charge as the same gain** (gain measurement). Fix: the charge keeps its
    sign; a test covers it.

## Wake-up: the reset release and the awake servo's start (wake bench)
The second baseline holder (entries 27 to 36) met wake_gain at tt and ff_hot and missed it at
ss_cold (31 %). Waveforms of the wake bench (x, n1, vbpf, d2, vint and the awake mirror's ds1,
dumped from signoff's run folder) showed four causes; each fix below was run on its own first.
49. **x 0.3 V high after the release at ss_cold** (1.48 V, decaying with Rf x Cf, 52 mV left as
    the fast window ended). Cause: the collector switch's channel charge and n1's fall (Vbe to
    0.43 V, through Q1's Ccb) land on the input node and, with both switches opening together, on
    Cf. Fix: the feedback switch's gates through one Rf unit and 1 pF, so it opens 100 to 200 ns
    after the collector switch and the charge flows back into x: ss_cold 31 -> 4.1 %, but tt
    2.67 -> 7.4 % (below). A 50 ns RC left 16 mV of baseline at the first pulse at ss_cold, 200 ns
    +6 mV (ideal RC in a scratch copy of the run).
50. **A 100 mV baseline excursion over the 10 us after ready at tt** (sp - sn from 0 at the
    hand-over to -120 mV at 6 us and back to -27 mV at 12 us; the first pulse only caught its
    start). Cause: the awake OTA's mirror node ds1 was at VDDA in power-down and at 25 nA came down
    at about 60 mV/us (1.52 V at 1.5 us, 1.25 V at 6 us); meanwhile the mirror gave vint less than
    the pair took, and vint fell against the servo's own sense. Fix: a 0.5 uA sink holds ds1 near
    its level while rst is high, and a smaller mirror (its pole gate capacitance over gm): the
    excursion became +24 mV (w=8u l=2u); with the w=16u l=8u mirror and the same sink, +87 mV.
51. **2.5 to 5 mV left on the load-bias filter at the release** (vbpf, every corner), given back
    over 3 to 4 us. Cause: n1's fall and x's move through the bleed's and the load's gate-drain
    capacitance, after the bypass had opened. Driving the bypass from the slow RC node did not help
    (at vbp, mid-rail, the gate turns off early in the ramp: still -2.4 mV); a sharpened, delayed
    bypass (RC and two inverters) failed the operating point at tt. Fix: a second, minimum-size
    bypass held through the fast window (blr_fast): -0.2 mV.
52. **x still 2.6 mV from its level at the hand-over at ss_cold** with a 15- and then a 30-cycle fast
    window (4.1 % on the first pulse). Cause: after the release x climbs by Ib x Rf (0.25 to
    0.32 V) with Rf x Cf (up to 170 ns at ss_cold), and every mV of x left at the hand-over is about
    12 mV at sp - sn through Rpz. Fix: the release 21 cycles after bias_ok (was 46; the bias
    settles inside the fast window, where the servo follows it and the filter stays bypassed) and a
    36-cycle fast window (six Rf x Cf at ss_cold): wake_gain 0.53 % (ss_cold), 1.88 % (ff_hot),
    ready 1.79 us at both.
53. **Threshold spread 0.162 fC** (thresh, 30 samples, tt; entry 36). The groups' shares (scratch
    runs with mismatch in one group at a time): the comparator's NMOS mirror XM7/XM8 10.5 mV at
    sp - sn (its error counts 2.5 times at the trip, where both pairs sit 100 mV off balance),
    stage 3's npn 8.7 mV, the awake OTA's pair 7.0 mV; 24 mV in all. Fix: 10 kOhm of rppd under
    XM7/XM8 (comparator 15.1 -> 6.9 mV), and the awake OTA senses sp - sn, so stage 3's offset is
    taken up too (baseline 13 -> 1.6 mV): 0.056 / 0.067 (29 samples) / 0.050 fC.
54. **Awake loop margin 71 deg** (blr, tt) at 10 nA with the w=16u l=8u mirror (its pole near the
    crossover). Fix: w=4u l=2u (86 deg).
55. **Peaking time 28.3 ns at ff_hot** (pulse) once the awake pair's 50 fF moved onto sp/sn. Fix:
    CL3 130 fF (29.1 ns), then Rdeg3 10.9 kOhm for the gain (139 -> 152 mV/fC). ENC rose from 901
    to 929 e at tt (tau_i longer, the d2 pole shorter): open.
56. **Operating point failed in mismatch samples** (thresh, ss_cold and ff_hot) with the awake tail
    at w=1u l=500u. Fix: w=0.5u l=250u, the same ratio.
57. **The common-base npn at 1.57 to 1.66 V during wake-up.** Cause: Rd's switch and the collector
    tie let go with the bias while vb1 was still a Vbe short. Fix: released through a 0.28 us delay
    of nb current into cmim (pdd): 0.94 to 1.00 V.
58. **Stage 3's off side at 1.52 to 1.72 V at ff_hot** (wake) while the fast servo brings vint down
    from VDDA: the on side saturates, draws base current from d2, and the tail node follows.
    Tried: stage 2's outputs tied through the delay and stage 2 at 2 to 4 times its current (both
    moved operating-point convergence or gave a false hit at ss_cold); a diode clamp on sp/sn
    (1.40 V, but wake_gain 4.9 % at ff_hot and the gain 1.7 % lower at tt). None kept; open.
59. **Operating points failed after unrelated changes** (make test: channel, walk, thresh, dpulse,
    wake at ss_cold or ff_hot; x left at 1.61 V by the transient fallback). A start on vint made the
    parked and fast-mode points fail. Fix: Newton starts on x and the input for the benches that
    start awake (benches/awake.inc); the first version named xch.in, which does not exist, and
    failed at ff_hot; corrected to in.
60. **dpulse gave no figure at ff_hot and a wrong state at ss_cold** (make test, clean clone): at
    the starting threshold of 0.07 V the operating point failed at ff_hot and reached only the
    transient fallback at ss_cold, with sp - sn at -1 V (the gain step read -0.57 fC). At 0.1 to
    0.5 V the same deck converges at both by gmin stepping. Fix: dpulse starts at 0.2 V; the gain
    step reads sp - sn, so no figure depends on it. Then the 80 fC pair at tt printed a walk of
    -12.6 ns: the delay was taken from the first point below VDDD/2, and the output was still low
    from the 80 fC pulse at the second step. Fix: the delay from the first fall in the window
    (benches/meas/falls.ctl, mtfall, with its own test cases); 3.3 ns.
61. **Threshold spread 0.117 fC at ss_cold and 0.108 fC at ff_hot** (thresh, 30 samples) against
    0.061 fC at tt: one sample each read 0.20 fC (ss_cold 29) and 1.20 fC (ff_hot 30), the ends of
    the search. Cause: their operating points went to ngspice's transient fallback and started the
    shaper at a rail (sp - sn -1 V; the gain step read -0.30 fC); tran's operating point starts
    Newton from the end of the previous analysis, and `op` from scratch converged in both. The deck
    printed a figure all the same. Fixes: each trial re-reads the deck (alterparam, reset); the
    gain step and every trial refuse a channel that is not settled (an error, no figure); a start
    on sp, sn and vint in thresh only (6 of 90 samples needed it; in the fixture, the start on vint
    made the fast-mode and parked points of other benches fail). From the fallback's state the awake
    servo (slew about 1 mV/us) had not brought the baseline back 60 us later: only a wake-up
    through the fast mode restores a baseline that has been driven off. With those fixes one
    ff_hot sample still stopped: the op of every trial (threshold at its trial value, about 0.1 V,
    from t = 0) failed in the fallback while the gain step's op at 0.2 V converged. Fix: `op`
    before every tran, and each trial starts at the gain step's operating point (threshold 0.2 V
    at t = 0, moved to the trial value from 20 to 70 ns; hits read after 0.15 us). After: 30 of 30
    samples at each corner, sigma 0.075 fC at ss_cold and 0.055 fC at ff_hot (mean 0.701 and
    0.685 fC; thresh, schematic, 30 samples).
62. **The threshold's common-mode range collapsed to 0.70-0.72 V at the crossing ff, 1.62 V,
    70 C** (comp, make crossings). Cause: the shaper's outputs sit at VDDA - 0.8 V x T/300 K,
    0.705 V there, under the comparator's input range (0.83 V at ff_hot): the signal pair's tail
    node is at 0.12 V, under its saturation voltage, so its current falls against the threshold
    pair's, which moves with the threshold's common mode (operating point of the comparator at
    that corner with a 100 mV threshold: trip 94.3 mV at a threshold common mode of 0.705 V,
    100.7 mV at 0.82 V, 102.1 mV at 1.0 V; the same 0.705 V signal common mode at 1.98 V gives
    96.3 mV). The channel at the benches' 1.0 V trips 2.3 % high there. Not fixed yet
    (signoff/pending, crossing_thcm): the shaper's output common mode should not fall with VDDA
    and temperature, or the comparator's range should reach lower.
63. **The comparator bench gave no figure at the crossing ss, 1.98 V, -20 C** (comp, make
    crossings): its transient stopped with "timestep too small" at the common-mode copy's tail node
    (xcm.ta) at 4.86 us, as that copy neared its trip on the first input ramp. The channel and wake
    benches at that crossing work. Cause not found yet; not fixed (signoff/pending, crossing_comp).
64. **The peaking time moved by 10 ns once the shaper was drawn** (pulse, extracted csa and shaper,
    schematic comparator): 36.9 / 43.1 / 49.9 ns at ff_hot / tt / ss_cold, over the 45 ns row at
    ss_cold, and the gain fell from 164 to 120 mV/fC at tt. Cause: the drawn wiring (extracted) puts
    about 100 fF on each of sp and sn, 90 fF on d2a/d2b (a 4.6 ns pole with RL2) and 31 fF on c1,
    against the 20 and 10 fF estimated before. Removing the estimated loads alone had put it at
    26.0 ns at ff_hot on the schematic (under the 28 ns row), so the circuit had been tuned on
    them. Fix: the shaper's CL3 from 9.35 to 5.5 um (130 to 45 fF), Cd1 from 3.2 to the kit's
    smallest 2 um, and the comparator's 60 fF stand-in input loads removed (tried on copies: CL3
    6.3 um with the stand-ins 34.1 / 46.0 ns; without them 31.9 / 42.8 ns). After, with all three
    blocks drawn: 31.6 / 36.7 / 42.2 ns at ff_hot / tt / ss_cold (pulse, extracted).
65. **The calibration meter read 8 % more charge on the first drawn CSA** (pulse, extracted csa:
    2.17 fC for 2.00 fC at tt). Cause: the meter sits at the cal pin and the pin's track ran
    across the cell: 4.8 fF to vss, 1.5 fF to vcasc, charged by the step but never reaching the
    input. Fix: the cal pin sits on Ccal's own top-plate strap (cal to vss 1.5 fF, to in 0.9 fF,
    extracted): the meter reads 1.5 % high at most.
66. **Magic drew nothing at the first try** (layout/core.tcl): after `gds read` of the kit's cells
    the box stayed in a read-only cell, and gencell placed the device there ("the box is in cell
    cap_cmim_..., not in the edit cell"). Fix: `box values 0 0 0 0` after loading each top cell.
    Also: `load CELL` reads a stale CELL.mag from the working folder, so each Magic run starts in
    an empty folder and saves no .mag; the kit's generator draws a cap_cmim of at most 30 um a side
    (XCF is four 18.15 um units); and LVS does not see a shorted Rf unit (a shorted unit is
    dropped, series units are merged, resistor bodies are not compared), so the layout fault is
    caught by the CSA's charge ratio on the extracted netlist (blk_csa), not by LVS.
67. **On the extracted core, walk and channel gave no verdict at tt** (`.ci/run` of commit 16dcc6c;
    walk also on 6e04bf4): their second analysis (after `alter vth`) started its operating point
    from the gain step's end state; dynamic and true gmin stepping and source stepping failed and
    ngspice fell back to a transient operating point, from which the windows' hits were missing
    (channel: a metered charge 180 % off its setting, so no verdict). One attempt, in a replay of
    walk at tt: `reset` after `alter vth` let a plain `op` converge (dynamic gmin stepping), but
    with `reset` before both alters the transient's operating point still failed (source stepping,
    then "Transient op failed, timestep too small") and no window gave a hit, so the reset was not
    kept. Not fixed (signoff/pending).
68. **The wake bench gave no figure at all since the pole-zero moved into the CSA cell** (`.ci/run`
    of commit 16dcc6c: wake_ready, wake_gain, wake_false, vce_max, npn_vce and the count rows with
    "RHS vecmax(v(xch.xsh.c1)-v(xch.xsh.si)) invalid"). Cause: si became a port of the shaper, so
    the net is xch.si, not xch.xsh.si; the missing vector is an ngspice error, which voids the run.
    Fix: the probe reads xch.si (benches/wake.sp). The figures quoted from the wake runs' logs
    (ready, gain, false hits, npn Vce) were printed before the error; the rows were not judged.

## Wake-up on the drawn core (wake bench, extracted csa, shaper and comparator)
69. **The servo's hand-over kicked the CSA through its drawn routing channel** (wake, ff_hot,
    extracted core, commit 4a3d94f: one false hit, 8.1 % on the first pulse, 148 mV of baseline at
    ready). As blr_fast fell, vcasc dipped by 211 mV, n1 by 165 mV and x rose by 114 mV (the
    cascode starved while the load kept on); sp - sn swung -161 then +211 mV. Cause: in the CSA's
    channel blr_fast ran beside vcasc (8.1 fF) and rst beside vbpf (11.9 fF): 34.1 fF between the
    six logic nets and vcasc, vbpf, x, in and n1 (build/pex/csa.spice). Fix (layout/csa.tcl,
    circuits/csa.spice): the logic tracks at the bottom of the channel under a vdda track, with
    vss between blr_fast and blr_fastb (side by side, blr_fastb's early rise lifted blr_fast
    above VDDA); blr_fast and blr_fastb pinned at the right edge, next to their only devices, so
    their tracks pass under no other drop; XCV, 1 pF from vcasc to vss. Logic to vcasc 8.43 ->
    0.54 fF, to vbpf 13.99 -> 2.42 fF, 34.1 -> 12.2 fF in all (what is left is mostly inside the
    reset switches, whose edges fall in the fast window). After, same bench and corner: vcasc
    -0.35 mV, n1 -0.69 mV, x -3.4 mV for 1 ns (si's kick through Cd, below), sp - sn 58 mV at
    ready (threshold about 106 mV) and no false hit.
70. **The x shift that stayed with the vcasc coupling removed** (wake, ff_hot, copies of the
    extracted netlist). Three paths: (a) Rf integrates the x spike: 114 mV for a few ns put about
    0.3 fC through a lumped 1 MOhm (0.54 fC on Cf, x 5.4 mV low at +20 ns), which decays with Rf x Cf
    (about 100 ns), not over microseconds; (b) with every logic-to-CSA capacitor removed, the small
    bypass's release still kicked vbp by +5 / -3 mV (its channel charge on the vbp side), and vbp
    drives the bias replica's mirror: vcasc -7 mV, n1 -6 mV, into Q1's Ccb; XCV holds vcasc within
    0.5 mV; (c) si is kicked by -2 mV from the shaper's own wiring at the edge and reaches x through
    Cd while x is high-impedance (1 ns). vbpf's own step at the release is now -0.06 / -0.03 /
    -0.02 mV at tt / ss_cold / ff_hot (extracted; +0.08 mV at ss_cold in the old channel). A 1.5 um
    PMOS half in the small bypass gave -0.04 / -0.01 / +0.04 mV; not kept (equal minimum devices).
71. **The degenerated bleed, first drawn 600 um wide at l = 1 um (equal current), spoiled the
    wake-up at ss_cold** (wake, ss_cold, extracted csa with the layout of entry 69): 1.8 pF more
    gate on vbpf, which the bias slews from VDDA through the bypass, left vbpf 8 mV from vbp at the
    reset release and 0.3 mV at the hand-over; the baseline was 88 mV off just before the first
    pulse (2.5 mV with only XCV added). Fix: the same current from w=200u at l=0.5u (half the gate
    area of the undegenerated bleed): vbpf within 0.015 mV of vbp at the hand-over. Noise, tt,
    schematic: 918 e before, 848 e with XCV, 835 e with XCV and the bleed (bleed and load 312 ->
    213 e).
72. **At ss_cold the first pulse after ready gives no hit** (wake, ss_cold, extracted core, at
    commit 4a3d94f and after entries 69-71): sp - sn peaks at 300 to 390 mV against a 100 mV
    threshold (after entries 69-71 the first pulse's gain would be 132 mV/fC against 143 mV/fC
    settled, the baseline 25 mV under the settled one), but the comparator's tails are still off:
    their bias node nt rises from 0.07 V at 0.5 us to 0.54 V at 2.4 us and 0.61 V at 2.8 us (the
    tail diode charges the four 160 um x 8 um tails' gates), the signal pair's tail node ta sits at 1.2 V through the pulse and reaches its
    working level (0.25 V) only near 2.8 us. Not in the CSA; open (comparator). Fixed: entry 82.
73. **wake_gain at ff_hot stays near 8 %** (wake, ff_hot, extracted core): sp - sn is 13 mV off
    the settled baseline throughout the fast window (the fast servo's null against the awake
    servo's) and 25 mV off when the pulse comes, 0.49 us after the hand-over. In a copy of the
    extracted netlists with every capacitor between rst, blr_fast, blr_fastb and any signal net
    removed from both the CSA and the shaper, it is still 27 mV: as bfg falls (100 to 300 ns after
    the hand-over) vf is pulled to VDDA and si rises by 6 mV, c1 falls by 7 mV, and vint creeps up
    by 0.26 mV in 0.5 us. In the shaper's hand-over; open. After entries 69-71: 7.3 / 6.2 / 7.6 %
    at counts 60 / 0 / 63, no false hit (wake, ff_hot, extracted); tt 0.53 / 2.2 / 0.04 %.
74. **The wake bench ran 13.2 us of transient** (nine runs of 8 to 10 minutes in CI) for a late
    reference step 10 us after ready, and at ss_cold that reference was not settled: the channel's
    baseline at 12 us was 9 to 14 mV against -0.3 mV at its operating point. Fix (benches/wake.sp):
    the awake copy xrep, whose operating point is the settled state, gives the reference gain and
    baseline; the run ends 1 us after the first pulse (3.4 us).

## The drawn core's operating points (every bench)
75. **Every npn of the drawn core simulated with self-heating on** (walk and channel at tt, loop at
    ff_hot: no figure, "The temperature limiting function received NaN", then every node NaN).
    Cause: Magic's extraction keeps a device's geometry only, so the extracted lines read
    `npn13g2 nx=1`, without the schematic's selft=0, and the kit model's self-heating network
    (rth of 11 kK/W on a unit at zero current in power-down) was back on all 37 npns of the csa
    and shaper: the NaN that design notes 28 and 35 removed from the schematic came back on the
    drawn core. Fix: the netlists the sign-off simulates are Magic's, with selft=0 put back on
    every npn13G2 by layout/selft.py (`make pex`; it refuses a schematic npn without selft=0 or a
    count that differs). With it, walk's and channel's second analyses converged at tt.
76. **The awake operating point still failed in 3 to 7 of 30 mismatch samples at tt** (op only,
    the thresh bench's circuit, extracted): dynamic gmin stepping failed at its first step, then
    true gmin and source stepping, then ngspice's transient fallback. Newton hints (x and in; the
    bias cores; every main node at its solved level), no hints, node damping, gmin 1e-10 and a
    shunt of 1 GOhm all left 3 to 7 failures, in different samples each time; the parked
    operating point converged in 30 of 30. Cause: the iteration limits: each gmin step may take
    itl2 = 50 Newton iterations and the first attempt itl1 = 100, too few for this circuit from
    a cold start. Fix: itl1 = 1000, itl2 = 200 (signoff/goosefe.toml and the block
    configurations): 30 of 30, with KLU as with Sparse. The loop at ff_hot and the wake bench's
    parked point at ff_hot, which had failed with the defaults, converged too. Sparse with
    itl1 = 5000, itl2 = 1000 (which also brought the fast-mode servo bench's point at ss_cold
    back) took 75 s an operating point, against 28 s with the lower limits and a few seconds with
    KLU, and put the clean-clone CI far over its time; KLU is kept, with itl1 = 1000, itl2 = 200.
    KLU met a singular matrix (a rhigh unit's inner node) in the start-up bench's operating point
    at tt, and runs no .noise: those two benches set Sparse. A parked start for thresh (woken in
    one transient, with stop and
    resume) also worked but left the servo 10 to 28 mV from its settled baseline 0.5 us after
    the hand-over, and took twice as long; not kept.
77. **A second analysis solved from the first one's end state failed** (design note 67). Fix:
    every awake bench starts from the same circuit at t = 0 in every analysis (benches/start.inc:
    the threshold holds 0.2 V at t = 0 and moves to its value from 20 to 70 ns; the calibration
    starts at 0), and re-reads the deck (alterparam, reset) before each analysis, so each
    operating point is solved like the first one. A run whose operating point still came from the
    transient fallback is refused by benches/meas/opcheck.sh (signoff runs it after every run),
    and each pulse measured must start from a settled channel (settled.ctl, base.ctl).

## The drawn comparator and the time walk (comp, walk, dpulse benches)
78. **The drawn comparator was slower than its schematic** (walk 16.6 ns at ss_cold, limit 15,
    extracted core of commit 4a3d94f; comp at tt: delay_40mv_ns 18.8 ns extracted against 13.6 ns on
    the schematic). Cause: the capacitance of the drawn signal path, and most of its cost on one
    net, h. Removing one net's extracted capacitors at a time (the comp bench's pulse pass on its
    own, tt, an intermediate layout with the copies and loads already compact): h's 15.8 fF cost 3.5
    ns of the 40 mV delay and 2.2 ns of the spread to 800 mV, more than the whole gap to the
    schematic; hb's 16 fF 1.5 ns, m's 14 fF 0.65 ns, and d1 and d2 together (70 fF) 0.6 ns. The
    cell-wide tracks were a small part of d1 and d2: about half of their 42 fF is in the devices as
    drawn (each PMOS finger's gate over its n-well, about 0.7 fF; stripe to stripe in the pair's
    diffusion). Fix, layout (layout/comparator.tcl): the copies and the loads each one
    common-centroid diffusion with dummies (B A A B and A A B B B B A A); XM8, XP3 and the first
    inverter's PMOS drawn flipped (stripes down, gate up), so every device on h meets in the one
    channel above the copies; the hysteresis switches beside the inverters; each column where its
    net's tracks are shortest, spare columns beside h's and hb's, the track order set in the
    channels around the copies. Extracted wiring (fF, commit 4a3d94f -> now): d1 42.0 -> 36.8, d2
    40.9 -> 30.5, h 18.0 -> 10.5, m 14.7 -> 13.8, hb 28.8 -> 8.8, f 34.3 -> 11.9. Layout alone: walk
    at ss_cold 16.6 -> 14.8 ns. Fix, circuit (circuits/comparator.spice): the copies at twice the
    load current (XM5/XM6 two w=10u units a side, XM7/XM8 w=8u, XR7/XR8 5 kOhm) and XI1n w=2u (the
    first inverter trips at 0.71 V instead of 0.75 V at tt): walk 13.8 ns at ss_cold (14.2 ns with
    entry 79's fix). The comp bench's pulse pass on its own (entry 81), 40 mV overdrive: 16.6 ->
    12.4 ns at tt and 19.4 -> 14.3 ns at ss_cold extracted (schematic 11.0 and 12.7 ns), spread to
    800 mV 5.5 -> 3.2 ns and 6.5 -> 3.8 ns (schematic 2.8 and 3.3 ns). The comparator draws 36 uA
    more (comp idle_ua 90 -> 126 uA, schematic, tt); its trip spread over mismatch (blk_comp's deck,
    schematic, tt, 260 samples) went from 6.5 to 5.8 mV sigma.
79. **The channel's nominal threshold then fell to 0.657 fC at ff_hot** (thresh, extracted core, no
    mismatch: 0.673 / 0.680 / 0.657 fC at tt / ss_cold / ff_hot, against 0.712 / 0.727 / 0.696 fC
    before; the row wants 0.65 to 0.75). Cause: the faster comparator fires nearer its static trip,
    which sits about 5 % under the threshold (finite gain at h, and the copies' and XM7/XM8's
    unequal drain voltages when h is at the inverter's trip); the slow comparator's extra overdrive
    at the pulse's peak had hidden it. Fix: XR8 1.5 % shorter than XR7, so XM8 draws about 1 % more:
    blk_comp 96.1 / 95.7 / 96.2 mV (extracted, tt / ss_cold / ff_hot; 95.6 / 95.0 / 96.0 mV at
    commit 4a3d94f, 93.9 / 93.3 / 94.1 mV with equal resistors); thresh 0.688 / 0.696 / 0.673 fC. It
    costs walk (14.2 ns at ss_cold instead of 13.8; 3 % gave 98.4 mV and 14.5 ns). Once XR7 and XR8
    were equal again, the walk bench's operating point at ff_hot fell to the transient fallback (no
    figure), as did several other layouts' in a replay of that operating point alone (about one in
    three of the versions tried, the schematic and commit 4a3d94f's converged): the channel's
    operating point at ff_hot depends on Newton's path, not only on the circuit (entries 59, 67);
    not fixed here.
80. **The double-pulse walks at ss_cold stay over 15 ns** (dpulse, ss_cold, extracted core: 16.2 /
    18.0 / 18.4 ns at 0.3 / 0.5 / 1 us; 18.7 / 21.1 / 21.3 ns at commit 16dcc6c). Cause: not the
    comparator. 1 us after the 10 fC pulse the shaper's output still sits at -24.6 mV (sp - sn), so
    the 1.25 fC pulse peaks at 154 mV instead of 178 mV and its hit comes 3.8 ns later than alone
    (shift_10_ns). With the schematic comparator in the same deck (extracted CSA and shaper) the
    shift is the same, 3.79 against 3.78 ns (walk_10 17.9 against 18.0 ns); the comparator alone,
    fired by a large pulse and then by a small one 0.3 to 1 us later, keeps its delay within 0.5 ns.
    Even a comparator of no delay would leave about 13 ns of walk there from the pulse's shape (a
    154 mV peak crosses the 0.7 fC threshold at about 0.34 tau, the 10 fC pulse at 0.03 tau, with
    tau about 42 ns at ss_cold). Open: the shaper's and baseline holder's recovery after a large
    pulse.
81. **The comp bench gave no figure on the extracted comparator** (comp, tt and ss_cold, extracted;
    at tt also on the schematic once). Its common-mode sweep solves the operating point of its four
    copies 50 times, with the fourth copy's threshold or signal common mode from 0.55 to 1.75 V, far
    past the input range at either end. Which of those points needs ngspice's transient fallback
    changes with any change of the netlist (the 1.5 % of XR8, the extracted capacitors, a start on
    one node): at tt it was the first one, at 1.6 to 1.75 V, or at 0.6 V, and once a transient at
    1.6 V stopped with "timestep too small" at nb. 1 TOhm shunts on every node (as in the fixture)
    and a separate bias for the fourth copy each moved the failures but did not remove them, so
    neither was kept; the schematic of the present comparator stopped the same way at 1.2 V of
    signal common mode, with nothing moving in the circuit at that instant. Not fixed: the sweep
    should stop short of the supply, or each copy have its own bias (the copies share nb and nb_out,
    so one copy's firing also kicks another's bias). The delays quoted in entry 78 come from the
    bench's pulse pass on its own (the same deck from pass 1 on, with the first copy only; its
    delays are about 2.8 ns shorter than the whole bench's, the same spread).

## The walk bench and the channel model
82. **The walk bench's later charges met an unsettled channel** (walk, ss_cold, extracted core,
    commit 03985dd): on its one staircase of steps 2 us apart, sp - sn stood at -0.25 / -2.7 /
    -6.6 / -16.3 mV before the 1.25 / 2 / 4 / 10 fC steps (a replay of the CI's run folder), the
    servo's answer to each pulse adding up; the 10 fC crossing came about 0.3 ns early against a
    settled channel, so the walk read low. Fix (benches/walk.sp): each charge has its own analysis
    from the one operating point, with base.ctl's settle check before its step and its hits
    counted (falls.ctl). Walk at ss_cold 14.27 -> 14.73 ns (walk, ss_cold, extracted, commit
    590d97b with this change): still under 15 ns, with less margin than the staircase showed.
83. **The block benches composed do not give the channel's gain** (model bench at tt, extracted,
    commit 590d97b with the model's first parameter script): blk_csa's q_ratio 0.961 times
    blk_shaper's 190.4 mV/fC made a model gain of 182.9 mV/fC against the channel's 150.0 (pulse),
    a peak 22 % high. Probes at tt, extracted (scratch decks from that run's folder): blk_shaper
    with the extracted comparator as its load in place of 80 fF a side gives 201.9 mV/fC and 37.6
    ns (its 40.7 ns with the capacitors); in blk_csa 0.88 of the charge reaches si within 40 ns
    and the rest with the 106 ns decay (the loop's finite gain against 14 pF and Cd against the
    feedback's whole capacitance are not separated there; x steps by 7.8 mV/fC); the CSA and the
    shaper in one deck with the blocks' ideal bias sources give 134.6 mV/fC; the channel with
    the bias block, the comparator and the fixture 150.0 mV/fC. Neither block bench's stand-in
    for the other block (the shaper's ideal step through 100 fF, the CSA's 16 kOhm and 0.2 pF
    load) reproduces the chain. Fix: the model's gain and peaking time come from the channel's
    own 2 fC pulse at the corner (model/params.py); the block benches stay as block checks.
    Open: what in the chain costs the 12 % between the CSA and shaper with ideal bias and the
    channel, and between the blocks' product and both.

## The sequencer's logic benches and flow (logic and flow benches)
84. **The reset test counted two known outputs as unknown** (reset_tb, Icarus 13: bias_en = 0 and
    rst = 1 of the first copy listed as X). Cause: Icarus's $isunknown reads a bit-select with a
    variable index as unknown whatever its value. Fix: a plain comparison (neither 0 nor 1, with
    !==). The test then reads reset_x = 0 on the RTL and 36 (ready, once in each copy) with ready's
    reset removed (tests/cases/logic/ready_no_reset.patch, a case of tests/measure).
85. **The count on the pins binds only from N = 48** (logic bench). The flag's count needs at least
    OK_SETTLE + 2 = 23 cycles from bias_en (bias_ok high 5 ns after bias_en: synchroniser, then 21
    cycles), so the floor max(16, N/2) releases the reset only where N/2 > 23: N = 60 and 63 give
    30 and 31 cycles, N = 0 and 32 give 23. RST_MIN = 16 never binds (a sequencer with RST_MIN = 15
    passes every case). With a model flag 420 ns after bias_en (a trial parameter set) every count
    released at 39 cycles. The release comes 22 to 23 cycles after bias_ok rises (its first clock
    edge plus OK_SETTLE + 1), one cycle sooner than the header's "OK_SETTLE + 2 to 3"; the bench
    holds the RTL to the edge it computes from the header's rule, not to that figure. The header
    now says OK_SETTLE + 1 to 2; the logic is not changed.

## The benches' measurement code (benches/meas/*.ctl, tests/measure)
86. **A later call of falls.ctl or settle.ctl with its input missing printed the earlier
    waveform's figure** (tests/measure/falls_again.sp, settle_again.sp: 1 fall and 0.4605 us read
    again after the input was removed). Cause: a failed `let` leaves the vector of the same name
    standing, and both files removed none of their inner vectors, so the rest of the arithmetic ran
    on the earlier call's. Fix: each file removes its outputs and inner vectors first; so do all the
    measurement files since.
87. **A threshold trial that could not be judged counted as a miss** (thresh's inline bisection,
    tests/measure/thresh_missing.sp). ngspice takes `if` on a vector that does not exist as false,
    so a trial without its output vector moved the bracket up and the search printed a threshold.
    Fix (benches/meas/trial.ctl): the verdict sets the bracket only on a hit or a miss it has read;
    otherwise the bracket is left unset and bisect.ctl gives no further charge and no threshold.
88. **The wake bench read ready from ready's first rise since t = 0** (tests/measure/wake.sp): a
    ready glitch before en read -0.15 us, which passes the 2 us maximum. Fix (ready.ctl): ready's
    first rise after en.
89. **The wake bench's gain deviation could pass with signs wrong** (tests/measure/wake.sp,
    wake_refused.sp): with both charges taken as magnitudes, a charge of the wrong sign read the
    deviation of a right one (11.667 % for 211.67 %), and a settled copy's peak below its baseline
    gave a negative reference gain and a deviation of -111.7 %, under any maximum. Fix
    (gaindev.ctl): the charges keep their sign; a reference gain that is not positive gives an
    error and no deviation. At a sound run both charges are positive, so the figures do not move.
90. **Sign and order guards in the other measures.** A return ratio of the wrong sign read a phase
    margin of 231.8 deg for 51.8, over the 45 deg minimum (pm.ctl now refuses a phase above 0 at the
    crossing); blk_comp took the output's first rise since t = 0 for the release, so an output
    starting low read 46.1 mV of hysteresis for 11.48 (trip.ctl: the first rise after the trip);
    the start-up bench's parked check multiplied into one name in two steps, so a failed second
    step left the first's product standing and a missing bias_ok read parked (parked.ctl: two
    names); a gain per electron that is not positive gives no ENC (enc.ctl). Each found by its
    test on known signals (tests/measure/pm_refused.sp, blk.sp, startup_missing.sp,
    enc_refused.sp); no sound run's figure depends on them.

## The shaper after a large hit, and its hand-over (dpulse, wake benches; extracted core)
91. **The baseline sat 25 mV low for microseconds after a 10 fC hit** (dpulse, ss_cold, extracted
    core, commit 590d97b: walks 16.5 / 18.2 / 18.6 ns at 0.3 / 0.5 / 1 us, the 1.25 fC hit 1.7 /
    3.4 / 3.8 ns later than alone). Cause, from a transient of 10 fC then 1.25 fC 1 us later (same
    deck and netlist): not the CR-RC nor a stage, but the awake OTA. As sp rose by 0.5 V its tail
    node ts followed it through XMS2, whose channel charged ts's capacitance (about 70 fF: 40 fF of
    wiring, since the 250 um tail was drawn in a row of its own and ts ran up a spine) out of vint:
    vint fell by 1.4 mV, sp - sn by 25 mV, and the pair then stayed off until the 8 nA tail had
    pulled ts back (2 to 4 us). What stays at 1 us, same deck: as drawn -25.9 mV; ts's wiring
    removed -5.0 mV; with cascodes on the pair's drains as well (gates at 1.08 V) -1.9 mV; twice
    Cint instead -2.5 mV; half the tail -5.0 mV (ts comes back later). Fix (circuits/shaper.spice,
    layout/shaper.tcl): the tail XMTS in the wide NMOS row beside the pair (ts 40 -> 7 fF of
    wiring, ts to vint 2.1 -> 0.15 fF); cascodes XMK1/XMK2 (the pair's W/L) with their gates at
    vcc = VDDA - 5 uA x 130 kOhm (an nb unit into rppd, 0.15 V x T/300 K above the output's common
    mode), so ts rises only about 0.1 V through the channel. dpulse, ss_cold: 12.5 / 14.4 / 14.9 ns.
92. **A servo blind to large signals did not converge** (op of the dpulse deck, ss_cold): the
    cascodes' gates cross-coupled (XMS2's cascode on sn, XMS1's on sp), so that the OTA gives no
    current once |sp - sn| passes about 0.1 V. Dynamic and true gmin and source stepping failed at
    w=20u and w=40u (l=0.5u). Cause: beyond that range vint has no DC current at all, so the
    operating point is not unique; the same dead zone would leave a large baseline error (a leakage
    step, a hand-over) uncorrected for good. Not kept.
93. **Walk margin: the peaking time about 6 % shorter.** Rd 540 -> 507 um (275 -> 258 kOhm) and
    CL3 5.5 -> 3.5 um: pulse at ff_hot 31.5 -> 29.8 ns (row 28 to 45), ss_cold 42.6 -> 40.3 ns
    (dpulse's gain step); dpulse at ss_cold 12.5 / 13.9 / 14.2 ns, tt 11.2 / 11.8 / 12.2 ns. With
    the rest of notes 95 and 95 (commit c291b1d): pulse 35.2 / 40.8 / 30.0 ns and 150 / 143 /
    153 mV/fC at tt / ss_cold / ff_hot; ENC 874 / 838 / 912 e (878 / 836 / 922 e before); walk
    11.8 / 14.1 / 9.7 ns; dpulse 11.1 / 12.1 / 12.3 ns at tt, 12.7 / 14.2 / 14.6 ns at ss_cold,
    9.8 / 10.2 / 10.3 ns at ff_hot.
94. **80 fC then 2 fC 0.3 us later at ss_cold: the 2 fC pulse gives no hit of its own** (dpulse
    at qbig=80 qsmall=2, ss_cold, 2 of 3 pairs; 3 of 3 at tt). Cause: at 0.3 us the 80 fC pulse's
    tail is still 108 mV at sp - sn against a threshold of 100 mV, so the comparator has not
    released when the 2 fC pulse adds to it (the old layout released at 80 mV, 0.3 us after).
    What brought it under before was the undershoot of note 91, the same for 10 fC as for 80 fC
    (the pumped charge does not grow with the charge), which cost the 1.25 fC hit 3.8 ns at 1 us.
    The tail is not the CR-RC alone: c1 is still 1.6 mV low 0.3 us after the 80 fC step and
    1.4 mV at 0.4 us, with the CSA's x recovering from its clipped swing (0.46 V) and si and vb1
    already back, so it is most likely the CSA's recovery from saturation, which the pole-zero
    does not cancel (transient of 80 fC then 2 fC, ss_cold, threshold 100 mV, commit 02a7d37).
    A larger awake tail would answer the longer saturation (slew charge grows with the time over
    the OTA's range, about 2x for 80 fC) but costs the 1 us walk at 10 fC about as much. Open.
95. **wake_gain at ff_hot: three causes** (wake, ff_hot, extracted core; copies of the netlist
    with one change each). (a) vf parked at VDDA after the hand-over put the gate's PMOS XMGP at
    Vgs = 0, and it leaked about 5 nA into vint (vint crept up by 0.2 mV in 0.4 us); (b) vf's spine
    beside nb's (7.6 fF) kicked nb by vf's 1 V swing, and nb moved c1ref by -4.6 mV and vb1 by
    +5.5 mV for a few hundred ns; (c) the fast OTA nulls d2 at its own systematic offset, +2.05 /
    -0.30 / -2.01 mV at ff_hot / tt / ss_cold (blrfast's d2_fast_mv; awake 0.12 / 0.03 / -0.04 mV,
    blr), 12 mV at sp - sn at the extreme corners, which the awake loop (58 kHz at ff_hot, its tail
    node still 0.3 V high from the wake-up) left almost whole at the pulse. Fix: the bias spines nb
    and nb_blr between vdda and vcc; vf parked at vcc through a weak PMOS (w=0.45u l=20u, XMFV);
    a boost of the awake tail (XMTB, about 80 nA, its switch XMSB on bfg), so that through the fast
    window and bfg's 250 ns fall the awake loop runs near 0.5 MHz and takes the step up. wake at
    ff_hot, counts 60 / 0 / 63: 7.2 / 6.2 / 7.4 % before, 4.2 / 2.9 / 4.6 % after, no false hit
    (extracted core, commit c291b1d). Not a clean fix: the boosted OTA also integrates the
    excursion that the blr_fast edge itself gives (about 100 mV at sp - sn for 50 ns, a charge of
    about 0.6 fC into si at the edge, note 70), which leaves the baseline about 10 mV low; at
    ff_hot that offsets the fast OTA's +12 mV, at tt it is what is left (wake at tt: 4.0 / 3.2 /
    4.1 %, from 0.5 / 2.2 / 0.04 %), and at ss_cold it adds to the fast OTA's -12 mV: the first
    pulse's gain would be 134 / 137 / 130 mV/fC against 143 mV/fC (-6 / -4 / -9 %; no hit yet
    there, the comparator's tail bias, note 72). Open: the fast OTA's null must not move with VDDA
    (its diode node a Vsg under VDDA, its output at vint's level), and the edge's charge into si.
96. **What did not work on the hand-over** (wake and blrfast, ff_hot and ss_cold, extracted
    copies). The fast OTA's offset: its mirror at w=80u l=4u, its pair at w=8u l=8u, a
    self-cascode on its pair, all three: d2_fast_mv at ss_cold -2.01 -> -1.87 / -1.28 / -1.38 /
    -1.31 mV (op of blrfast); its tail node sits at 0.17 V at ss_cold, with no room for a cascode.
    vf parked at qb (the Vbe stack, which floats in power-down): the parked operating point failed
    at ff_hot once the boost was added. vf parked at vcc through a w=1u l=0.45u PMOS: its 0.1 pC
    dipped vcc by 45 mV, and XRCC and XMCC drawn beside XRREF and XMREF put 13.6 fF between vcc and
    c1ref, so the dip reached stage 2's reference (-25 mV at sp - sn just before the pulse); fixed
    by the weak PMOS, 0.5 pF on vcc (XCCC) and XMCC at the NMOS row's end. The boost switched by
    bf2, the middle of bfg's RC ladder (off sooner): bf2 halves at once as blr_fast falls, and its
    step through its new tracks gave a 170 mV excursion and a false hit. Twice the boost (1/25):
    the parked operating point failed at ff_hot.

    delays are about 2.8 ns shorter than the whole bench's, the same spread). Fixed: entry 99.

## The comparator's wake-up and the comp bench's sweep
97. **The comparator's tail bias still rising at the first pulse after ready** (wake, ss_cold,
    extracted core: no hit, entry 72). Cause: nt carries the gates of the four 160 um x 8 um tails,
    XT0 and XHT, about 17 pF, and XR3's 2.5 uA alone charges it in 3 to 4 us, and then only with the
    diode's own time constant (C over XT0's gm, about 0.4 us at ss_cold). Smaller tails were not an
    option: their W/L sets the low end of the input range (0.89 V against the shaper's 0.945 V
    output common mode at ss_cold) and their length the trip's flatness over it. Fix
    (circuits/comparator.spice, layout/comparator.tcl): while the channel is masked (gate low,
    enable to ready) XK1 adds 3.5 x 2.5 uA, and XK3 (w=44u l=2u), a diode then, takes it at XT0's
    Vgs, so nt charges 4.5 times faster to its working level and not above it; at ready XK6 turns
    XK1 off and XK5 turns XK3 off. Both are switched on their gates (XK2/XK7 a pass gate from pr,
    XK4 from nt). Comparator alone (schematic, nb on at 0.3 us, ready at 2 us): nt masked 0.720 /
    0.648 / 0.574 V from 1.2 us on against 0.718 / 0.646 / 0.570 V awake (ss_cold / tt / ff_hot).
    Wake, ss_cold, extracted core, count 60: nt 0.50 V at 0.8 us, 0.70 V at 1.2 us, 0.715 V from 1.5
    us to the pulse (0.714 V awake at 3.3 us); ta 0.18 V at ready (it was 1.2 V through the pulse);
    the pulse fires at 2.432 us; no false hit at counts 60, 0 and 63.
98. **The first start switched XK3 in its source** (XK4 from XK3's source kq to vss, gated by
    gateb). nt sat 1 to 3 mV above its awake level through XK4's drop, and once awake kq floated on
    leakage between two off devices, one more node without a DC path in the awake operating point.
    Fix: XK3's switches on its gate (XK4 from nt while masked, XK5 to vss once awake): no current
    through them, and every node of the start driven in every state.
99. **The comp bench: the common-mode sweeps stepped through by transient** (entry 81). Fix
    (benches/comp.sp): one transient of 53 segments of 11 us (vs ramps 50 to 150 mV in 10 us in
    each); the first three at fixed threshold common modes (the shaper's, 1.0 V, VDDA - 0.8 V), then
    the threshold's common mode ramps 0.05 V a segment from 0.55 to 1.75 V, then the signal's; each
    trip is read with the common mode at its own instant. The only operating points solved are at
    the shaper's common mode, inside the range; the fourth copy has its own bias units and supply,
    so its state past the ends of the range reaches no other copy. Same figures as before on the
    schematic at tt (range 0.85-1.50 V, trip 96.7 mV). Extracted, tt / ss_cold / ff_hot: threshold
    common mode 0.847-1.499 / 0.891-1.328 / 0.828-1.667 V, signal common mode 0.850-1.504 /
    0.893-1.333 / 0.837-1.673 V, trip 96.1 / 94.9 / 96.6 mV; delay at 40 mV overdrive 14.10 / 16.37
    / 12.82 ns, at 800 mV 10.92 / 12.58 / 10.05 ns; 10 to 18 minutes a corner.
100. **The first stepped sweep read 3.9e5 mV trips** (comp, tt, schematic): ngspice's PULSE with a
    pulse width of 0 held vs at 150 mV to the end of each period, so the copy was still fired when
    the next segment's ramp began and the interpolation divided by a near-zero step of f. Fix: a
    pulse width of 1 ns; a segment that starts fired reads 50 mV and one that never fires 150 mV
    (the interpolation is clamped to the step), both far outside 2 %.
101. **Shorter start devices broke the wake bench's operating point at tt** (wake, tt, extracted,
    counts 60, 0 and 63: dynamic and true gmin and source stepping failed, a singular matrix at a
    shaper PMOS's inner node, then "Transient op failed, timestep too small"; ss_cold and ff_hot
    converged). XK3 in 22 fingers of 4 um and XK1 in 4 of 3.5 um (the same W and L as 8 of 11 um and
    2 of 7 um) took the cell from 204 to 194 um tall; nothing else changed. Cause: as in entries 59,
    67 and 79, the channel's operating point depends on Newton's path, here on the extracted
    netlist's order (entry 103). Not kept.
102. **wake_gain at ss_cold, now measured, is 8.8 / 7.5 / 10.5 %** (wake, ss_cold, extracted, counts
    60 / 0 / 63; limit 5 %). Cause: not the comparator. sp - sn is 35 mV above the settled baseline
    50 ns before ready, 43 mV under it just before the pulse and still 8 mV under it 0.4 us later
    (base_dev_mv -23 / -28 / -18 mV), so the 2 fC pulse rides on a baseline that is still moving
    after the hand-over; its peak, 295.2 mV, is the same (295.0 mV) with a threshold ten times
    higher, which drives the threshold pair out of its range and fires the comparator in another
    way, so the comparator's firing does not move it. Open: the shaper's hand-over at ss_cold (as at
    ff_hot, entry 73).
103. **With the start, the channel's operating point failed in whole groups of benches** (op only,
    every channel bench's deck at tt, ss_cold and ff_hot with its own fixture and the extracted
    core, 35 decks; ngspice's transient fallback or no operating point). With XK1 at 7 x XR3 in
    series with XK2 on its drain (kn) and XK3 w=88u: the awake operating point at ff_hot (thresh and
    walk, channel, pulse, dpulse, loop, blr: thresh gave no thr_nominal at ff_hot); removing any one
    part of the start (XK1 and XK2, or XK3, or XK4, XK5 and the inverter) made it converge again, so
    no one device is the cause. XK2 w=1u: blrfast at tt; XK1 at half the width alone: all 35
    converged, but XK1 and XK3 both at half (the real design, redrawn): the wake bench at tt. XK1
    switched on its gate by a PMOS alone: all converged in a first look, but a PMOS passes pr (0.36
    V at ss_cold, 0.55 V at tt) only down to its threshold, so XK1 ran short and nt settled 76 mV
    low at ss_cold (comparator alone). Cause: the same dependence on Newton's path as in entries 59,
    67, 79 and 86, with a start that can carry large currents while Newton's iterates are far from
    the solution (pr and gate near 0 V: XK1 fully on into nt). Kept: XK1 switched on its gate by a
    pass gate (XK2 and XK7 to pr while masked, XK6 to VDDA once awake), 3.5 x XR3 with XK3 w=44u,
    and no node of the start on leakage in any state: all 35 decks converge, each by dynamic gmin
    stepping, as with the comparator before the start. Open: the operating point's dependence on
    Newton's path (what decides it was not found).
104. **Two mismatch samples of 30 lose their operating point with the start** (thresh's deck at tt,
    extracted core, seeds 1 to 30, the first operating point only: seeds 3 and 6 fell to the
    transient fallback, a singular matrix at a shaper NMOS's inner node; with the comparator before
    the start all 30 converged). In the thresh run with 3 samples (seed 3 among them) sample 3 gave
    no figure; samples 1 and 2 read 0.751 and 0.720 fC. The seed draws every device's mismatch in
    netlist order, so sample k with the start is not sample k without it; the two rates (2 of 30
    against 0 of 30) are what compares. Cause: the operating point's dependence on Newton's path
    (entry 103). Open: thr_sigma (already short of one sample at tt) may lose more samples in CI; not
    fixed here.
105. **wake_gain at ss_cold with the shaper's and the comparator's changes together** (wake,
    extracted, commit b8f0c50, counts 60 / 0 / 63): 7.0 / 5.0 / 10.1 %, no false hit; the first
    pulse now fires (entry 97) but lands on a baseline 17 / 20 / 15 mV under the settled one (the
    fast servo's null, about -2 mV at d2 at ss_cold, and the blr_fast edge's charge into si,
    entries 95-96). tt 4.1 / 3.3 / 4.3 % and ff_hot 4.5 / 3.1 / 4.9 % (met). Open.

## The slow process at 70 C: the CSA's headroom, the bias core with a base resistor (pulse, noise, walk, wakefunc, startup, wake benches; extracted core)
106. **With the slow HBT at 70 C the CSA's load ran out of headroom** (pulse, ss MOS with the slow
    HBT, resistors and capacitors at 70 C and 1.62 V, extracted core, commit 22a813b): x at
    1.482 V, the load's Vsd 0.138 V (in triode); the pulse, walk and noise benches found the channel
    unsettled at their gain step, and wakefunc gave 4 of 6 windows (2 fC 50 ns after ready and
    1.25 fC a microsecond later: no hit). At 1.8 V (VDDD 1.2 V) ENC 1123.1 e (noise). Cause: Q1's
    collector current was 25 units of a plain PTAT core, while the kit's HBT beta falls with
    temperature (one npn13G2 at 31 uA, Q1's density, dc sweep: slow HBT 660 at -20 C and 340 at
    70 C, typical 785 at 27 C, fast 1124 at 70 C), so Ib Rf = VT ln(8) (Rf/R1) x 25/4 / beta went
    from 0.32 V at ss_cold to 0.79 V there. The locked corners pair the slow HBT with -20 C only,
    and no crossing run combined the slow transistors with heat. Fix: core 1 with a base resistor
    Rb in its 8x bases, I1 = VT ln(8) / (R1 + Rb / beta), R1 at 0.6 of the plain value so that tt
    keeps its current (x 0.99; 0.92 at ss_cold, 1.13 at ff_hot, 0.66 with the slow HBT at 70 C):
    the current falls where beta falls, as the noise optimum does. There: x 1.324 V, load 0.296 V,
    gain 124.3 mV/fC at 1.62 V (pulse); ENC 1090.6 e at 1.8 V (noise); walk 14.1 ns at 1.8 V.
107. **Rb's noise and the core's settling, on the way** (scratch runs of the bias on the extracted
    core; not kept unless said): (a) Rb 0.5 MOhm in a 10 uA core, nothing else: ENC 939 e at tt
    (noise; bias group 363 e against 166 e): Rb's thermal noise moves I1 and reaches Q1 through vcasc
    (the replica's corner about 3 MHz) and vbp. (b) 2 pF across Rb: 885 e at tt, but the core then
    settles with Rb x 2 pF, about 1 us. (c) A 1 MOhm / 2 pF filter on vbp, bypassed through the
    reset and the fast window: 867 e at tt and 1096 e with the slow HBT at 70 C and 1.62 V, but the
    10 uA core with Rb 1.5 MOhm took 2 us to settle at ss_cold (its 8x bases charge through Rb; the
    CSA was still off at the first pulse, wake); at 40 uA (Rb 375 kOhm) and a kick four times as
    strong it met the start-up row (0.66 us at ss_cold), but 2 fC after ready read 4.9 / 9.2 % off
    at tt / ss_cold (4.1 / 7.0 % before) and the wake bench's operating point failed at ff_hot: the
    bypass's small transmission gate left 0.3 mV on vbp as blr_fast fell (its PMOS half hardly
    conducts at vbp 0.70 V), which the filter gave back over microseconds, through the CSA's own
    filter, to Q1's current; an NMOS with a half-size dummy there instead: 10.0 % at ss_cold, and
    ff_hot still failed. (d) vcasc from core 2 (rppd): its 2.5 uA branches are the noisier source
    (112 e from core 2's reference alone at tt). (e) A switch across Rb while the start-up kick ran:
    the core settled 0.08 us sooner at ss_cold, but the awake operating point failed in two of
    thresh's 30 samples and in the channel bench with the ground returns at tt (clean run of the
    whole configuration). Kept: core 1 at 40 uA with Rb 375 kOhm and 0.3 pF across it (a pole near
    1.3 MHz on Rb's noise, and the 8x bases follow vb1 at wake-up), vbp straight from the core, and
    vcasc's mirror on vbp through a 1 MOhm / 2 pF filter bypassed by a transmission gate on rst and,
    through the fast window, an NMOS with a half-size dummy (with a transmission gate there 2 fC
    after ready read 4.39 / 7.34 / 4.61 % off at tt / ss_cold / ff_hot, with the dummy 4.08 / 7.08 /
    4.34 %, wake, both with the switch of (e) and the count of 60 before the count's change). ENC 874.5 / 841.1 / 917.1 e at tt / ss_cold / ff_hot
    against 874.2 / 837.6 / 912.1 e before (noise, extracted core): Rb's noise adds about 145 e in
    quadrature at ff_hot, where rhigh is lowest and its pole highest.
108. **The start-up bench read core 1 10 % above its ideal** (startup, ff_hot: ratio1 1.104, out of
    the 0.9 to 1.1 band, so no settle figure). Cause: the bench judged the core's current against
    (VT ln(8) - Vb) / R1, and R1 now carries 60 % of the dVBE: the npn's own departures from
    VT ln(8) (+2.7 mV at tt, +4.3 mV at ff_hot: its emission coefficient, series resistance at
    40 uA, the mirror's Vds) then weigh 1.7 times more. Fix: the bench judges (I + Vb / R1) against
    VT ln(8) / R1, that is the dVBE that R1 and Rb carry: 1.050 / 1.034 / 1.070 at tt / ss_cold /
    ff_hot, as a plain core read before; a wrong R1 unit count still reads 15 % and more off.
109. **Walk at 1.62 V and 70 C (slow process): the comparator's input range, not the CSA** (walk,
    extracted core): 19.9 ns with the CSA mended (gain 124 mV/fC), 14.1 ns at 1.8 V. The shaper's
    outputs sit at VDDA - 0.8 V x T/300 K, 0.74 V there, and the comparator's signal-pair tail at
    0.053 V (operating point), in triode, so the signal pair carries less current than the threshold
    pair (common mode 1.0 V): the channel set to 0.7 fC fires at 1.01 fC (thresh, nominal) and the
    1.25 fC pulse's delay is 37.6 ns against 31.4 ns at 1.8 V. Attempts: (1) the CSA's headroom
    (entry 106): 19.9 ns, no change; (2) stage 3 at three quarters of its current with Rdeg3 10 kOhm
    (output common mode 0.2 V higher at every corner): 15.6 ns there, but the awake servo, whose pair
    sits on sp/sn, lost its null (baseline +18 mV at ff_hot, 2 fC after ready 9.5 % off at tt) and
    the walk at ss_cold went to 15.5 ns; (3) the comparator's tails four times as wide at the same
    current (Vdsat halved): 16.4 ns and 0.87 fC there, but nt, with four times the gate area, started
    too slowly: the first pulse after ready at ss_cold gave no hit, and the walk bench lost its
    operating point at tt. None kept. Open: a shaper output stage whose common mode does not fall
    with temperature (the servo's pair with it), or a comparator input range that reaches lower.
110. **ENC at 1.62 V and 70 C (slow process) stays 1 % over** (noise, extracted core): 1111.3 e
    against 1100 (1090.6 e at 1.8 V). Shares there: Q1 series 603 e, Q1 base 484 e, shaper input
    resistors 467 e, shaper references 369 e, bleed and load 330 e, bias 280 e; gain 124 mV/fC.
    Attempts: (1) the filter on vbp of entry 107 (c): 1096 e, not kept for the wake-up; (2) the kept
    design: 1111 e; (3) 0.45 pF across Rb: 1109 e, with the start-up at ss_cold slowed to 0.85 us;
    (4) more compensation (Rb 500 kOhm with R1 at one unit): core 1 did not start (0.44 uA, start-up
    bench). Open: a noise margin at that corner needs the noise redesign of the pole-zero (a charge
    gain in it, architecture) or more of Q1's headroom for the load.

## The count on the sequencer's pins, and the wake bench's charge meter (logic, wake, wakefunc benches)
111. **The wake bench's charge meter read the 2 fC step up to a few % off** (wake and wakefunc,
    extracted core): with the step timed from ready (a bench source that follows ready, whose edge is
    no breakpoint of the simulator) the charge integrated from the saved points read 1.99 instead of
    2.06 fC at tt, and wakefunc's 10 fC window 9.70 fC (a test deck: an ideal 100 fF on a 1 ns step
    read 102.8 and 121.5 fC from the saved points, 100.0 fC from the simulator's own integral).
    Cause: the trapezoid over a 1 ns edge sampled at 0.5 ns steps; the fixed step before had a
    breakpoint, and still read 0.3 to 0.6 % high (2.0727 against 2.0603 fC at tt), which went
    straight into the first pulse's gain deviation. Fix: the meter is integrated by the simulator
    (a 1 pF integrator of i(vq), as the settled copy's), and gaindev.ctl takes that running charge;
    the windows then read 2.0004 / 1.2502 / 0.3502 / 9.9994 fC against 2 / 1.25 / 0.35 / 10.
112. **The count on the pins did not set the mask** (logic, count_tb: each bit of cnt alone moved
    ready by 0 cycles, cnt 63 against 0 by 4 cycles with the model's flag). Cause: the count only set
    a floor on the reset, max(16, N/2) cycles, and the bias flag's count of 21 cycles after bias_ok
    came later for every count up to about 52. Fix: the release waits for the flag's count alone
    (and 16 cycles), and the mask ends NB + NM + N cycles after it: each bit moves mask and ready by
    its weight (count_misses 0). A count is now one clock cycle more of mask after the hand-over:
    ready comes 1.64 to 1.76 us + N x 25 ns after enable over the corners (wake), within 2 us for
    N up to 9, so the wake bench runs at N = 4 (ready 1.76 / 1.86 / 1.74 us at tt / ss_cold /
    ff_hot), with rows at 0 and 63, and times its pulse 0.4 us after ready instead of at a fixed
    2.4 us. The first pulse's deviation moves with where it lands after the hand-over: at ss_cold
    2.5 % at N = 4, 8.3 % at N = 0, 0.8 % at N = 63 (wake, extracted core).
113. **The channel bench with a real ground return lost its operating point at ff_hot and ss_cold**
    (channel --at rret=1 lret=1n, the row func_return, in the clean-clone CI after the bias' vcasc
    filter came in: gmin and source stepping failed, then the transient fallback; tt, and the
    benches with the 10 mOhm return, converged). 0.1 Ohm converges, 1 Ohm with a 1 fH return does
    not: Newton's path, not the circuit (the same point within 0.6 mV of vss where it converges).
    Fix: a start on the filter's node vcf (1 MOhm of rhigh to vbp, only MIM caps and XPC's gate
    besides) at VDDA - 0.94 V in the channel bench: the same operating point (x and vbp equal to
    1e-10 V at ff_hot, plain return), reached by dynamic gmin stepping at every corner. Tried first
    in benches/awake.inc for every awake bench: blrfast at ss_cold and the noise bench with the
    planted cf_two_units at ff_hot then fell to the transient fallback (clean-clone CI), and op-only
    copies of the 72 awake decks of that CI gave 1 to 3 lost points each with the start at VDDA -
    0.92 or 0.93 V, on vcf alone or with vbp; with none, only the two ground-return decks were lost.
    The awake operating point is this sensitive to Newton's start; the benches refuse a fallback
    point (opcheck), so a lost point shows as a bench with no figure.
114. **bias_ok drops once for 11 ns at ss_cold** (wake, ss_cold, a run of the wake deck with the
    bias' start-up nodes saved, commit 013fcd8). Core 1's kick pulls vbp to 0.72 V and d1 rises
    0.34 us after enable; the kick stops, but the 8x bases follow vb1 only through Rb (375 kOhm,
    XCRB 0.3 pF), so the core's current sags, vbp climbs back to 0.97 V and d1 falls under d1b's
    switching point at 0.40 us; the kick runs again and the core holds from 0.41 us. bias_ok follows
    d1, so it drops for 11 ns (not at tt or ff_hot). The sequencer restarts its count on the drop
    (release 0.99 us after enable at ss_cold against 0.89 us at tt) and every wake-up row holds, but
    a flag that falls once is not what its users expect. Not mended yet: a hold on the kick's end
    (d1 latched until the core has settled, or a slower d1b) is the fix to try; signoff/pending
    bias_ok_glitch.
