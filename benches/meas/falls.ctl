* falls.ctl: falling crossings of a waveform through a level, inside a time window.
* In:  mwave (vector, on the current plot's time scale), mlevel, mfrom, mto (scalars, s)
* Out: mfalls, the number of points where mwave goes from above mlevel to at or below it, with
*      the later point in [mfrom, mto); a whole number, rounded from the sum of 0/1 products.
*      mtfall, the time of the later point of the first such fall (s); 1000 s when there is none.
*      (An output already low at mfrom has no fall there: its first fall is its next one.)
* A missing input vector is an ngspice error, which voids the run (no figure is printed); the
* outputs and inner vectors of an earlier call are removed first, so that none of them stands in for
* a new one.
unlet mn mabove mt1 mfall minw mfalls mtfall
let mn = length(mwave)
let mabove = mwave gt mlevel
let mt1 = time[1,mn-1]
let mfall = mabove[0,mn-2] * (1 - mabove[1,mn-1])
let minw = (mt1 ge mfrom) * (mt1 lt mto)
let mfalls = floor(mean(mfall * minw) * length(mfall) + 0.5)
let mtfall = vecmin(mt1 + (1 - mfall * minw) * 1000)
