* qratio.ctl: the charge an amplifier delivers into its load per charge injected at its input, each
* charge the integral of a meter's current over one window, the load's less its current before the
* step (its baseline).
* In:  mcin (vector, A: the meter into the input, positive into it), mcout (vector, A: the current
*      into the load, positive into it), both on the current plot's time scale; mbfrom (s, the start
*      of the load's baseline window; it ends at mqfrom); mqfrom, mqto (s, the charge window).
* Out: mqin (C), the input's charge; mi0 (A), the load's baseline current; mqout (C) = the load's
*      charge less mi0 over the charge window; mratio = -mqout / mqin (an inverting amplifier: a
*      positive charge at the input draws charge out of the load, so the ratio is near +1); mqin_fc.
* A missing input is an ngspice error, which voids the run (no figure is printed); the outputs of an
* earlier call are removed first.
unlet mqin mi0 mqsi mqout mratio mqin_fc
meas tran mqin integ mcin from=$&mqfrom to=$&mqto
meas tran mi0 avg mcout from=$&mbfrom to=$&mqfrom
meas tran mqsi integ mcout from=$&mqfrom to=$&mqto
let mqout = mqsi - mi0*(mqto - mqfrom)
let mratio = -mqout / mqin
let mqin_fc = mqin * 1e15
