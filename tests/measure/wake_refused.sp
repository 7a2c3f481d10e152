* test of benches/meas/ready.ctl, hits.ctl and gaindev.ctl with bad inputs, each after a good call
* on tests/measure/wake.sp's signals (whose outputs must not be left standing): a ready flag that
* never rises after en (it rises only before, at 0.05 us); the output vector missing for the false
* hits; a settled copy whose charge reads -2 fC (a reference gain of -150 mV/fC: with it a
* deviation of -211.67 % would pass any maximum); the channel's meter current missing. Each must give
* an error, and no figure.
ven en 0 pwl(0 0 0.2u 0 0.201u 1.2)
ren en 0 1k
vrdy ready 0 pwl(0 0 0.05u 0 0.051u 1.2 0.06u 1.2 0.061u 0 2.0u 0 2.1u 1.2 3u 1.2 3.001u 0)
rrdy ready 0 1k
vrdy2 ready2 0 pwl(0 0 0.05u 0 0.051u 1.2 0.06u 1.2 0.061u 0)
rrdy2 ready2 0 1k
vo2 out2 0 pwl(0 1.2 2.45u 1.2 2.451u 0 2.6u 0 2.601u 1.2)
ro2 out2 0 1k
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
.control
tran 1n 3.4u 0 1n
let menable = v(en)
let mready = v(ready)
let mlevel = 0.6
.include ../../benches/meas/ready.ctl
echo "good_ready_us = $&mready_us"
let mready = v(ready2)
.include ../../benches/meas/ready.ctl
echo "late_ready_us = $&mready_us"
let mten = 0.2u
let mtpulse = 2.4u
let mtlate = 1u
let mwave = v(out2)
.include ../../benches/meas/hits.ctl
echo "good_false_hits = $&mfalse_hits"
unlet mwave
.include ../../benches/meas/hits.ctl
echo "no_wave_false_hits = $&mfalse_hits"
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
echo "good_gain_dev_pct = $&mgain_dev_pct"
let mqr = v(qrneg)
.include ../../benches/meas/gaindev.ctl
echo "neg_ref_gain_dev_pct = $&mgain_dev_pct"
let mqr = v(qr)
.include ../../benches/meas/gaindev.ctl
unlet mqw
.include ../../benches/meas/gaindev.ctl
echo "no_cur_gain_dev_pct = $&mgain_dev_pct"
.endc
.end
