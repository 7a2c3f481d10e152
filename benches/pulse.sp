* goosefe pulse bench: peaking time, gain and baseline for 2 fC, and the CSA DC table (10 fC peak)
.include benches/fixture.inc
.include benches/awake.inc
.include benches/start.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* channel awake: bias on, reset and fast baseline off, output enabled
vbe ben 0 {vddd}
vrs rs 0 0
vbf bf 0 0
vmk mk 0 0
* the threshold, out of the way from 70 ns on (start.inc)
.param vthr = 0.5
* the operating point is the settled, awake channel: 2 fC nominal (20 mV into 100 fF) at 0.2 us,
* 10 fC (another 80 mV) at 1.4 us
vcal calsrc 0 pwl(0 0 0.2u 0 0.201u 20m 1.4u 20m 1.401u 100m)
.control
set noaskquit
op
let x_dc = v(xch.x)
let vce_q1 = v(xch.xcsa.n1)
let vsd_load = v(vdda) - v(xch.x)
echo "x_dc_v = $&x_dc"
echo "vce_q1_v = $&vce_q1"
echo "vsd_load_v = $&vsd_load"
* 0.1 ns steps: at 0.25 ns the charge meter reads 1.3 % low (tests/measure/charge.sp)
tran 0.1n 1.7u 0 0.1n
* 2 fC: charge, baseline, peak and gain (benches/meas/gain.ctl)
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
* from the middle of the injection edge
let tpeak_ns = (mtpeak - 0.2005u) * 1e9
let gain_mv_fc = mgain * 1e3
let qin_fc = mqfc
* the settled baseline of sp - sn before the pulse
let base_mv = mgbase * 1e3
* 10 fC: the cascode's margin at the CSA's lowest output (x falls, Vds of the cascode shrinks)
meas tran xmin10 min v(xch.x) from=1.4u to=1.7u
meas tran n1at10 min v(xch.xcsa.n1) from=1.4u to=1.7u
echo "tpeak_ns = $&tpeak_ns"
echo "gain_mv_fc = $&gain_mv_fc"
echo "qin_fc = $&qin_fc"
echo "base_mv = $&base_mv"
let casc_vds10 = xmin10 - n1at10
echo "casc_vds_10fc_v = $&casc_vds10"
.endc
.end
