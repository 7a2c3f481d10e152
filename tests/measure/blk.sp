* test of the block benches' measures on signals with known answers: benches/meas/qratio.ctl and
* swing.ctl (blk_csa), peak.ctl (blk_shaper), trip.ctl and delay.ctl (blk_comp), in their windows
* qratio: the input meter (node i, read as amperes) 100 nA from 1 us for 20 ns (1 ns edges): 2 fC;
*   the load (node o) 3 nA throughout, and -98 nA more from 1.01 us for 20 ns: -1.96 fC over its
*   baseline, the ratio 0.98 (the baseline left in reads -2.02, over twice the window -5.02).
* swing: x at 1.1 V DC, down 150 mV at 1.1 us and up 50 mV at 1.3 us (x2: up 150, down 50), 0.5 V up
*   at 1.7 us, after the window (1 to 1.5 us): the larger excursion, 150 mV for 2 fC, 75 mV/fC.
* peak: sp - sn (node v) 10 mV, bumps of 0.6 V at 0.05 us and 0.75 us (outside the windows), a peak
*   of 310 mV at 0.24 us and a lower one of 210 mV at 0.4 us (v2: the other order): peaking time
*   39.5 ns (v2: 199.5 ns) from the edge's middle at 0.2005 us, 150 mV/fC for 2 fC.
* trip: the signal ramps 50 -> 150 mV from 0.5 to 10.5 us and back to 50 mV from 11 to 21 us; the
*   output (node out) starts low and is up at 0.1 us (a rise before any trip), falls at 5.11 us
*   (96.1 mV) and rises at 17.538 us (84.62 mV): trip 96.1 mV, hysteresis 11.48 mV (the rise at
*   0.1 us taken for the release reads 46.1 mV).
* delay (a second run): out2 falls at 0.5 us (before the step) and is back at 0.6 us, then falls
*   through 0.6 V at 1.0113 us: 10.8 ns from the edge's middle at 1.0005 us.
vi i 0 pwl(0 0 1u 0 1.001u 100n 1.02u 100n 1.021u 0)
ri i 0 1k
vo o 0 pwl(0 3n 1.01u 3n 1.011u -95n 1.03u -95n 1.031u 3n)
ro o 0 1k
vx x 0 pwl(0 1.1 1.1u 1.1 1.101u 0.95 1.2u 0.95 1.201u 1.1 1.3u 1.1 1.301u 1.15 1.4u 1.15 1.401u 1.1 1.7u 1.1 1.701u 1.6 1.8u 1.6 1.801u 1.1)
rx x 0 1k
vx2 x2 0 pwl(0 1.1 1.1u 1.1 1.101u 1.25 1.2u 1.25 1.201u 1.1 1.3u 1.1 1.301u 1.05 1.4u 1.05 1.401u 1.1 1.7u 1.1 1.701u 1.6 1.8u 1.6 1.801u 1.1)
rx2 x2 0 1k
vv v 0 pwl(0 0.01 0.04u 0.01 0.05u 0.6 0.06u 0.01 0.2u 0.01 0.24u 0.31 0.3u 0.01 0.35u 0.01 0.4u 0.21 0.45u 0.01 0.74u 0.01 0.75u 0.6 0.76u 0.01)
rv v 0 1k
vv2 v2 0 pwl(0 0.01 0.04u 0.01 0.05u 0.6 0.06u 0.01 0.2u 0.01 0.24u 0.21 0.3u 0.01 0.35u 0.01 0.4u 0.31 0.45u 0.01 0.74u 0.01 0.75u 0.6 0.76u 0.01)
rv2 v2 0 1k
vs vs 0 pwl(0 0.05 0.5u 0.05 10.5u 0.15 11u 0.15 21u 0.05)
rs vs 0 1k
vout out 0 pwl(0 0 0.1u 0 0.101u 1.2 5.1095u 1.2 5.1105u 0 17.5375u 0 17.5385u 1.2)
rout out 0 1k
vout2 out2 0 pwl(0 1.2 0.5u 1.2 0.501u 0 0.6u 0 0.601u 1.2 1.011u 1.2 1.0116u 0)
rout2 out2 0 1k
.control
tran 1n 21u 0 1n
let mcin = v(i)
let mcout = v(o)
let mbfrom = 0.5u
let mqfrom = 0.99u
let mqto = 2.99u
.include ../../benches/meas/qratio.ctl
echo "qin_fc = $&mqin_fc"
echo "q_ratio = $&mratio"
let mwave = v(x)
let mxdc = 1.1
let mxfrom = 1u
let mxto = 1.5u
let mqfc = 2
.include ../../benches/meas/swing.ctl
echo "x_step_mv_fc = $&mstep_mv_fc"
let mwave = v(x2)
.include ../../benches/meas/swing.ctl
echo "x2_step_mv_fc = $&mstep_mv_fc"
let mwave = v(v)
let mbfrom = 0.1u
let mbto = 0.2u
let mpfrom = 0.2u
let mpto = 0.7u
let mtstep = 0.2005u
let mqfc = 2
.include ../../benches/meas/peak.ctl
echo "tpeak_ns = $&mtpeak_ns"
echo "gain_mv_fc = $&mgain_mv_fc"
let mwave = v(v2)
.include ../../benches/meas/peak.ctl
echo "v2_tpeak_ns = $&mtpeak_ns"
echo "v2_gain_mv_fc = $&mgain_mv_fc"
let mwave = v(out)
let msig = v(vs)
let mlevel = 0.6
.include ../../benches/meas/trip.ctl
echo "trip_mv = $&mtrip_mv"
echo "hyst_mv = $&mhyst_mv"
tran 0.1n 1.5u
let mwave = v(out2)
let mlevel = 0.6
let mfrom = 1u
let mtedge = 1.0005u
.include ../../benches/meas/delay.ctl
echo "delay_ns = $&mdelay_ns"
.endc
.end
