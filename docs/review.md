# Design review: findings and the runs that show them handled

The plan's design review (findings R1 to R12), and the cases from a second reading of the plan
(W1, W2), each with the test or run that shows it handled, or "open" with the reason. Runs are
`signoff sim signoff/goosefe.toml BENCH --corner C` or the whole `signoff run`, on the schematic.

| finding | what was done | shown by | status |
|---|---|---|---|
| R1 DC through Rpz into a DC-coupled shaper | a gm-C baseline holder senses stage 2's output and sets a degenerated sink at the shaper input; crossover about 0.3 MHz awake, 2.6 MHz while blr_fast (tt) | channel (10 nA leakage, 5 of 5 windows at every corner), pulse (baseline within a few mV at all corners), blr (pm_deg 85.8 to 86.8) | handled; the 0 nA crossing run is not run yet |
| R2 threshold spread from npn mismatch | the servo removes every offset ahead of stage 3; stage 3 has eight npn a side and a common tail; the comparator's pairs are large hv MOS | thresh, 30 samples at tt: sigma 0.135 fC (limit 0.15) | handled, with little margin |
| R3 peaking time outside the window | pole-zero in current mode into a common-base input; tau_d and tau_i both rppd x cmim | pulse at tt, ss_cold, ff_hot: 34.8 / 40.4 / 29.6 ns | handled |
| R4 the CSA gain node drove the shaper | Cd = Cf = 100 fF; bleed current splitting gives an open-loop gain of about 1000; the loop bench loads the CSA with the real shaper input | loop (pm_deg 99.4 to 99.5 at every corner), pulse (gain 142 to 159 mV/fC) | handled; the CSA's 10-90 % rise is 5 to 9 ns, over its 3 ns budget, and is inside the peaking-time row |
| R5 CSA DC headroom at ss_cold | Q1's current is dVBE/R with R in rhigh, like Rf | pulse prints x_dc, Vce(Q1) and the load's Vsd at every corner (DC table in the README) | handled |
| R6 charge named by the nominal Ccal | every charge bench integrates the current in the 0 V meter vq in series with the calibration input | pulse, channel, walk, thresh, noise and wake print the measured charge and scale by it | handled |
| R7 gain compression | degenerated stages; stage 2 linear to about +-50 mV in, stage 3 to about +-120 mV | pulse (gain at 2 fC) | handled at 2 fC; a linearity sweep is not run yet |
| R8 a start-up bench that passes a dead bias | settling judged against dVBE/R computed in the same run; no figure outside 0.7 to 1.3 of it or with the parked state wrong | startup at every corner; the fault bias_no_startup (start-up device's gate tied to its source) must fail bias_startup | handled |
| R9 no room for the cascode at ff_hot | vcasc = replica Vgs + PTAT drop | pulse prints the cascode's Vds at the 10 fC peak (DC table) | handled |
| R10 level shifters undefined while VDDD is absent | VDDD sense in the VDDA domain forces power-down, reset and mask | checked with a separate deck during design (VDDA up, VDDD absent: parked, 8 to 10 nA); no committed bench yet | open: the VDDA-before-VDDD crossing run is not committed |
| R11 noise lines mis-stated | noise bench on the whole channel, with Rf's share against 4kT/R | noise at every corner: 837 to 871 e; Rf 96 to 142 e; the kit resistor's noise equals 4kT/R (ratio 1.00) | handled |
| R12 wake-up window sized for the typical Rf*Cf | servo fast until 7N/8, mask and ready at N; the wake bench runs at all three corners with the same N; reset ties Q1's collector to its base (Vce 0.71 to 0.95 V in every state) | wake | open: ready at 1.56 us and Vce met, but the baseline is 62 to 72 mV off 0.34 us after ready (gain deviation 16 to 21 %, one false hit at ss_cold); in signoff/pending |
| W1 the fast servo must settle the reset-release step before ready | the servo senses stage 2's output, so only tau_d is inside its loop; fast mode has a 15 uA tail (crossover 2.1 to 3.2 MHz, 66 to 70 deg), handed over softly | blr prints pm_fast_deg at every corner; wake | open: the release step settles within the fast window, but the hand-over to the awake servo leaves the residual above; in signoff/pending |
| W2 wake rows could pass while the channel misses a 2 fC pulse after ready | the wake bench measures both 2 fC peaks from the long run's settled baseline, and prints no gain figure unless the pulse after ready gives exactly one hit | wake (gain_dev_pct) | handled in the bench |
