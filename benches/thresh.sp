* goosefe threshold bench: the input-referred threshold of one mismatch sample, in fC. The
* threshold is set to 0.7 fC from this sample's own measured gain, as in use; then the charge that
* just fires the output is found by bisection (7 steps between 0.2 and 1.2 fC: 8 aC resolution).
.include benches/fixture.inc
.include benches/awake.inc
.include benches/start.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
vbe ben 0 {vddd}
vrs rs 0 0
vbf bf 0 0
vmk mk 0 0
* Start (benches/start.inc, doc/design-notes.md 61): every analysis, the gain step and each trial,
* starts from the one awake operating point: the threshold holds 0.2 V at t = 0 and moves to the
* trial's value from 20 to 70 ns, and the calibration step waits until 0.2 us; each trial re-reads
* the deck (alterparam, reset). The only Newton hints are the awake benches' (awake.inc): with the
* raised iteration limits (signoff/goosefe.toml) the operating point of all 30 samples converged
* with them, and one sample failed with hints on sp, sn and vint as well (doc/design-notes.md 76).
* A trial that does not start settled is an error (base.ctl); a hit is read from 0.15 us to the end
* of the trial at 0.35 us: the pulse peaks 37 to 42 ns after its step (0.24 us) and is under 75 % of
* its peak from 0.28 us on, so a charge that fires at all has fired by then, with 70 ns left for the
* comparator's delay at the smallest overdrive.
.param vthr = 0.2 vstep = 20m
vcal calsrc 0 pwl(0 0 0.2u 0 0.201u {vstep})
.control
set noaskquit
* the window in which base.ctl finds the channel settled: after the threshold moved, before the step
set basefrom = 0.1u
set baseto = 0.199u
* 1. this sample's gain and calibration capacitor, from a 2 fC pulse (20 mV step)
* 0.1 ns steps: at 0.25 ns the charge meter reads 1.3 % low (tests/measure/charge.sp)
tran 0.1n 0.6u 0 0.1n
* charge, baseline, peak and gain (benches/meas/gain.ctl)
let mwave = v(xch.sp) - v(xch.sn)
let mcur = i(vq)
let mqfrom = 0.19u
let mqto = 0.6u
let mbfrom = 0.1u
let mbto = 0.199u
let mpfrom = 0.2u
let mpto = 0.5u
.include benches/meas/gain.ctl
.include benches/meas/settled.ctl
let ccal = mqfc * 1e-15 / 20m
let vthv = 0.7 * mgain
let vh = 0.5 * v(vddd)[0]
* the search state lives in shell variables: every tran opens a new plot of vectors
set ccalv = "$&ccal"
set vhv = "$&vh"
set vthrv = "$&vthv"
set lo = 0.2
set hi = 1.2
* 2. bisection: a hit is the output falling below VDDD/2 after the step (benches/meas/bisect.ctl gives
* each trial's charge, benches/meas/trial.ctl its verdict)
repeat 7
  .include benches/meas/bisect.ctl
  let vstep = mmid * 1e-15 / $ccalv
  set vstepv = "$&vstep"
  alterparam vthr = $vthrv
  alterparam vstep = $vstepv
  reset
  tran 0.5n 0.35u 0 0.5n
  * the same check on every trial: sp - sn settled before the step
  .include benches/meas/base.ctl
  let mwave = v(out)
  let mfill = v(vddd)
  let mlevel = $vhv
  let mfrom = 0.15u
  .include benches/meas/trial.ctl
  destroy
end
.include benches/meas/bisect.ctl
let thr_fc = mmid
echo "thr_fc = $&thr_fc"
.endc
.end
