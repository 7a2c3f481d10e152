* pm.ctl: the phase margin of a loop from its return ratio T, and the closed loop's peaking.
* In:  mt (complex vector, T on the current AC plot's frequency scale), mpkfrom, mpkto (scalars, Hz,
*      the band searched for the peaking).
* Out: mtmag = |T|, mtph (deg) = the continuous phase of T (from its lowest frequency's principal
*      value); mfc (Hz), the last (highest) frequency where |T| crosses 1, interpolated; mpm (deg) =
*      180 + the phase of T there; mpeakdb (dB) = 20 log10 of the largest |T / (1 + T)| in
*      [mpkfrom, mpkto].
* A phase above 0 at the crossing (a margin over 180 deg) is not a negative-feedback loop's: a T of
* the wrong sign reads so (an integrator's -90 deg becomes +90 deg). It is an error and leaves mpm
* undefined. A missing input, or a T that never crosses 1 (a loop that did not open: T = 0), is an
* ngspice error, which voids the run (no figure is printed); the outputs of an earlier call are
* removed first, so a failed measure never leaves them standing.
unlet mtmag mtph mfc mphc mpm mclr mclpk mpeakdb
let mtmag = mag(mt)
let mtph = 180 / pi * cph(mt)
meas ac mfc when mtmag=1 cross=last
meas ac mphc find mtph at=mfc
let mpm = 180 + mphc
if mphc gt 0
  echo "Error: pm.ctl: the phase of T at its crossing is +$&mphc deg, no negative-feedback loop; no margin"
  unlet mpm
end
let mclr = mag(mt / (1 + mt))
meas ac mclpk max mclr from=$&mpkfrom to=$&mpkto
let mpeakdb = 20 * log10(mclpk)
