* trial.ctl: the verdict of one trial of a threshold search by bisection (benches/meas/bisect.ctl):
* a hit is the output below a level at some point from the start of the hit window on; a hit moves
* the bracket's top down to the trial's charge, a miss its bottom up.
* In:  mwave (vector, the output on the current plot's time scale, low on a hit), mfill (a vector on
*      the same scale, or a scalar, above mlevel: it stands for mwave before the window), mlevel
*      (V), mfrom (s, the start of the hit window); shell variables lo, hi (the bracket) and midv
*      (this trial's charge, from bisect.ctl).
* Out: momin, the lowest value of mwave from mfrom on; mhit, 1 for a hit (momin below mlevel), else
*      0; the shell variable hi set to midv on a hit, lo set to midv on a miss.
* A trial that cannot be judged (an input missing) is an ngspice error and leaves both lo and hi
* unset, so bisect.ctl can give no further charge and no threshold; the outputs of an earlier call
* are removed first.
unlet momin mhit
set mlov = "$lo"
set mhiv = "$hi"
unset lo hi
let momin = vecmin((time ge mfrom) * mwave + (time lt mfrom) * mfill)
let mhit = momin lt mlevel
if mhit gt 0.5
  set hi = "$midv"
  set lo = "$mlov"
end
if mhit lt 0.5
  set lo = "$midv"
  set hi = "$mhiv"
end
