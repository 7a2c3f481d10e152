* peak.ctl: the peak of a pulse above its baseline per unit charge, and its peaking time from the
* step.
* In:  mwave (vector, V, on the current plot's time scale); mbfrom, mbto (s, the baseline window,
*      before the step); mpfrom, mpto (s, the peak window, from the step on); mtstep (s, the middle
*      of the step's edge); mqfc (fC, the step's charge).
* Out: mbase (V, the time average of mwave over the baseline window), mpeak (V, its largest value in
*      the peak window), mtpeak (s, the time of it), mtpeak_ns = (mtpeak - mtstep) x 1e9,
*      mgain_mv_fc = (mpeak - mbase) x 1e3 / mqfc.
* The peak is the largest value, so a negative-going pulse gives a gain near zero, not its size.
* A missing input is an ngspice error, which voids the run (no figure is printed); the outputs of an
* earlier call are removed first.
unlet mbase mpeak mtpeak mtpeak_ns mgain_mv_fc
meas tran mbase avg mwave from=$&mbfrom to=$&mbto
meas tran mpeak max mwave from=$&mpfrom to=$&mpto
meas tran mtpeak max_at mwave from=$&mpfrom to=$&mpto
let mtpeak_ns = (mtpeak - mtstep) * 1e9
let mgain_mv_fc = (mpeak - mbase) * 1e3 / mqfc
