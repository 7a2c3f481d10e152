* settled.ctl: refuses a gain step (benches/meas/gain.ctl) that did not start from the settled,
* awake channel, so that no figure is taken from a wrong operating point.
* In:  mqfc (fC), mbase (V), mgain (V/fC), as gain.ctl leaves them for a 2 fC step.
* Out: nothing when the step is sound; otherwise a line "Error: ..." and ngspice quits with status 1,
*      so the deck prints no figure after it. Sound: the charge within 1.5 to 2.6 fC (2 fC nominal,
*      the calibration capacitor moves +-10 % with the corner), the baseline within +-20 mV (the
*      stage 3 offset of a mismatch sample is a few mV) and the gain at least 0.05 V/fC. A channel
*      left at a rail by ngspice's transient fallback read about -0.6 fC and a baseline of -1 V.
* A missing input leaves mbad at 1: refused as well.
let mbad = 1
let mbad = (mqfc lt 1.5) + (mqfc gt 2.6) + (abs(mbase) gt 0.02) + (mgain lt 0.05)
if mbad gt 0
  echo "Error: the gain step did not start from the settled channel (charge $&mqfc fC, baseline $&mbase V)"
  quit 1
end
