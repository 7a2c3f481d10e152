* base.ctl: refuses an analysis whose channel is not settled before its first step: the shaper's
* output sp - sn, averaged from 0.1 to 0.199 us (after the threshold has moved, before any charge),
* must be within +-20 mV of zero, as settled.ctl asks of the gain step.
* In:  the current plot with v(xch.sp), v(xch.sn) from before 0.1 us to after 0.199 us.
* Out: nothing when settled; otherwise a line "Error: ..." and ngspice quits with status 1, so the
*      deck prints no figure after it. A missing vector is an ngspice error, which voids the run.
let mb = mean((time ge 0.1u) * (time lt 0.199u) * (v(xch.sp) - v(xch.sn))) / mean((time ge 0.1u) * (time lt 0.199u))
if abs(mb) gt 0.02
  echo "Error: the analysis did not start from the settled channel (sp - sn $&mb V before the first step)"
  quit 1
end
