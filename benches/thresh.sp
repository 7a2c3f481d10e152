* goosefe threshold bench: the input-referred threshold of one mismatch sample, in fC. The
* threshold is set to 0.7 fC from this sample's own measured gain, as in use; then the charge that
* just fires the output is found by bisection (7 steps between 0.2 and 1.2 fC: 8 aC resolution).
.include benches/fixture.inc
.include benches/awake.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
vbe ben 0 {vddd}
vrs rs 0 0
vbf bf 0 0
vmk mk 0 0
* threshold and calibration step as parameters: each trial re-reads the deck (alterparam, reset), so
* that its operating point starts from scratch. Started from the state at the end of the previous
* trial, Newton's iteration diverged (NaN) in some mismatch samples and ngspice's transient fallback
* left the shaper at the rail (sp - sn at -1 V), which read as a threshold of 0.2 or 1.2 fC. Step 1
* runs at a threshold of 0.2 V (about 1.3 fC), as in dpulse; it reads sp - sn only.
* Newton's start on the shaper's outputs and the servo's node as well (thresh only: a start on vint
* made the fast-mode and parked points of other benches fail): without it, the points of 6 of 90
* samples (tt, ss_cold, ff_hot) went to ngspice's transient fallback and stopped with sp - sn near
* -1 V and vint off its level (0.45 to 1.26 V); the slow awake servo does not bring that back within
* a run (sp - sn still at a rail 60 us later in one sample). With the start all 6 converged by gmin
* stepping. The levels are the circuit's own (sp, sn 0.89 to 1.05 V; vint 0.92 to 1.13 V).
* Each tran follows an op: tran's own operating point (ngspice's transient mode) failed in samples
* where op converged, and tran then starts from op's solution.
* Every run starts from one operating point: the threshold holds 0.2 V at t = 0 and moves to its
* trial value from 20 to 70 ns, and the calibration step is 0 until 0.2 us, so that each trial's op is
* the gain step's op. With the threshold at its trial value (about 0.1 V) from t = 0, the op of one
* ff_hot sample failed in every trial (transient fallback, "timestep too small") while the gain
* step's op at 0.2 V converged. A hit is read after 0.15 us only.
.nodeset v(xch.sp)=1.0 v(xch.sn)=1.0 v(xch.xsh.vint)=1.1
.param vthr = 0.2 vstep = 20m
vth thsrc 0 pwl(0 0.2 20n 0.2 70n {vthr})
vcal calsrc 0 pwl(0 0 0.2u 0 0.201u {vstep})
.control
set noaskquit
* 1. this sample's gain and calibration capacitor, from a 2 fC pulse (20 mV step)
* 0.1 ns steps: at 0.25 ns the charge meter reads 1.3 % low (tests/measure/charge.sp)
op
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
* 2. bisection: a hit is the output falling below VDDD/2 after the step
repeat 7
  let mid = 0.5 * ($lo + $hi)
  let vstep = mid * 1e-15 / $ccalv
  set midv = "$&mid"
  set vstepv = "$&vstep"
  alterparam vthr = $vthrv
  alterparam vstep = $vstepv
  reset
  op
  tran 0.5n 0.45u 0 0.5n
  * the same check on every trial: sp - sn settled before the step
  let b = mean((time ge 0.1u) * (time lt 0.199u) * (v(xch.sp) - v(xch.sn))) / mean((time ge 0.1u) * (time lt 0.199u))
  if abs(b) gt 0.02
    echo "Error: thresh: a trial did not start from the settled channel (base $&b V)"
    quit 1
  end
  let omin = vecmin((time ge 0.15u) * v(out) + (time lt 0.15u) * v(vddd))
  if omin lt $vhv
    set hi = "$midv"
  else
    set lo = "$midv"
  end
  destroy
end
let thr_fc = 0.5 * ($lo + $hi)
echo "thr_fc = $&thr_fc"
.endc
.end
