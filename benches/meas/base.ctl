* base.ctl: refuses an analysis whose channel is not settled before a step: the shaper's output
* sp - sn, averaged over the window $basefrom to $baseto (shell variables, seconds: after the
* threshold has moved, before the charge), must be within +-20 mV of zero, as settled.ctl asks of the
* gain step.
* In:  the current plot with v(xch.sp), v(xch.sn) over the window; the shell variables basefrom and
*      baseto.
* Out: nothing when settled; otherwise a line "Error: ..." and ngspice quits with status 1, so the
*      deck prints no figure after it. A missing vector or variable is an ngspice error, which voids
*      the run.
let mbw = (time ge $basefrom) * (time lt $baseto)
let mb = mean(mbw * (v(xch.sp) - v(xch.sn))) / mean(mbw)
if abs(mb) gt 0.02
  echo "Error: the channel was not settled before the step (sp - sn $&mb V from $basefrom to $baseto s)"
  quit 1
end
