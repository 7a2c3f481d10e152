* bisect.ctl: the middle of a bisection's bracket: the charge of its next trial, and after its last
* trial the threshold (benches/meas/trial.ctl narrows the bracket after each trial).
* In:  shell variables lo, hi (the bracket's ends, numbers). They live in the shell because every
*      tran opens a new plot of vectors.
* Out: mmid = 0.5 (lo + hi), and the shell variable midv holding it.
* A missing or empty end (as trial.ctl leaves a trial it could not judge) is an ngspice error: mmid
* is then undefined and midv empty, so no figure follows; the output of an earlier call is removed
* first.
unlet mmid
unset midv
let mmid = 0.5 * ($lo + $hi)
set midv = "$&mmid"
