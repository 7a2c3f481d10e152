* test of benches/meas/ready.ctl, hits.ctl and gaindev.ctl (benches/wake.sp) on signals with known
* answers; VDDD 1.2 V, the level 0.6 V, en at 0.2 us, the pulse's step at 2.4 us, as wake.sp has them.
* ready: en rises from 0.2 to 0.201 us (through 0.6 V at 0.2005 us). ready glitches up at 0.05 us
*   (down at 0.06 us), before en: not its answer. It then ramps from 0 at 2.0 us to 1.2 V at 2.1 us
*   (0.6 V at 2.05 us) and falls at 3 us: ready_us = 1.8495 (the glitch reads -0.15; a level of
*   VDDD reads 1.8995, VDDD/4 1.8245).
* hits, on out1: falls at 0.1 us (before en), 1.0 and 2.0 us (before the step), 2.45 us (the
*   pulse's), 3.0 us (a second hit of the pulse) and 3.5 us (after the 1 us window); each back up
*   at 0.15, 1.1, 2.3, 2.6, 3.45 and 3.6 us: 2 before, 2 early, false hits 3 (rises counted for
*   falls give 2 and 1, false hits 2). out2: the pulse's fall only: 0 and 1, false hits 0. out3:
*   high throughout: 0, 0, false hits 0.
* gain: the settled copy holds a baseline of 5 mV, a peak of 305 mV and 2 fC: 150 mV/fC. The
*   channel's meter (node i, read as amperes, integrated into qw) carries a drift of 1 nA throughout and a 100 nA pulse
*   from 2.4 us for 20 ns (2 fC): the window 2.39 to 2.8 us holds 2.41 fC, less the drift 2 fC. Its
*   sp - sn (node vd): its own baseline 10 mV, a peak of 340 mV at 2.45 us, a lower one of 200 mV at
*   2.6 us and 600 mV at 2.75 us, after the peak window: gain (340 - 5) / 2 = 167.5 mV/fC, against
*   150 a deviation of 11.667 % (from its own baseline 165 and 10 %; without the drift taken out
*   139.0 and 7.33 %; the late bump taken 297.5 and 98.3 %). Node vd2 holds the two peaks in the
*   other order (200 mV at 2.45 us, 340 mV at 2.6 us): the same 167.5 mV/fC.
ven en 0 pwl(0 0 0.2u 0 0.201u 1.2)
ren en 0 1k
vrdy ready 0 pwl(0 0 0.05u 0 0.051u 1.2 0.06u 1.2 0.061u 0 2.0u 0 2.1u 1.2 3u 1.2 3.001u 0)
rrdy ready 0 1k
vo1 out1 0 pwl(0 1.2 0.1u 1.2 0.101u 0 0.15u 0 0.151u 1.2 1.0u 1.2 1.001u 0 1.1u 0 1.101u 1.2
+ 2.0u 1.2 2.001u 0 2.3u 0 2.301u 1.2 2.45u 1.2 2.451u 0 2.6u 0 2.601u 1.2 3.0u 1.2 3.001u 0
+ 3.45u 0 3.451u 1.2 3.5u 1.2 3.501u 0 3.6u 0 3.601u 1.2)
ro1 out1 0 1k
vo2 out2 0 pwl(0 1.2 2.45u 1.2 2.451u 0 2.6u 0 2.601u 1.2)
ro2 out2 0 1k
vo3 out3 0 1.2
ro3 out3 0 1k
vbs bsr 0 pwl(0 0 0.1u 0.005)
rbs bsr 0 1k
vpk pkr 0 pwl(0 0 0.1u 0.305)
rpk pkr 0 1k
vq qr 0 pwl(0 0 0.1u 2)
rq qr 0 1k
vqneg qrneg 0 pwl(0 0 0.1u -2)
rqneg qrneg 0 1k
vi i 0 pwl(0 1n 2.4u 1n 2.401u 101n 2.42u 101n 2.421u 1n)
* the meter's running charge, in fC as volts (1 pF, x 1000, as the wake benches integrate i(vq)),
* and the same of the opposite sign
bqw 0 qw i = 1k*v(i)
cqw qw 0 1p
rqw qw 0 1T
bqn 0 qn i = -1k*v(i)
cqn qn 0 1p
rqn qn 0 1T
ri i 0 1k
vd vd 0 pwl(0 0.01 2.4u 0.01 2.45u 0.34 2.5u 0.01 2.6u 0.2 2.65u 0.01 2.75u 0.6 2.8u 0.01)
rd vd 0 1k
vd2 vd2 0 pwl(0 0.01 2.4u 0.01 2.45u 0.2 2.5u 0.01 2.6u 0.34 2.65u 0.01 2.75u 0.6 2.8u 0.01)
rd2 vd2 0 1k
.control
tran 1n 3.4u 0 1n
* ready
let menable = v(en)
let mready = v(ready)
let mlevel = 0.6
.include ../../benches/meas/ready.ctl
echo "ready_us = $&mready_us"
* hits
let mlevel = 0.6
let mten = 0.2u
let mtpulse = 2.4u
let mtlate = 1u
let mwave = v(out1)
.include ../../benches/meas/hits.ctl
echo "h1_pre = $&mhits_pre"
echo "h1_early = $&mhits_early"
echo "h1_false = $&mfalse_hits"
let mwave = v(out2)
.include ../../benches/meas/hits.ctl
echo "h2_pre = $&mhits_pre"
echo "h2_early = $&mhits_early"
echo "h2_false = $&mfalse_hits"
let mwave = v(out3)
.include ../../benches/meas/hits.ctl
echo "h3_pre = $&mhits_pre"
echo "h3_early = $&mhits_early"
echo "h3_false = $&mfalse_hits"
* gain
let mbsr = v(bsr)
let mpkr = v(pkr)
let mqr = v(qr)
let mtref = 2.39u
let mwave = v(vd)
let mqw = v(qw)
let mdfrom = 2.2u
let mqfrom = 2.39u
let mqto = 2.8u
let mpfrom = 2.4u
let mpto = 2.7u
.include ../../benches/meas/gaindev.ctl
echo "gref = $&mgref"
echo "q1_fc = $&mq1_fc"
echo "g1 = $&mg1"
echo "base1 = $&mbase1"
echo "gain_dev_pct = $&mgain_dev_pct"
let mwave = v(vd2)
.include ../../benches/meas/gaindev.ctl
echo "vd2_g1 = $&mg1"
let mwave = v(vd)
* the channel's charge of the wrong sign: a negative gain, a deviation over 100 % (211.67 %)
let mqw = v(qn)
.include ../../benches/meas/gaindev.ctl
echo "neg_g1 = $&mg1"
echo "neg_gain_dev_pct = $&mgain_dev_pct"
.endc
.end
