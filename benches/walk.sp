* goosefe walk bench: time walk from 1.25 to 10 fC with the threshold at 0.7 fC (set from a gain
* measured earlier in the same run). Delay: middle of the injection edge to the output's first
* fall through VDDD/2; walk = the largest delay less the smallest over 1.25, 2, 4 and 10 fC.
* Start (benches/start.inc): every analysis starts from the one awake operating point, with the
* threshold at 0.2 V and no charge at t = 0; the threshold and the charge move inside the
* transient, and each analysis re-reads the deck (alterparam, reset) so that its operating point
* is solved from the same start as the first. Each charge has its own analysis, so each pulse
* meets the settled channel (base.ctl before its step): on one staircase of steps 2 us apart the
* servo's answer to each pulse added up (-16 mV before the 10 fC step at ss_cold) and moved the
* later delays.
.include benches/fixture.inc
.include benches/awake.inc
.include benches/start.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
vbe ben 0 {vddd}
vrs rs 0 0
vbf bf 0 0
vmk mk 0 0
* the threshold: out of the way until the gain is known, then 0.7 fC
.param vthr = 0.2
* calibration: one step of qa volts at 0.2 us (the gain step's 20 mV, then each charge sized by
* the measured calibration capacitor)
.param qa = 20m
vcal calsrc 0 pwl(0 0 0.2u 0 0.201u {qa})
* the charges, in fC, as node voltages for the control section
vq125 nq125fc 0 1.25
vq2 nq2fc 0 2
vq4 nq4fc 0 4
vq10 nq10fc 0 10
.control
set noaskquit
* the window in which base.ctl finds the channel settled: after the threshold moved, before a step
set basefrom = 0.1u
set baseto = 0.199u
* 1. gain from a 2 fC pulse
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
let vthr = 0.7 * mgain
* steps sized by the measured calibration capacitor (it moves +-10 % with the corner)
let ccal = mqfc * 1e-15 / 20m
let vh = 0.5 * v(vddd)[0]
* every tran opens a new plot of vectors: the state lives in shell variables
set vthrv = "$&vthr"
set ccalv = "$&ccal"
set vhv = "$&vh"
set nd = 0
* 2. each charge on its own, with the threshold at 0.7 fC from 70 ns on; the pulse peaks 37 to 47
* ns after its step, so the first fall comes well inside the 0.6 us after it
foreach nm 125fc 2fc 4fc 10fc
  let qs = v(nq{$nm})[0] * 1e-15 / $ccalv
  set qsv = "$&qs"
  alterparam vthr = $vthrv
  alterparam qa = $qsv
  reset
  tran 0.2n 0.8u 0 0.2n
  .include benches/meas/base.ctl
  let mwave = v(out)
  let mlevel = $vhv
  let mfrom = 0.2u
  let mto = 0.8u
  .include benches/meas/falls.ctl
  echo "hits_{$nm} = $&mfalls"
  if mfalls ge 1
    meas tran tf when v(out)=$vhv fall=1 from=0.2u to=0.8u
    let dq = (tf - 0.2005u) * 1e9
    echo "delay_{$nm}_ns = $&dq"
    set d{$nm} = "$&dq"
    let nd = $nd + 1
    set nd = "$&nd"
  end
end
* the walk only when every charge gave its hit
if $nd eq 4
  let mvals = vector(4)
  let mvals[0] = $d125fc
  let mvals[1] = $d2fc
  let mvals[2] = $d4fc
  let mvals[3] = $d10fc
  .include benches/meas/spread.ctl
  let walk_ns = mspread
  echo "walk_ns = $&walk_ns"
end
.endc
.end
