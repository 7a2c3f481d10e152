* ready.ctl: the time from an enable's rising edge to a ready flag's first rise after it.
* In:  menable, mready (vectors on the current plot's time scale), mlevel (V, the level both are
*      read through: VDDD/2).
* Out: mten, mtready (s): menable's first rise through mlevel, and mready's first rise through it
*      from mten on; mready_us (us) = (mtready - mten) x 1e6.
* A ready flag that rises before the enable (a glitch at the start) is not taken for its answer:
* only a rise after the enable counts, so the figure is never negative. No rise of either (a flag
* that never comes) or a missing input is an ngspice error, which voids the run (no figure is
* printed); the outputs of an earlier call are removed first.
unlet mten mtready mready_us
meas tran mten when menable=$&mlevel rise=1
meas tran mtready when mready=$&mlevel rise=1 from=$&mten
let mready_us = (mtready - mten)*1e6
