* settle.ctl: time for a waveform to come, and stay, within a relative band of a reference value.
* In:  mwave (vector, on the current plot's time scale), mref (scalar, the reference value),
*      mtol (scalar, the relative band, 0.01 for 1 %), mt0 (scalar, s, the start of the count)
* Out: mratio, the last point of mwave over mref;
*      msettle (s), from mt0 to the last entry into |mwave / mref - 1| <= mtol, interpolated
*      linearly between the last point outside the band and the next one; points before mt0
*      count as outside, so msettle >= 0. msettle is left undefined (no figure) when the last
*      point is outside the band: a waveform that never settles there has no settling time;
*      mok is 1 when msettle is defined, else 0 (using msettle then is an error, which voids a run).
* A missing input vector is an ngspice error, which voids the run (no figure is printed); the
* outputs and inner vectors of an earlier call are removed first, so that none of them stands in for
* a new one.
let msettle = 0
unlet msettle mn mratio merr mout mk mtc
let mok = 0
let mn = length(mwave)
let mratio = mwave[mn-1] / mref
let merr = abs(mwave / mref - 1) - mtol
let mout = ((merr gt 0) + (time lt mt0)) gt 0
let mk = vecmax(mout * vector(mn))
if mout[mn-1] lt 0.5
  let mok = 1
  if mout[mk] lt 0.5
    let msettle = 0
  else
    let mtc = time[mk + 1]
    if merr[mk] gt 0
      let mtc = time[mk] + (time[mk + 1] - time[mk]) * merr[mk] / (merr[mk] - merr[mk + 1])
    end
    let msettle = mtc - mt0
    if msettle lt 0
      let msettle = 0
    end
  end
end
