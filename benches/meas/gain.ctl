* gain.ctl: the charge gain of one injected pulse: the charge from the meter's current, the baseline
* before the step, the peak after it.
* In:  mwave (vector, the output in V) and mcur (vector, the charge meter's current in A, positive
*      into the channel), both on the current plot's time scale; mqfrom, mqto (the charge window, s);
*      mbfrom, mbto (the baseline window, before the step, s); mpfrom, mpto (the peak window, from the
*      step on, s).
* Out: mqfc (the charge in fC, with its sign), mbase (V, time average of mwave over the baseline
*      window), mpeak (V, the largest value of mwave in the peak window), mtpeak (s, its time),
*      mgain (V/fC) = (mpeak - mbase) / mqfc.
* Signs: the gain of a positive-going pulse from a positive charge. The charge keeps its sign and the
* peak is the largest value, so a negative charge gives a negative gain and a negative-going pulse
* gives a gain near zero: neither reads as the gain of a positive pulse. Only the peak window is
* searched for the peak, so nothing before the step can be taken for it.
* A missing input is an ngspice error, which voids the run (no figure is printed); the outputs of an
* earlier call are removed first, so a failed measure never leaves them standing.
unlet mgq mgbase mgpeak mgtpeak mqfc mbase mpeak mtpeak mgain
meas tran mgq integ mcur from=$&mqfrom to=$&mqto
meas tran mgbase avg mwave from=$&mbfrom to=$&mbto
meas tran mgpeak max mwave from=$&mpfrom to=$&mpto
meas tran mgtpeak max_at mwave from=$&mpfrom to=$&mpto
let mqfc = mgq * 1e15
let mbase = mgbase
let mpeak = mgpeak
let mtpeak = mgtpeak
let mgain = (mpeak - mbase) / mqfc
