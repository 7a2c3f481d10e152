* goosefe channel bench: the main function. Five charge windows (0, 0.35, 1.25, 2, 10 fC) with
* the threshold at 0.7 fC, set from a gain measured earlier in the same run. A window is correct
* when a charge of 1.25 fC or more gives exactly one hit and a charge below 0.7 fC gives none.
* Hits are falling crossings of the open-drain output (pulled up to VDDD) through VDDD/2.
.include benches/fixture.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
vbe ben 0 {vddd}
vrs rs 0 0
vbf bf 0 0
vmk mk 0 0
* threshold generator (differential, volts); set from the measured gain below
vth thsrc 0 0.07
* staircase of positive steps (each injects a positive charge; no step ever returns, so no
* negative charge enters a window): 0 fC at 0.5 us (no step), then 0.35, 1.25, 2, 10 fC nominal
* at 2.5, 4.5, 6.5, 8.5 us (3.5, 12.5, 20, 100 mV into the 100 fF Ccal)
vcal calsrc 0 pwl(0 0 2.5u 0 2.501u 3.5m 4.5u 3.5m 4.501u 16m 6.5u 16m 6.501u 36m 8.5u 36m 8.501u 136m)
.control
set noaskquit
let qe = 1.602177e-19
* 1. gain: a 2 fC pulse on its own (the threshold is irrelevant here)
alter vcal pwl = [ 0 0 0.2u 0 0.201u 20m ]
tran 0.25n 0.6u 0 0.25n
let vd = v(xch.sp) - v(xch.sn)
let iq = i(vq)
meas tran qg integ iq from=0.19u to=0.6u
meas tran bg avg vd from=0.1u to=0.199u
meas tran pg max vd from=0.2u to=0.5u
let gain_v_fc = (pg - bg) / (abs(qg) * 1e15)
let vthr = 0.7 * gain_v_fc
let gain_mv = gain_v_fc * 1e3
echo "gain_set_mv_fc = $&gain_mv"
* 2. the windows, with the threshold at 0.7 fC
alter vth dc = $&vthr
alter vcal pwl = [ 0 0 2.5u 0 2.501u 3.5m 4.5u 3.5m 4.501u 16m 6.5u 16m 6.501u 36m 8.5u 36m 8.501u 136m ]
tran 0.5n 10.5u 0 0.5n
let t = time
let n = length(t)
let low = v(out) lt (0.5 * v(vddd))
* a fall: low now, not low at the previous point
let fall = low[1,n-1] gt low[0,n-2]
let tt = t[1,n-1]
let iq = i(vq)
* window k: from 0.4 us before its step to 1.5 us after it (window 0 has no step)
meas tran q0 integ iq from=0.1u to=2u
meas tran q1 integ iq from=2.1u to=4u
meas tran q2 integ iq from=4.1u to=6u
meas tran q3 integ iq from=6.1u to=8u
meas tran q4 integ iq from=8.1u to=10u
let w0 = (tt ge 0.1u) * (tt lt 2u)
let w1 = (tt ge 2.1u) * (tt lt 4u)
let w2 = (tt ge 4.1u) * (tt lt 6u)
let w3 = (tt ge 6.1u) * (tt lt 8u)
let w4 = (tt ge 8.1u) * (tt lt 10u)
let m = length(tt)
let h0 = mean(fall * w0) * m
let h1 = mean(fall * w1) * m
let h2 = mean(fall * w2) * m
let h3 = mean(fall * w3) * m
let h4 = mean(fall * w4) * m
* a window is correct: exactly one hit at 1.25 fC or more, none below 0.7 fC (the threshold);
* the counts are sums of floating-point products, so they are compared with half-count margins
let c0 = ((abs(q0) * 1e15 ge 1.25) * (h0 gt 0.5) * (h0 lt 1.5)) + ((abs(q0) * 1e15 lt 0.7) * (h0 lt 0.5))
let c1 = ((abs(q1) * 1e15 ge 1.25) * (h1 gt 0.5) * (h1 lt 1.5)) + ((abs(q1) * 1e15 lt 0.7) * (h1 lt 0.5))
let c2 = ((abs(q2) * 1e15 ge 1.25) * (h2 gt 0.5) * (h2 lt 1.5)) + ((abs(q2) * 1e15 lt 0.7) * (h2 lt 0.5))
let c3 = ((abs(q3) * 1e15 ge 1.25) * (h3 gt 0.5) * (h3 lt 1.5)) + ((abs(q3) * 1e15 lt 0.7) * (h3 lt 0.5))
let c4 = ((abs(q4) * 1e15 ge 1.25) * (h4 gt 0.5) * (h4 lt 1.5)) + ((abs(q4) * 1e15 lt 0.7) * (h4 lt 0.5))
let correct = c0 + c1 + c2 + c3 + c4
echo "hits_0fc = $&h0"
echo "hits_035fc = $&h1"
echo "hits_125fc = $&h2"
echo "hits_2fc = $&h3"
echo "hits_10fc = $&h4"
echo "correct = $&correct"
.endc
.end
