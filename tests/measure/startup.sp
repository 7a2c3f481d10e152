* test of benches/meas/parked.ctl, core.ctl and later.ctl (benches/startup.sp) on known signals
* parked: VDDA 1.5 V, VDDD/2 0.6 V. At 0.95 us every signal is on its parked side, vbp 5 mV under
*   VDDA: parked. Then one signal at a time leaves it for 0.2 us: vbp 20 mV under VDDA (1.0 to
*   1.2 us), pd at 1.3 V (1.2 to 1.4 us, under 0.9 VDDA), rst at 1.3 V (1.4 to 1.6 us), gate at
*   0.2 V (1.6 to 1.8 us, over 0.1 VDDA), nb at 20 mV (1.8 to 2.0 us), vcasc at 20 mV (2.0 to
*   2.2 us), bias_ok at 0.1 V (2.2 to 2.4 us, over 0.1 VDDD/2); each read in its middle: not parked.
* core: a current ending at 10.8 uA against 10 uA: ratio 1.08 (the inverse 0.926), in the band;
*   ending at 8.8 and 11.2 uA (0.88, 1.12): out of it; settle.ctl's verdict 0: not ok whatever the ratio.
* later: 1 and 3, 3 and 1: 3 in both orders; 2 and 2: 2.
vva vdda 0 1.5
vbp vbp 0 pwl(0 1.495 1u 1.495 1.001u 1.48 1.2u 1.48 1.201u 1.495)
vpd pd 0 pwl(0 1.5 1.2u 1.5 1.201u 1.3 1.4u 1.3 1.401u 1.5)
vrst rst 0 pwl(0 1.5 1.4u 1.5 1.401u 1.3 1.6u 1.3 1.601u 1.5)
vgate gate 0 pwl(0 0 1.6u 0 1.601u 0.2 1.8u 0.2 1.801u 0)
vnb nb 0 pwl(0 0 1.8u 0 1.801u 0.02 2.0u 0.02 2.001u 0)
vvc vcasc 0 pwl(0 0 2.0u 0 2.001u 0.02 2.2u 0.02 2.201u 0)
vok flag 0 pwl(0 0 2.2u 0 2.201u 0.1 2.4u 0.1 2.401u 0)
vc1 c1 0 pwl(0 0 1u 0 1.5u 10.8)
vc2 c2 0 pwl(0 0 1u 0 1.5u 8.8)
vc3 c3 0 pwl(0 0 1u 0 1.5u 11.2)
.control
tran 1n 2.5u 0 1n
let mvbp = v(vbp)
let mpd = v(pd)
let mrst = v(rst)
let mgate = v(gate)
let mnb = v(nb)
let mvcasc = v(vcasc)
let mflag = v(flag)
let mva = v(vdda)[0]
let mvh = 0.6
let mtpark = 0.95u
.include ../../benches/meas/parked.ctl
echo "parked_0 = $&mparked"
let mtpark = 1.1u
.include ../../benches/meas/parked.ctl
echo "parked_vbp = $&mparked"
let mtpark = 1.3u
.include ../../benches/meas/parked.ctl
echo "parked_pd = $&mparked"
let mtpark = 1.5u
.include ../../benches/meas/parked.ctl
echo "parked_rst = $&mparked"
let mtpark = 1.7u
.include ../../benches/meas/parked.ctl
echo "parked_gate = $&mparked"
let mtpark = 1.9u
.include ../../benches/meas/parked.ctl
echo "parked_nb = $&mparked"
let mtpark = 2.1u
.include ../../benches/meas/parked.ctl
echo "parked_vcasc = $&mparked"
let mtpark = 2.3u
.include ../../benches/meas/parked.ctl
echo "parked_flag = $&mparked"
* core (currents in uA as volts: the ratio alone matters)
let mptat = 10
let mok = 1
let mwave = v(c1)
.include ../../benches/meas/core.ctl
echo "core_ratio = $&mcratio"
echo "core_ok = $&mcok"
let mwave = v(c2)
.include ../../benches/meas/core.ctl
echo "core_low_ok = $&mcok"
let mwave = v(c3)
.include ../../benches/meas/core.ctl
echo "core_high_ok = $&mcok"
let mwave = v(c1)
let mok = 0
.include ../../benches/meas/core.ctl
echo "core_unsettled_ok = $&mcok"
* later
let ma = 1
let mb = 3
.include ../../benches/meas/later.ctl
echo "later_up = $&mlater"
let ma = 3
let mb = 1
.include ../../benches/meas/later.ctl
echo "later_down = $&mlater"
let ma = 2
let mb = 2
.include ../../benches/meas/later.ctl
echo "later_equal = $&mlater"
.endc
.end
