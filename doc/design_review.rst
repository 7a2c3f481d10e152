Design review cases
===================

Cases from a second reading of the plan that held for it. Each names the change and the run that
shows it; the project's review table (docs/review.md) carries them as W1 and W2.

W1. The fast baseline servo and the reset-release step
------------------------------------------------------
When reset is released, x rises by Ib*Rf (0.46 V at ss_cold in the plan). Through the matched
Cd || Rpz this is a current step into the shaper input, worth some 35 fC over a shaping time. In the
plan the servo loop held both 33 ns shaping poles. With a 50 ns integrator its phase margin was
near 30 degrees, so it rang for about 250 ns and left several fC when blr_fast dropped, with ready
0.2 us later.

Change: the servo senses stage 2's output, ahead of tau_i, so only tau_d is inside its loop. Its
fast mode adds a 15 uA tail to the OTA, set for margin rather than the plan's 50 ns. Run: the blr
bench prints the phase margin in both modes at every corner (pm_deg, pm_fast_deg); the wake bench
shows whether the step has settled by ready.

W2. Wake-up rows that pass while a pulse after ready is missed
--------------------------------------------------------------
The plan did not say where the 2 fC peak after ready is measured from. If the baseline is still
low at ready, a gain taken from the baseline just before the pulse agrees with the long run's, and
nothing crosses the threshold. wake.gain_dev_pct and wake.false_hits would then both pass, while
the pulse reaches only part of the 0.7 fC threshold and gives no hit.

Change: the wake bench measures both peaks from the long run's settled baseline. It prints no
gain figure unless the pulse after ready gives exactly one hit.
