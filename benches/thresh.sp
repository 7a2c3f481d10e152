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
vth thsrc 0 0.07
vcal calsrc 0 0
.control
set noaskquit
* 1. this sample's gain and calibration capacitor, from a 2 fC pulse (20 mV step)
alter vcal pwl = [ 0 0 0.2u 0 0.201u 20m ]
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
let ccal = mqfc * 1e-15 / 20m
let vthr = 0.7 * mgain
alter vth dc = $&vthr
let vh = 0.5 * v(vddd)[0]
* the search state lives in shell variables: every tran opens a new plot of vectors
set ccalv = "$&ccal"
set vhv = "$&vh"
set lo = 0.2
set hi = 1.2
* 2. bisection: a hit is the output falling below VDDD/2 after the step
repeat 7
  let mid = 0.5 * ($lo + $hi)
  let vstep = mid * 1e-15 / $ccalv
  set midv = "$&mid"
  alter vcal pwl = [ 0 0 0.2u 0 0.201u $&vstep ]
  tran 0.5n 0.45u 0 0.5n
  let omin = vecmin(v(out))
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
