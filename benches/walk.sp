* goosefe walk bench: time walk from 1.25 to 10 fC with the threshold at 0.7 fC (set from a gain
* measured earlier in the same run). Delay: middle of the injection edge to the output's fall
* through VDDD/2; walk = the largest delay less the smallest over 1.25, 2, 4 and 10 fC.
* Start (benches/start.inc): every analysis starts from the one awake operating point, with the
* threshold at 0.2 V and no charge at t = 0; the threshold and the charges move inside the
* transient, and each analysis re-reads the deck (alterparam, reset) so that its operating point
* is solved from the same start as the first.
.include benches/fixture.inc
.include benches/awake.inc
.include benches/start.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
vbe ben 0 {vddd}
vrs rs 0 0
vbf bf 0 0
vmk mk 0 0
* calibration: the gain step (qg, 20 mV) at 0.2 us; then a staircase of positive steps, 1.25, 2,
* 4 and 10 fC at 0.5, 2.5, 4.5 and 6.5 us (s1 to s4, the running sums, sized by the measured
* calibration capacitor); a run sets either the gain step or the staircase
* the threshold: out of the way until the gain is known, then 0.7 fC
.param vthr = 0.2
.param qg = 20m s1 = 0 s2 = 0 s3 = 0 s4 = 0
vcal calsrc 0 pwl(0 0 0.2u 0 0.201u {qg} 0.5u {qg} 0.501u {qg+s1} 2.5u {qg+s1} 2.501u {qg+s2}
+ 4.5u {qg+s2} 4.501u {qg+s3} 6.5u {qg+s3} 6.501u {qg+s4})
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
let s1 = 1.25e-15 / ccal
let s2 = s1 + 2e-15 / ccal
let s3 = s2 + 4e-15 / ccal
let s4 = s3 + 10e-15 / ccal
* 2. the staircase, with the threshold at 0.7 fC from 70 ns on
alterparam vthr = $&vthr
alterparam qg = 0
alterparam s1 = $&s1
alterparam s2 = $&s2
alterparam s3 = $&s3
alterparam s4 = $&s4
reset
tran 0.2n 7.5u 0 0.2n
.include benches/meas/base.ctl
let iq = i(vq)
meas tran q1 integ iq from=0.4u to=2u
meas tran q2 integ iq from=2.4u to=4u
meas tran q3 integ iq from=4.4u to=6u
meas tran q4 integ iq from=6.4u to=7.5u
let vh = 0.5 * v(vddd)[0]
meas tran t1 when v(out)=$&vh fall=1 from=0.5u to=1.5u
meas tran t2 when v(out)=$&vh fall=1 from=2.5u to=3.5u
meas tran t3 when v(out)=$&vh fall=1 from=4.5u to=5.5u
meas tran t4 when v(out)=$&vh fall=1 from=6.5u to=7.5u
let d1 = (t1 - 0.5005u) * 1e9
let d2 = (t2 - 2.5005u) * 1e9
let d3 = (t3 - 4.5005u) * 1e9
let d4 = (t4 - 6.5005u) * 1e9
let mvals = vector(4)
let mvals[0] = d1
let mvals[1] = d2
let mvals[2] = d3
let mvals[3] = d4
.include benches/meas/spread.ctl
let walk_ns = mspread
echo "delay_125fc_ns = $&d1"
echo "delay_2fc_ns = $&d2"
echo "delay_4fc_ns = $&d3"
echo "delay_10fc_ns = $&d4"
echo "walk_ns = $&walk_ns"
.endc
.end
