* windows.ctl: the main function's verdict over charge windows, and the charge meter's agreement.
* In:  mqset (vector, fC: the charge each window was set to carry), mqm (vector, fC: the charge the
*      meter read in each window), mhv (vector: the hits counted in each window), one entry a window.
* Out: mcorrect, the number of windows that are right: exactly one hit for a charge of 1.25 fC or
*      more, none for a charge below 0.7 fC (a window set between the two is never right);
*      mqdev, the largest deviation of the meter from the setting, |qm - qset| / (qset + 0.01 fC).
* A missing input is an ngspice error, which voids the run (no figure is printed); the outputs of an
* earlier call are removed first, so that none of them stands in for a new one.
unlet mcw mcorrect mqdev
let mcw = ((mqset ge 1.25) * (mhv gt 0.5) * (mhv lt 1.5)) + ((mqset lt 0.7) * (mhv lt 0.5))
let mcorrect = floor(mean(mcw) * length(mcw) + 0.5)
let mqdev = vecmax(abs(mqm - mqset) / (mqset + 0.01))
