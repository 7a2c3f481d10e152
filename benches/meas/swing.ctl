* swing.ctl: the larger excursion of a waveform from its DC value in a window, per unit charge.
* In:  mwave (vector on the current plot's time scale), mxdc (its DC value, V), mxfrom, mxto (s, the
*      window), mqfc (the charge, fC).
* Out: mxpk, mxmn (V): the largest and smallest value in the window; mstep_mv_fc = 1e3 x the larger
*      of |mxpk - mxdc| and |mxmn - mxdc| over mqfc (an excursion either way counts).
* A missing input is an ngspice error, which voids the run (no figure is printed); the outputs of an
* earlier call are removed first.
unlet mxpk mxmn mstep_mv_fc
meas tran mxpk max mwave from=$&mxfrom to=$&mxto
meas tran mxmn min mwave from=$&mxfrom to=$&mxto
let mstep_mv_fc = 1e3 * (max(abs(mxpk - mxdc), abs(mxmn - mxdc))) / mqfc
