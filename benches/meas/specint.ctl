* specint.ctl: the integral of a power spectral density over frequency, by the trapezoid rule.
* In:  mpsd (vector, a power density: V^2/Hz or A^2/Hz, that is a noise density squared),
*      mfreq (vector, its frequencies in Hz, ascending, as many points as mpsd, at least two; an AC
*      plot's complex frequency scale is read by its real part).
* Out: mpower (V^2 or A^2): the sum over neighbouring points of (f[k+1] - f[k]) (p[k] + p[k+1]) / 2.
*      Its square root is the rms value over the band.
* A missing input, or two vectors of unequal length (a division by zero here), is an ngspice error,
* which voids the run (no figure is printed); the output of an earlier call is removed first, so it
* is never left standing.
unlet mpower mn mfr mps
let mn = length(mfreq) / (length(mpsd) eq length(mfreq))
let mfr = real(mfreq)
let mps = real(mpsd)
let mpower = mean((mfr[1,mn-1] - mfr[0,mn-2]) * (mps[0,mn-2] + mps[1,mn-1]) / 2) * (mn - 1)
