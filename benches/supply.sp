* goosefe supply-order bench: VDDA up before VDDD, with the bias held off throughout
*
* VDDA ramps from 0 to {vdd} in 0.2 us; VDDD stays at 0 (absent) until 5 us, then ramps to {vddd} in
* 0.2 us. Every control input comes from a kit buffer on VDDD, as in benches/fixture.inc, so the
* buffers are unpowered while VDDD is absent; their inputs are the sequencer's safe levels (bias_en
* low, reset, fast baseline and mask high), which follow VDDD once it is there. bias_en_l stays low
* throughout: the channel must stay parked in both phases. While VDDD is absent the bias block's VDDD
* sense (vlo high) forces power-down (en low, pd high), reset (rst high) and mask (gate low).
* The deck writes its own supplies (the fixture's VDDD source would hold VDDD from t = 0) and
* instantiates the channel as benches/fixture.inc does, with the fixture's detector, calibration
* input, threshold and output receiver.
* Prints:
*   pd_vddd_absent_ua  VDDA current averaged over 3-5 us (VDDD absent)
*   pd_after_ua        VDDA current averaged over 8-10 us (VDDD up, bias still off)
*   vce_max_v          the highest Vce of the input npn, v(xch.xcsa.n1) (emitter on VSS), over the run
*   hits               falls of out through VDDD/2 after 5.5 us (0: the output stayed released)
*   out_min_after_v    the lowest out after 5.5 us (released: out follows VDDD, 10 kohm pull-up)
*   *_absent_v, *_after_v  the channel's control levels at 4.5 us and at 9.5 us: the VDDD sense (vlo),
*                      en, pd, rst, blr_fast and gate (VDDA logic), and bias_ok (VDDD logic)
*   parked_absent, parked_after  1 when every control level is on its parked side (pd, rst and
*                      blr_fast above 0.9 VDDA; en and gate below 0.1 VDDA; bias_ok below 0.1 V
*                      absent, below VDDD/2 after), else 0
.include circuits/channel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* No 1 TOhm shunts (the fixture's option): from VDDA = 0 the operating point converges without them
* at every corner (parked flags and currents as with them); they drew 1 to 1.5 nA of the
* power-down current that this bench measures.
.param tdd=5u tr=0.2u
* supplies: VDDA from 0 at t = 0, VDDD absent (0 V) until tdd
vdda vdda 0 pwl(0 0 {tr} {vdd})
vddd vddd 0 pwl(0 0 {tdd} 0 {tdd+tr} {vddd})
* detector: 14 pF strip and its leakage (ileak, as the fixture)
.param ileak=10n
cdet in 0 14p
idet 0 in {ileak}
* calibration input: 50 ohm generator at 0 V and the charge meter
vcal calsrc 0 0
rcal calsrc calm 50
vq calm cal 0
* threshold: the fixture's generator (common mode VDDA - 0.8 V, 0.5 V apart), here from the VDDA
* rail as a DAC on it would be, so it does not drive the comparator's gates above an absent supply
bthp thp 0 v = max(v(vdda) - 0.8 + 0.25, 0)
bthn thn 0 v = max(v(vdda) - 0.8 - 0.25, 0)
rthp thp vthp 10k
cthp vthp 0 1p
rthn thn vthn 10k
cthn vthn 0 1p
* output receiver: pull-up to VDDD, 10 kohm, 1 pF
rout vddd out 10k
cout out 0 1p
* control inputs: kit buffers on VDDD; bias_en low, reset, fast baseline and mask high (on VDDD)
xbb bias_en_l 0 vddd 0 sg13g2_buf_1
xbr rst_l vddd vddd 0 sg13g2_buf_1
xbf blr_fast_l vddd vddd 0 sg13g2_buf_1
xbm mask_l vddd vddd 0 sg13g2_buf_1
xch in cal vthp vthn out bias_en_l rst_l blr_fast_l mask_l bias_ok vddd vdda 0 0 channel

.control
set noaskquit
save vdda vddd out bias_ok i(vdda) xch.xcsa.n1 xch.rst xch.gate xch.blr_fast
save xch.xbias.en xch.xbias.pd xch.xbias.vlo
tran 1n 10u 0 5n
* VDDA current (into the channel) in both phases
let ia = -i(vdda)
meas tran ipd_absent avg ia from=3u to=5u
meas tran ipd_after avg ia from=8u to=10u
let pd_vddd_absent_ua = ipd_absent * 1e6
let pd_after_ua = ipd_after * 1e6
echo "pd_vddd_absent_ua = $&pd_vddd_absent_ua"
echo "pd_after_ua = $&pd_after_ua"
* the input npn's Vce over the whole run (the ramps included)
meas tran vce_pk max v(xch.xcsa.n1)
let vce_max_v = vce_pk
echo "vce_max_v = $&vce_max_v"
* the output after VDDD is up: falls through VDDD/2 (benches/meas/falls.ctl) and its lowest level
let last = length(time) - 1
let mlevel = 0.5 * v(vddd)[last]
let mwave = v(out)
let mfrom = 5.5u
let mto = 10u
.include benches/meas/falls.ctl
let hits = mfalls
echo "hits = $&hits"
meas tran out_min_after_v min v(out) from=5.5u to=10u
* control levels, VDDD absent (4.5 us) and VDDD up (9.5 us); each measure prints its figure
meas tran vlo_absent_v find v(xch.xbias.vlo) at=4.5u
meas tran en_absent_v find v(xch.xbias.en) at=4.5u
meas tran pd_absent_v find v(xch.xbias.pd) at=4.5u
meas tran rst_absent_v find v(xch.rst) at=4.5u
meas tran blr_fast_absent_v find v(xch.blr_fast) at=4.5u
meas tran gate_absent_v find v(xch.gate) at=4.5u
meas tran bias_ok_absent_v find v(bias_ok) at=4.5u
meas tran vlo_after_v find v(xch.xbias.vlo) at=9.5u
meas tran en_after_v find v(xch.xbias.en) at=9.5u
meas tran pd_after_v find v(xch.xbias.pd) at=9.5u
meas tran rst_after_v find v(xch.rst) at=9.5u
meas tran blr_fast_after_v find v(xch.blr_fast) at=9.5u
meas tran gate_after_v find v(xch.gate) at=9.5u
meas tran bias_ok_after_v find v(bias_ok) at=9.5u
* parked: every level on its side, against the VDDA (and VDDD) of the run
let va = v(vdda)[last]
let vd = v(vddd)[last]
let pk_a = (pd_absent_v gt 0.9 * va) * (rst_absent_v gt 0.9 * va) * (blr_fast_absent_v gt 0.9 * va)
let pk_a = pk_a * (en_absent_v lt 0.1 * va) * (gate_absent_v lt 0.1 * va) * (bias_ok_absent_v lt 0.1)
let pk_b = (pd_after_v gt 0.9 * va) * (rst_after_v gt 0.9 * va) * (blr_fast_after_v gt 0.9 * va)
let pk_b = pk_b * (en_after_v lt 0.1 * va) * (gate_after_v lt 0.1 * va) * (bias_ok_after_v lt 0.5 * vd)
echo "parked_absent = $&pk_a"
echo "parked_after = $&pk_b"
.endc
.end
