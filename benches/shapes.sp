* goosefe pulse shapes and gain linearity, for the datasheet (no row): the shaper's output sp - sn
* for 0.5 to 10 fC, each charge in its own analysis from the settled, awake channel (as walk), the
* threshold out of the way (0.5 V). Prints each charge's peak (peak_<q>_mv, less the baseline) and
* peaking time, and the peak per fC at 2 fC; writes each waveform, time from the step (ns) and
* sp - sn less the baseline (mV), to shape_<q>.txt in the run folder (`make datasheet` plots them).
.include benches/fixture.inc
.include benches/awake.inc
.include benches/start.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
vbe ben 0 {vddd}
vrs rs 0 0
vbf bf 0 0
vmk mk 0 0
.param vthr = 0.5
* calibration: one step of qa volts at 0.2 us into the nominal 100 fF (20 mV is 2 fC); the charge
* printed is the meter's
.param qa = 20m
vcal calsrc 0 pwl(0 0 0.2u 0 0.201u {qa})
* the charges, in fC, as node voltages for the control section
vq05 nq05 0 0.5
vq125 nq125 0 1.25
vq2 nq2 0 2
vq4 nq4 0 4
vq6 nq6 0 6
vq8 nq8 0 8
vq10 nq10 0 10
.control
set noaskquit
set basefrom = 0.1u
set baseto = 0.199u
* the charges' nodes are vectors of an analysis: the operating point gives the first plot
op
foreach nm 05 125 2 4 6 8 10
  let qa = mean(v(nq{$nm})) * 10m
  set qav = "$&qa"
  alterparam qa = $qav
  reset
  tran 0.1n 0.8u 0 0.1n
  .include benches/meas/base.ctl
  let mwave = v(xch.sp) - v(xch.sn)
  let mcur = i(vq)
  let mqfrom = 0.19u
  let mqto = 0.8u
  let mbfrom = 0.1u
  let mbto = 0.199u
  let mpfrom = 0.2u
  let mpto = 0.6u
  .include benches/meas/gain.ctl
  let pk = (mpeak - mbase) * 1e3
  let tp = (mtpeak - 0.2005u) * 1e9
  echo "q_{$nm}_fc = $&mqfc"
  echo "peak_{$nm}_mv = $&pk"
  echo "tpeak_{$nm}_ns = $&tp"
  let wmv = (mwave - mbase) * 1e3
  wrdata shape_{$nm}.txt wmv
end
.endc
.end
