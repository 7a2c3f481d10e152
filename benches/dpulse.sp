* goosefe double-pulse bench: a 10 fC hit followed by a 1.25 fC pulse 0.3, 0.5 and 1 us later (the
* charges are the parameters qbig and qsmall; the figure names keep 10fc and 125fc), with
* the threshold at 0.7 fC (set from a gain measured earlier in the same run). Whatever the baseline
* holder and the shaper leave after the large pulse (undershoot, a knocked reference) must not cost
* the small one its hit. Each pair starts from the settled, awake channel (its own transient from
* the operating point). A pair is correct when each pulse gives exactly one hit (falls of the output
* through VDDD/2, benches/meas/falls.ctl) in its own window.
* Prints: correct (pairs, of 3), and per pair the delay of the 1.25 fC hit less the 10 fC hit's delay
* (walk_03_ns, walk_05_ns, walk_10_ns: the time walk from 1.25 to 10 fC with the pulse on the
* large one's tail), and its shift against a 1.25 fC pulse on its own (shift_03_ns ...).
* Delay: from the middle of the injection edge to the output's first fall through VDDD/2 in the
* window (an output still low from the large pulse at the second step counts from its next fall).
.include benches/fixture.inc
.include benches/awake.inc
.include benches/start.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
vbe ben 0 {vddd}
vrs rs 0 0
vbf bf 0 0
vmk mk 0 0
* the threshold: out of the way until the gain is known (0.2 V, about 1.3 fC), then 0.7 fC. The
* gain step reads sp - sn, not the output, so its value there does not enter any figure.
.param vthr = 0.2
* the two charges, in fC (a crossing run uses 80 then 2)
.param qbig=10 qsmall=1.25
* as node voltages, for the control section
vqbig nqbig 0 {qbig}
vqsmall nqsmall 0 {qsmall}
* calibration: a first step of qa volts at 0.2 us (the gain step's 20 mV, the 1.25 fC pulse alone,
* or a pair's 10 fC), then, for a pair, qb more at tb
.param qa = 20m qb = 0 tb = 1u
vcal calsrc 0 pwl(0 0 0.2u 0 0.201u {qa} {tb} {qa} {tb+1n} {qa+qb})
.control
set noaskquit
* the window in which base.ctl finds the channel settled: after the threshold moved, before a step
set basefrom = 0.1u
set baseto = 0.199u
* 1. gain and calibration capacitor from a 2 fC pulse (benches/meas/gain.ctl)
* 0.1 ns steps: at 0.25 ns the charge meter reads 1.3 % low (tests/measure/charge.sp)
tran 0.1n 0.6u 0 0.1n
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
let vthr = 0.7 * mgain
let ccal = mqfc * 1e-15 / 20m
let s10 = v(nqbig)[0] * 1e-15 / ccal
let s125 = v(nqsmall)[0] * 1e-15 / ccal
let vh = 0.5 * v(vddd)[0]
* every tran opens a new plot of vectors: the state lives in shell variables
set vthrv = "$&vthr"
set s10v = "$&s10"
set s125v = "$&s125"
set vhv = "$&vh"
* 2. a 1.25 fC pulse on its own at 0.2 us: its delay
alterparam vthr = $vthrv
alterparam qa = $s125v
reset
tran 0.2n 1u 0 0.2n
.include benches/meas/base.ctl
let mwave = v(out)
let mlevel = $vhv
let mfrom = 0.2u
let mto = 1u
.include benches/meas/falls.ctl
let d_alone = (mtfall - 0.2005u) * 1e9
set h_alone = "$&mfalls"
set d_alone = "$&d_alone"
echo "hits_alone = $h_alone"
if $h_alone eq 1
  echo "delay_125_alone_ns = $d_alone"
end
set npairs = 0
* 3. the pairs: 10 fC at 0.2 us, then 1.25 fC 0.3, 0.5 and 1.0 us later (the suffix is the gap in
* tenths of a us); two windows split at the second step, the second 0.5 us long (the 1.25 fC pulse
* peaks 37 to 42 ns after its step and has fallen under a tenth of its peak 0.3 us after it)
foreach g 03 05 10
  let t2 = 0.2u + $g * 0.1u
  set t2v = "$&t2"
  let tend = t2 + 0.5u
  alterparam vthr = $vthrv
  alterparam qa = $s10v
  alterparam qb = $s125v
  alterparam tb = $t2v
  reset
  tran 0.2n $&tend 0 0.2n
  .include benches/meas/base.ctl
  let t2 = $t2v
  let mwave = v(out)
  let mlevel = $vhv
  let mfrom = 0.2u
  let mto = t2
  .include benches/meas/falls.ctl
  let h1 = mfalls
  let d1 = (mtfall - 0.2005u) * 1e9
  let mwave = v(out)
  let mfrom = t2
  let mto = t2 + 0.5u
  .include benches/meas/falls.ctl
  let h2 = mfalls
  let d2 = (mtfall - t2 - 0.5n) * 1e9
  let ok = (h1 eq 1) * (h2 eq 1)
  echo "hits_10fc_{$g} = $&h1"
  echo "hits_125fc_{$g} = $&h2"
  if ok eq 1
    echo "delay_10fc_{$g}_ns = $&d1"
    echo "delay_125fc_{$g}_ns = $&d2"
    let npairs = $npairs + 1
    set npairs = "$&npairs"
    let walk = d2 - d1
    let shift = d2 - $d_alone
    echo "walk_{$g}_ns = $&walk"
    echo "shift_{$g}_ns = $&shift"
  end
end
echo "correct = $npairs"
.endc
.end
