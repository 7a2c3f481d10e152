* enc.ctl: the equivalent noise charge: the integrated output noise over the output's peak per
* electron.
* In:  mqfc (fC, with its sign), mbase, mpeak (V), as benches/meas/gain.ctl leaves them for a step
*      of known charge; mnoise (V rms, the output noise integrated over the band: .noise's
*      onoise_total).
* Out: mvpe (V per electron) = (mpeak - mbase) / (mqfc x 1e-15 / q), q = 1.602177e-19 C (the noise
*      bench's value; CODATA's 1.602176634e-19 is 2e-7 lower); menc (electrons, rms) = mnoise / mvpe.
* A gain that is not positive (a negative-going pulse, a charge of the wrong sign) gives no ENC: an
* error, and menc is left undefined.
* A missing input is an ngspice error, which voids the run (no figure is printed); the outputs of an
* earlier call are removed first.
unlet mvpe menc
let mvpe = (mpeak - mbase) / (mqfc * 1e-15 / 1.602177e-19)
let menc = mnoise / mvpe
if mvpe le 0
  echo "Error: enc.ctl: the gain per electron is $&mvpe V, not positive; no ENC"
  unlet menc
end
