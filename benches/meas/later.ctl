* later.ctl: the later of two times (the latest of several, called again with it).
* In:  ma, mb (scalars, s or us).   Out: mlater, the larger.
* A missing input is an ngspice error and leaves mlater undefined (no figure follows from it): a
* time that could not be measured is never passed over for the other; the output of an earlier
* call is removed first.
unlet mlater
let mlater = ma + 0 * mb
if mb gt mlater
  let mlater = mb
end
