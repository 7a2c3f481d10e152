* trip.ctl: a comparator's trip and hysteresis on a slow ramp of its input up and back down: the
* input's value when the output first falls through a level (the trip), and when it then rises back
* through it (the release).
* In:  mwave (vector, the output, low when tripped), msig (vector, the input signal), both on the
*      current plot's time scale; mlevel (V, the output's level: VDDD/2).
* Out: mtf, mtr (s): the output's first fall, and its first rise after that fall; mvsf, mvsr (V):
*      msig at those times; mtrip_mv = mvsf x 1e3; mhyst_mv = (mvsf - mvsr) x 1e3.
* A rise before the first fall (an output that starts low) is not taken for the release. No fall,
* no rise after it, or a missing input is an ngspice error, which voids the run (no figure is
* printed); the outputs of an earlier call are removed first.
unlet mtf mtr mvsf mvsr mtrip_mv mhyst_mv
meas tran mtf when mwave=$&mlevel fall=1
meas tran mtr when mwave=$&mlevel rise=1 from=$&mtf
meas tran mvsf find msig at=mtf
meas tran mvsr find msig at=mtr
let mtrip_mv = mvsf*1e3
let mhyst_mv = (mvsf - mvsr)*1e3
