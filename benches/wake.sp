* goosefe wake bench: enable to ready through the sequencer, then a 2 fC pulse after ready against the
* gain of the settled channel, false hits from enable through the first pulse, Vce of the input npn
* in power-down, through wake-up and awake (vce_max_v), the highest Vce of every npn13G2 of the
* channel over the same run (npn_vce_max_v), and the baseline at ready against the settled one
* (base_ready_mv, base_ready_fc).
*
* xch (the fixture's channel) starts parked: rst_n low, en low, so the operating point is the
* power-down state. en rises at 0.2 us; the sequencer (40 MHz) releases reset once bias_ok has held
* for its settling count, and raises ready about 1.7 us + cnt cycles after en. The calibration source
* steps up by 20 mV (2 fC nominal) tdel = 0.4 us after ready, whenever ready comes; the run ends at
* least 1 us after the step.
*
* The settled channel: xrep, a second copy of the channel, awake from the operating point on
* (static controls, comparator held off by a 0.5 V threshold and the mask), so its operating point
* is the settled state itself: 2 fC nominal at 50 ns; ideal sample-and-hold elements keep its
* baseline, its peak and its measured charge. Its gain is the reference, and its baseline is the
* settled baseline from which the peak of xch is taken, divided by xch's own measured charge.
* (Before, xch itself was stepped again at 12.5 us, 10 us after ready, and the run took 13.2 us;
* at ss_cold the awake servo had not settled by then: xch's baseline at 12 us was 9 to 14 mV
* against the operating point's -0.3 mV, while xrep's gain met xch's late one within 0.1 to 0.7 %.)
*
* Threshold: 0.7 fC x xrep's gain, from about 0.1 us on, before en rises. The sequencer's RTL runs
* in Icarus through d_cosim, which runs once per process, so no second transient of xch can follow a
* first one.
.include benches/fixture.inc
.include benches/seq.inc
* 1 TOhm from every node to ground, as in the fixture, still needed here: without any shunt the
* operating point of this deck (xch parked, xrep awake) failed at ss_cold and ff_hot (gmin and
* source stepping, then the transient operating point at the parked input npn xch.xcsa.xq1).
.option rshunt=1e12

.param ten=0.2u
* the count on the sequencer's pins: N cycles of mask after the hand-over (rtl/sequencer.sv); 4 keeps
* ready within 2 us of en at every corner; a row repeats the bench at 0 and 63
.param cnt=4
* the pulse's delay after ready, in us (0.4; a run with --at tdel=0.05 takes it two clock cycles
* after ready)
.param tdel=0.4
.csparam tdelc = {tdel*1e-6}
* the run's end: ready comes 1.7 to 1.9 us + cnt cycles after en; the pulse tdel after it
.csparam tstopc = {ten + 1.9u + cnt*25n + tdel*1e-6 + 1.05u}

* sequencer: 40 MHz, 1 ns edges through the resistance of a clock line; reset low at t = 0
vclk clk_s 0 pulse(0 {vddd} 10n 1n 1n 11.5n 25n)
rclk clk_s clk 100
vrst rst_n 0 pwl(0 0 30n 0 31n {vddd})
ven en 0 pwl(0 0 {ten} 0 {ten+1n} {vddd})
xseq clk rst_n en bias_ok vddd 0 ben rs bf mk ready seqdrv cnt={cnt}

* calibration step on xch: 2 fC nominal tdel after ready (t1), 1 ns edge. trdy follows the time
* (in us) until ready rises through VDDD/2 and then holds it.
btr 0 trdy i = (v(ready) < 0.5*v(vddd)) ? 1m*(time*1e6 - v(trdy)) : 0
ctr trdy 0 1p
rtr trdy 0 1T
bcal calsrc 0 v = 20m*min(max((time*1e6 - v(trdy) - {tdel})*1000, 0), 1)
* xch's charge meter: the integral of i(vq), in fC (1 pF, x 1000), as xrep's (benches/settled.inc)
bqx 0 qx i = 1k*i(vq)
cqx qx 0 1p
rqx qx 0 1T

* ---- the settled channel xrep, its baseline, peak and charge, and xch's threshold (0.7 fC x its
* gain): benches/settled.inc
.include benches/settled.inc

.control
set noaskquit
save en ready vddd out in thsrc vthp vthn pkr bsr qr qx i(vq) i(vqr) xch.sp xch.sn xch.xcsa.n1 xch.x
save ben rs bf mk bias_ok
save xch.xsh.vint xch.xsh.c1 xch.rst xch.blr_fast xch.gate xch.vcasc
* every npn13G2 of the channel: collector and emitter (the diodes' Vce is their Vbe)
save xch.si xch.xsh.d2a xch.xsh.e2a xch.xsh.d2b xch.xsh.e2b xch.xsh.e3a xch.xsh.e3b
save xch.xsh.qb xch.xcmp.nt xch.xcmp.ta xch.xcmp.tb xch.xcmp.h xch.nb
save xch.xbias.c1 xch.xbias.e1 xch.xbias.c2 xch.xbias.e2 xch.xbias.vb1 xch.xbias.vb2
tran 0.5n $&tstopc 0 1n
let vh = v(vddd)[0]/2
let vd = v(xch.sp) - v(xch.sn)
* the sequence for the datasheet's wake-up plot (`make datasheet`): controls, flag, ready, output
* and sp - sn, to wake_waves.txt in the run folder
wrdata wake_waves.txt v(en) v(ben) v(bias_ok) v(rs) v(bf) v(mk) v(ready) v(out) vd
let ten = 0.2u
* ready: en and ready (its first rise after en) through VDDD/2 (benches/meas/ready.ctl)
let menable = v(en)
let mready = v(ready)
let mlevel = vh
.include benches/meas/ready.ctl
let t_ready = mtready
let ready_us = mready_us
* the pulse: tdel after ready (the calibration generator follows ready); the run must reach 1 us
* past it
let t1 = t_ready + tdelc
let trun = time[length(time) - 1]
if t1 + 1u gt trun + 1n
  echo "Error: wake: the run ends $&trun s, under 1 us after the pulse at $&t1 s"
  quit 1
end
echo "ready_us = $&ready_us"
* Vce of the input npn (emitter on VSS) over the whole run, the operating point included
meas tran vce_pk max v(xch.xcsa.n1)
let vce_max_v = vce_pk
echo "vce_max_v = $&vce_max_v"
* the highest Vce of every npn13G2 in the channel, the operating point (power-down) included
let vq_q1 = vecmax(v(xch.xcsa.n1))
let vq_cb = vecmax(v(xch.xsh.c1)-v(xch.si))
let vq_q2a = vecmax(v(xch.xsh.d2a)-v(xch.xsh.e2a))
let vq_q2b = vecmax(v(xch.xsh.d2b)-v(xch.xsh.e2b))
let vq_q3a = vecmax(v(xch.sn)-v(xch.xsh.e3a))
let vq_q3b = vecmax(v(xch.sp)-v(xch.xsh.e3b))
let vq_qb = vecmax(v(xch.xsh.qb))
let vq_b1 = vecmax(v(xch.xbias.c1)-v(xch.xbias.e1))
let vq_b1d = vecmax(v(xch.xbias.vb1))
let vq_b2 = vecmax(v(xch.xbias.c2)-v(xch.xbias.e2))
let vq_b2d = vecmax(v(xch.xbias.vb2))
let vq = vector(11)
let vq[0] = vq_q1
let vq[1] = vq_cb
let vq[2] = vq_q2a
let vq[3] = vq_q2b
let vq[4] = vq_q3a
let vq[5] = vq_q3b
let vq[6] = vq_qb
let vq[7] = vq_b1
let vq[8] = vq_b1d
let vq[9] = vq_b2
let vq[10] = vq_b2d
let npn_vce_max_v = vecmax(vq)
echo "npn_vce_max_v = $&npn_vce_max_v"
echo "npn_vce_each_v: q1 $&vq_q1 cb $&vq_cb q2a $&vq_q2a q2b $&vq_q2b q3a $&vq_q3a q3b $&vq_q3b qb $&vq_qb core1 $&vq_b1 core2 $&vq_b2"
* the settled channel's baseline, peak and charge (held since about 0.1 us) and its gain; the charge
* of xch's step: its meter qx (i(vq) integrated by the simulator, as xrep's qr) over the step, less
* its drift before the edge (Ccal x the input's drift, zero once the CSA has settled); xch's peak
* from the settled baseline (benches/meas/gaindev.ctl)
let mbsr = v(bsr)
let mpkr = v(pkr)
let mqr = v(qr)
let mtref = t1 - 10n
let mwave = vd
let mqw = v(qx)
let mdfrom = t1 - 0.2u
let mqfrom = t1 - 10n
let mqto = t1 + 0.4u
let mpfrom = t1
let mpto = t1 + 0.3u
.include benches/meas/gaindev.ctl
let bref = mbref
let qref_fc = mqref_fc
let gref = mgref
let base1 = mbase1
let q1_fc = mq1_fc
let g1 = mg1
* falling crossings of out through VDDD/2 from en through 1 us after the step, counted on the raw
* time points (benches/meas/hits.ctl)
let mwave = v(out)
let mlevel = vh
let mten = ten
let mtpulse = t1
let mtlate = 1u
.include benches/meas/hits.ctl
let hits_early = mhits_early
let false_hits = mfalse_hits
echo "false_hits = $&false_hits"
if hits_early eq 1
  let gain_dev_pct = mgain_dev_pct
  echo "gain_dev_pct = $&gain_dev_pct"
else
  echo "no gain_dev_pct: the early pulse gave $&hits_early hits"
end
* for the record
let base_dev_mv = (base1 - bref)*1e3
* the baseline at ready (the 50 ns before ready rises) against the settled baseline
let tr0 = t_ready - 50n
meas tran base_rdy avg vd from=$&tr0 to=$&t_ready
let base_ready_mv = (base_rdy - bref)*1e3
let base_ready_fc = base_ready_mv/gref
echo "base_ready_mv = $&base_ready_mv"
echo "base_ready_fc = $&base_ready_fc"
meas tran vint_t1 find v(xch.xsh.vint) at=$&t1
meas tran vin_t1 find v(in) at=$&t1
meas tran x_t1 find v(xch.x) at=$&t1
echo "gain_early_mv_fc = $&g1"
echo "gain_settled_mv_fc = $&gref"
echo "q_early_fc = $&q1_fc"
echo "q_settled_fc = $&qref_fc"
echo "base_dev_mv = $&base_dev_mv"
echo "hits_early = $&hits_early"
.endc
.end
