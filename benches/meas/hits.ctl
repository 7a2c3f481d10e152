* hits.ctl: false hits of a wake-up, from the enable through the first pulse: falls of the output
* through a level, counted on the raw time points.
* In:  mwave (vector, the output on the current plot's time scale, low on a hit), mlevel (V),
*      mten (s, the enable), mtpulse (s, the first pulse's step), mtlate (s, how long after the step the
*      pulse's own hit may come).
* Out: mhits_pre, the falls with the later point in [mten, mtpulse); mhits_early, those in
*      [mtpulse, mtpulse + mtlate]; mfalse_hits = mhits_pre + mhits_early less the pulse's own hit (one, when
*      mhits_early is at least one). Whole numbers, rounded from sums of 0/1 products. An output
*      already low at mten has no fall there (as falls.ctl counts).
* A missing input is an ngspice error, which voids the run (no figure is printed); the outputs and
* inner vectors of an earlier call are removed first, so that none of them stands in for a new one.
unlet mnp mhi0 mhi1 mtt1 mfall mw_pre mw_early mhits_pre mhits_early mfalse_hits
let mnp = length(mwave)
let mhi0 = mwave[0,mnp-2] gt mlevel
let mhi1 = mwave[1,mnp-1] gt mlevel
let mtt1 = time[1,mnp-1]
let mfall = mhi0*(1 - mhi1)
let mw_pre = (mtt1 ge mten)*(mtt1 lt mtpulse)
let mw_early = (mtt1 ge mtpulse)*(mtt1 le mtpulse + mtlate)
let mhits_pre = floor(mean(mfall*mw_pre)*length(mfall) + 0.5)
let mhits_early = floor(mean(mfall*mw_early)*length(mfall) + 0.5)
let mfalse_hits = mhits_pre + mhits_early - (mhits_early gt 0)
