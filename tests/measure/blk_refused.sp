* test of benches/meas/qratio.ctl, swing.ctl, peak.ctl, trip.ctl and delay.ctl with bad inputs, each
* after a good call on tests/measure/blk.sp's signals (whose outputs must not be left standing): the
* load's current missing; the DC value missing; the output missing; an output that trips and never
* rises after it (out3: low from 5.11 us to the end, though up at 0.1 us); an output with no fall
* after the step (out4: its only fall at 0.5 us, before it). Each must give an error, and no figure.
vi i 0 pwl(0 0 1u 0 1.001u 100n 1.02u 100n 1.021u 0)
ri i 0 1k
vo o 0 pwl(0 3n 1.01u 3n 1.011u -95n 1.03u -95n 1.031u 3n)
ro o 0 1k
vx x 0 pwl(0 1.1 1.1u 1.1 1.101u 0.95 1.2u 0.95 1.201u 1.1 1.3u 1.1 1.301u 1.15 1.4u 1.15 1.401u 1.1)
rx x 0 1k
vv v 0 pwl(0 0.01 0.2u 0.01 0.24u 0.31 0.3u 0.01)
rv v 0 1k
vs vs 0 pwl(0 0.05 0.5u 0.05 10.5u 0.15 11u 0.15 21u 0.05)
rs vs 0 1k
vout out 0 pwl(0 0 0.1u 0 0.101u 1.2 5.1095u 1.2 5.1105u 0 17.5375u 0 17.5385u 1.2)
rout out 0 1k
vout3 out3 0 pwl(0 0 0.1u 0 0.101u 1.2 5.1095u 1.2 5.1105u 0)
rout3 out3 0 1k
vout2 out2 0 pwl(0 1.2 0.5u 1.2 0.501u 0 0.6u 0 0.601u 1.2 1.011u 1.2 1.0116u 0)
rout2 out2 0 1k
vout4 out4 0 pwl(0 1.2 0.5u 1.2 0.501u 0 0.6u 0 0.601u 1.2)
rout4 out4 0 1k
.control
tran 1n 21u 0 1n
let mcin = v(i)
let mcout = v(o)
let mbfrom = 0.5u
let mqfrom = 0.99u
let mqto = 2.99u
.include ../../benches/meas/qratio.ctl
echo "good_q_ratio = $&mratio"
unlet mcout
.include ../../benches/meas/qratio.ctl
echo "q_ratio = $&mratio"
let mwave = v(x)
let mxdc = 1.1
let mxfrom = 1u
let mxto = 1.5u
let mqfc = 2
.include ../../benches/meas/swing.ctl
echo "good_x_step_mv_fc = $&mstep_mv_fc"
unlet mxdc
.include ../../benches/meas/swing.ctl
echo "x_step_mv_fc = $&mstep_mv_fc"
let mwave = v(v)
let mbfrom = 0.1u
let mbto = 0.2u
let mpfrom = 0.2u
let mpto = 0.7u
let mtstep = 0.2005u
.include ../../benches/meas/peak.ctl
echo "good_gain_mv_fc = $&mgain_mv_fc"
unlet mwave
.include ../../benches/meas/peak.ctl
echo "gain_mv_fc = $&mgain_mv_fc"
echo "tpeak_ns = $&mtpeak_ns"
let mwave = v(out)
let msig = v(vs)
let mlevel = 0.6
.include ../../benches/meas/trip.ctl
echo "good_hyst_mv = $&mhyst_mv"
let mwave = v(out3)
.include ../../benches/meas/trip.ctl
echo "hyst_mv = $&mhyst_mv"
tran 0.1n 1.5u
let mwave = v(out2)
let mlevel = 0.6
let mfrom = 1u
let mtedge = 1.0005u
.include ../../benches/meas/delay.ctl
echo "good_delay_ns = $&mdelay_ns"
let mwave = v(out4)
.include ../../benches/meas/delay.ctl
echo "delay_ns = $&mdelay_ns"
.endc
.end
