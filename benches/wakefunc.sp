* goosefe wakefunc bench: the main function after a wake-up by the sequencer. The channel wakes
* from power-down as in the wake bench, and its charge windows follow ready: 2 fC 50 ns after ready
* (two clock cycles), then 1.25, 0, 0.35 and 10 fC a microsecond apart. With the window from enable
* to the first pulse (no hit), six windows; each is right when a charge of 1.25 fC or more gives
* exactly one hit and a charge below 0.7 fC none (benches/meas/windows.ctl). Prints correct (of 6).
*
* xch (the fixture's channel) starts parked: rst_n low, en low, so the operating point is the
* power-down state. en rises at 0.2 us; the sequencer (40 MHz, count cnt) raises ready about
* 1.8 us later. The settled copy xrep (benches/settled.inc) gives the gain, from which the threshold
* is set to 0.7 fC, and the calibration capacitor's charge per volt, by which every step is sized.
* The steps follow ready, whenever it comes: trdy follows the time (in us) until ready rises through
* VDDD/2 and then holds it, and the calibration generator (behind the fixture's 50 Ohm, 1 ns edges)
* is a staircase of positive steps at trdy + 0.05, 1.05, 3.05 and 4.05 us (no step at 2.05 us, the
* 0 fC window); no step ever returns, so no negative charge enters a window.
* Windows: [enable, first step), then each step to the next (1 us). Each stepped window's charge is
* read on xch's meter (i(vq) integrated by the simulator, as xrep's, from 50 ns before its step to
* 50 ns before the next) and must agree with its setting within 2 %, or the run prints no verdict;
* a ready that leaves the last window short of the run's end prints none either. Hits are falls of
* the output through VDDD/2.
.include benches/fixture.inc
.include benches/seq.inc
* 1 TOhm from every node to ground, as in the fixture and the wake bench (the parked operating point)
.option rshunt=1e12

.param ten=0.2u tstop=7.6u
* the count on the sequencer's pins, as in the wake bench
.param cnt=4

* sequencer: 40 MHz, 1 ns edges through the resistance of a clock line; reset low at t = 0
vclk clk_s 0 pulse(0 {vddd} 10n 1n 1n 11.5n 25n)
rclk clk_s clk 100
vrst rst_n 0 pwl(0 0 30n 0 31n {vddd})
ven en 0 pwl(0 0 {ten} 0 {ten+1n} {vddd})
xseq clk rst_n en bias_ok vddd 0 ben rs bf mk ready seqdrv cnt={cnt}

* ---- the settled channel xrep, its baseline, peak and charge, and xch's threshold (0.7 fC x its
* gain): benches/settled.inc
.include benches/settled.inc

* ---- xch's charge meter: the integral of i(vq), in fC (1 pF, x 1000), as xrep's (benches/settled.inc),
* so that ngspice's own step control follows each step's current (integrated afterwards from the saved
* points, the 10 fC window read 3 % short)
bqx 0 qx i = 1k*i(vq)
cqx qx 0 1p
rqx qx 0 1T
* ---- ready's time (us), held once ready has risen (1 ns tracking)
btr 0 trdy i = (v(ready) < 0.5*v(vddd)) ? 1m*(time*1e6 - v(trdy)) : 0
ctr trdy 0 1p
rtr trdy 0 1T
* ---- the calibration staircase on xch: 2, 1.25, 0, 0.35, 10 fC; a volt of step is v(qr)/20 mV fC
bcal calsrc 0 v = 0.02/max(v(qr), 0.1) * (2*min(max((time*1e6 - v(trdy) - 0.05)*1000, 0), 1)
+ + 1.25*min(max((time*1e6 - v(trdy) - 1.05)*1000, 0), 1)
+ + 0.35*min(max((time*1e6 - v(trdy) - 3.05)*1000, 0), 1)
+ + 10*min(max((time*1e6 - v(trdy) - 4.05)*1000, 0), 1))

.control
set noaskquit
save en ready vddd out thsrc trdy qr qx i(vq) i(vqr) xch.sp xch.sn bias_ok
tran 0.5n 7.6u 0 0.5n
let vh = v(vddd)[0]/2
* ready (benches/meas/ready.ctl)
let menable = v(en)
let mready = v(ready)
let mlevel = vh
.include benches/meas/ready.ctl
let ready_us = mready_us
echo "ready_us = $&ready_us"
let t0 = mtready + 0.05u
let tlast = mtready + 5.05u
let tend = 7.6u
* the windows' edges: enable, then the steps at ready + 0.05, 1.05, 2.05, 3.05, 4.05 us
let tw = vector(7)
let tw[0] = mten
let tw[1] = t0
let tw[2] = t0 + 1u
let tw[3] = t0 + 2u
let tw[4] = t0 + 3u
let tw[5] = t0 + 4u
let tw[6] = tlast
* hits (benches/meas/falls.ctl) and metered charge in each window
let mlevel = vh
let mhv = vector(6)
let mqm = vector(6)
* window 0 has no step: its meter would read the input's own charging through Ccal during the
* reset (about 70 fC), so it takes its setting
let mwave = v(out)
let mfrom = tw[0]
let mto = tw[1]
.include benches/meas/falls.ctl
let mhv[0] = mfalls
let mqm[0] = 0
let mwave = v(out)
let mfrom = tw[1]
let mto = tw[2]
.include benches/meas/falls.ctl
let mhv[1] = mfalls
let qa = tw[1] - 50n
let qb = tw[2] - 50n
meas tran qwa find v(qx) at=$&qa
meas tran qwb find v(qx) at=$&qb
let mqm[1] = abs(qwb - qwa)
let mwave = v(out)
let mfrom = tw[2]
let mto = tw[3]
.include benches/meas/falls.ctl
let mhv[2] = mfalls
let qa = tw[2] - 50n
let qb = tw[3] - 50n
meas tran qwa find v(qx) at=$&qa
meas tran qwb find v(qx) at=$&qb
let mqm[2] = abs(qwb - qwa)
let mwave = v(out)
let mfrom = tw[3]
let mto = tw[4]
.include benches/meas/falls.ctl
let mhv[3] = mfalls
* window 3 has no step either: its meter reads the input's own drift (0.2 aC over the microsecond
* at 70 C), 2 % of windows.ctl's 0.01 fC floor; it takes its setting
let mqm[3] = 0
let mwave = v(out)
let mfrom = tw[4]
let mto = tw[5]
.include benches/meas/falls.ctl
let mhv[4] = mfalls
let qa = tw[4] - 50n
let qb = tw[5] - 50n
meas tran qwa find v(qx) at=$&qa
meas tran qwb find v(qx) at=$&qb
let mqm[4] = abs(qwb - qwa)
let mwave = v(out)
let mfrom = tw[5]
let mto = tw[6]
.include benches/meas/falls.ctl
let mhv[5] = mfalls
let qa = tw[5] - 50n
let qb = tw[6] - 50n
meas tran qwa find v(qx) at=$&qa
meas tran qwb find v(qx) at=$&qb
let mqm[5] = abs(qwb - qwa)
let mqset = vector(6)
let mqset[0] = 0
let mqset[1] = 2
let mqset[2] = 1.25
let mqset[3] = 0
let mqset[4] = 0.35
let mqset[5] = 10
.include benches/meas/windows.ctl
let correct = mcorrect
let qdev = mqdev
let h_pre = mhv[0]
let h_2fc = mhv[1]
let h_125fc = mhv[2]
let h_0fc = mhv[3]
let h_035fc = mhv[4]
let h_10fc = mhv[5]
echo "hits_pre = $&h_pre"
echo "hits_2fc_50ns = $&h_2fc"
echo "hits_125fc = $&h_125fc"
echo "hits_0fc = $&h_0fc"
echo "hits_035fc = $&h_035fc"
echo "hits_10fc = $&h_10fc"
echo "charge_dev_max = $&qdev"
let verdict = (qdev le 0.02) * (tlast le tend - 0.1u)
if verdict gt 0.5
  echo "correct = $&correct"
else
  echo "wakefunc: a window's metered charge is more than 2 % off its setting, or ready came too late for the last window; no verdict"
end
.endc
.end
