* goosefe channel bench: the main function. Five charge windows (0, 0.35, 1.25, 2, 10 fC) with
* the threshold at 0.7 fC, set from a gain measured earlier in the same run. A window is correct
* when a charge of 1.25 fC or more gives exactly one hit and a charge below 0.7 fC gives none.
* Hits are falling crossings of the open-drain output (pulled up to VDDD) through VDDD/2.
* Start (benches/start.inc): both analyses start from the one awake operating point, with the
* threshold at 0.2 V and no charge at t = 0; the threshold moves to its value inside the transient,
* and the windows' analysis re-reads the deck (alterparam, reset) so that its operating point is
* solved from the same start as the gain step's.
.include benches/fixture.inc
.include benches/awake.inc
.include benches/start.inc
* A start for the bias block's vcasc filter node vcf (1 MOhm of rhigh from vbp, only MIM caps and
* a gate besides; vbp sits 0.92 to 0.94 V under VDDA), in this bench alone: with 1 Ohm and 1 nH in
* the ground returns (func_return) the operating point failed without it at ff_hot and ss_cold
* (gmin and source stepping, then the transient fallback); the same start in benches/awake.inc
* lost the operating points of blrfast at ss_cold and of the noise bench with a planted fault at
* ff_hot, and starts 20 mV off it lost others (doc/design-notes.md 113).
.nodeset v(xch.xbias.vcf)={vdd-0.94}
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
vbe ben 0 {vddd}
vrs rs 0 0
vbf bf 0 0
vmk mk 0 0
* the threshold: out of the way until the gain is known, then 0.7 fC (start.inc)
.param vthr = 0.2
* calibration: first a 2 fC nominal pulse for the gain (qg, 20 mV at 0.2 us), then, in the second
* analysis, a staircase of positive steps (each injects a positive charge; no step ever returns, so
* no negative charge enters a window): 0 fC at 0.5 us (no step), then 0.35, 1.25, 2, 10 fC at 2.5,
* 4.5, 6.5, 8.5 us (s1 to s4, the running sums, sized by the measured calibration capacitor)
.param qg = 20m s1 = 0 s2 = 0 s3 = 0 s4 = 0
vcal calsrc 0 pwl(0 0 0.2u 0 0.201u {qg} 2.5u {qg} 2.501u {qg+s1} 4.5u {qg+s1} 4.501u {qg+s2}
+ 6.5u {qg+s2} 6.501u {qg+s3} 8.5u {qg+s3} 8.501u {qg+s4})
.control
set noaskquit
* the window in which base.ctl finds the channel settled: after the threshold moved, before a step
set basefrom = 0.1u
set baseto = 0.199u
let qe = 1.602177e-19
* 1. gain: a 2 fC pulse on its own (the threshold is irrelevant here)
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
let gain_v_fc = mgain
let vthr = 0.7 * gain_v_fc
* the calibration capacitor as measured (it moves +-10 % with the corner): every step below is
* scaled by it, so the windows hold the charges they are named for
let ccal = mqfc * 1e-15 / 20m
let s1 = 0.35e-15 / ccal
let s2 = s1 + 1.25e-15 / ccal
let s3 = s2 + 2e-15 / ccal
let s4 = s3 + 10e-15 / ccal
let gain_mv = gain_v_fc * 1e3
echo "gain_set_mv_fc = $&gain_mv"
* 2. the windows, with the threshold at 0.7 fC from 70 ns on
alterparam vthr = $&vthr
alterparam qg = 0
alterparam s1 = $&s1
alterparam s2 = $&s2
alterparam s3 = $&s3
alterparam s4 = $&s4
reset
tran 0.5n 10.5u 0 0.5n
.include benches/meas/base.ctl
let iq = i(vq)
* window k: from 0.4 us before its step to 1.5 us after it (window 0 has no step)
meas tran q0 integ iq from=0.1u to=2u
meas tran q1 integ iq from=2.1u to=4u
meas tran q2 integ iq from=4.1u to=6u
meas tran q3 integ iq from=6.1u to=8u
meas tran q4 integ iq from=8.1u to=10u
* hits: falls of the output through VDDD/2 (benches/meas/falls.ctl)
let mlevel = 0.5 * v(vddd)[0]
let mwave = v(out)
let mfrom = 0.1u
let mto = 2u
.include benches/meas/falls.ctl
let h0 = mfalls
let mwave = v(out)
let mfrom = 2.1u
let mto = 4u
.include benches/meas/falls.ctl
let h1 = mfalls
let mwave = v(out)
let mfrom = 4.1u
let mto = 6u
.include benches/meas/falls.ctl
let h2 = mfalls
let mwave = v(out)
let mfrom = 6.1u
let mto = 8u
.include benches/meas/falls.ctl
let h3 = mfalls
let mwave = v(out)
let mfrom = 8.1u
let mto = 10u
.include benches/meas/falls.ctl
let h4 = mfalls
* a window is correct: exactly one hit at 1.25 fC or more, none below 0.7 fC (the threshold;
* benches/meas/windows.ctl). Each window is judged by the charge it was set to carry (0, 0.35, 1.25,
* 2, 10 fC through the measured ccal); the meter's reading of it must agree within 2 %, or the run
* prints no verdict. (Judged by the meter's reading alone, the 1.25 fC window read 1.24976 fC at
* ss_cold and counted as wrong.)
let mqset = vector(5)
let mqset[0] = 0
let mqset[1] = 0.35
let mqset[2] = 1.25
let mqset[3] = 2
let mqset[4] = 10
let mqm = vector(5)
let mqm[0] = abs(q0) * 1e15
let mqm[1] = abs(q1) * 1e15
let mqm[2] = abs(q2) * 1e15
let mqm[3] = abs(q3) * 1e15
let mqm[4] = abs(q4) * 1e15
let mhv = vector(5)
let mhv[0] = h0
let mhv[1] = h1
let mhv[2] = h2
let mhv[3] = h3
let mhv[4] = h4
.include benches/meas/windows.ctl
let qdev = mqdev
let correct = mcorrect
echo "charge_dev_max = $&qdev"
echo "hits_0fc = $&h0"
echo "hits_035fc = $&h1"
echo "hits_125fc = $&h2"
echo "hits_2fc = $&h3"
echo "hits_10fc = $&h4"
if qdev le 0.02
  echo "correct = $&correct"
else
  echo "channel: a window's metered charge is more than 2 % off its setting; no verdict"
end
.endc
.end
