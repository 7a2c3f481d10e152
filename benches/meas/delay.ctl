* delay.ctl: a comparator's delay: from the middle of its input step's edge to the output's first
* fall through a level after the step.
* In:  mwave (vector, the output, on the current plot's time scale), mlevel (V, VDDD/2), mfrom (s,
*      the start of the step's edge: falls before it are not counted), mtedge (s, the middle of the
*      edge).
* Out: mtfall (s), the first fall from mfrom on; mdelay_ns = (mtfall - mtedge) x 1e9.
* No fall, or a missing input, is an ngspice error, which voids the run (no figure is printed); the
* outputs of an earlier call are removed first.
unlet mtfall mdelay_ns
meas tran mtfall when mwave=$&mlevel fall=1 from=$&mfrom
let mdelay_ns = (mtfall - mtedge) * 1e9
