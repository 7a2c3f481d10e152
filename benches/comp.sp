* comp: comparator block bench (trip point, hysteresis, delay against overdrive, currents)
.include circuits/comparator.spice

* bench parameters: common mode, threshold, CR-RC peaking time, overdrives above the measured trip
.param cm=1.0 thr=60m tp=33n od1=40m od2=800m trip=64m

* supplies (ideal, outside the block)
VA  vdda  0 {vdd}
VD  vddd  0 {vddd}

* bias: diode-connected units fed a PTAT 5 uA (5 uA at 27 C), as the bias block does
Bnb  0 nb     I=5u*(temper+273.15)/300.15
Xnb  nb nb 0 0 sg13_hv_nmos w=2u l=2u ng=1
Bnbo 0 nbo    I=5u*(temper+273.15)/300.15
Xnbo nbo nbo 0 0 sg13_hv_nmos w=2u l=2u ng=1

* threshold: a DAC-like source, 10 kohm and 2 pF
Vtp vtp0 0 {cm+thr/2}
Rtp vtp0 vthp 10k
Ctp vthp 0 2p
Vtn vtn0 0 {cm-thr/2}
Rtn vtn0 vthn 10k
Ctn vthn 0 2p

* signal: a slow ramp (0 -> 150 mV -> 0) for trip and hysteresis, plus two CR-RC pulses whose
* peaks sit od1 and od2 above the measured trip; each side through 1 kohm with 1 pF (shaper output)
Vramp ramp 0 PWL(0 0 2u 0 22u 150m 24u 150m 44u 0)
Bsig sig 0 V=v(ramp) + (trip+od1)*((time>1u) ? (time-1u)/tp*exp(1-(time-1u)/tp) : 0)
+ + (trip+od2)*((time>3u) ? (time-3u)/tp*exp(1-(time-3u)/tp) : 0)
Bsp sp0 0 V={cm}+v(sig)/2
Bsn sn0 0 V={cm}-v(sig)/2
Rsp sp0 sp 1k
Csp sp  0  1p
Rsn sn0 sn 1k
Csn sn  0  1p

* gate: high, low from 23 to 24 us (fired but masked)
Vg gate 0 PWL(0 {vdd} 23u {vdd} 23.01u 0 24u 0 24.01u {vdd})

* output pad: pull-up 10 kohm to VDDD, 1 pF; Vmo reads the sink current
Rpu vddd outn 10k
Cpu outn 0 1p
Vmo outn out 0

XDUT sp sn vthp vthn gate out nb nbo vdda 0 comparator

* second copy, statically fired, out held at 0.6 V: the mirror's own on-current
VA2  vdda2 0 {vdd}
Vfp  fp 0 {cm+0.2}
Vfn  fn 0 {cm-0.2}
Vo2  o2 0 0.6
XM2  fp fn vthp vthn vdda2 o2 nb nbo vdda2 0 comparator

* third copy in power-down: nb and nb_out at VSS, inputs fired, gate high
VA3  vdda3 0 {vdd}
Rpu3 vddd out3n 10k
Vmo3 out3n out3 0
XPD  fp fn vthp vthn vdda3 out3 0 0 vdda3 0 comparator

* differential input and threshold, for the measures
Bvd vd 0 V=v(sp)-v(sn)
Bvt vt 0 V=v(vthp)-v(vthn)

.control
save v(out) v(vd) v(vt) v(vddd) v(xdut.en) i(VA) i(Vmo) i(Vo2) i(VA3) i(Vmo3)
* pass 1: ramps (trip, hysteresis, currents)
alterparam trip=0
alterparam od1=0
alterparam od2=0
reset
tran 2n 45u 0 20n
meas tran vddd_v FIND v(vddd) AT=1u
let half = vddd_v/2
meas tran t_up WHEN v(out)=$&half FALL=1 TD=2u
meas tran t_dn WHEN v(out)=$&half RISE=1 TD=24.5u
meas tran vd_up FIND v(vd) AT=t_up
meas tran vd_dn FIND v(vd) AT=t_dn
meas tran vt_v  FIND v(vt) AT=t_up
meas tran ia_idle AVG i(VA) FROM=1u TO=2u
meas tran i_on  FIND i(Vmo) AT=22.9u
meas tran i_offg FIND i(Vmo) AT=23.9u
meas tran i_off FIND i(Vmo) AT=44.9u
meas tran i_mir FIND i(Vo2) AT=44.9u
meas tran ia_pd AVG i(VA3) FROM=40u TO=45u
meas tran i_pdo FIND i(Vmo3) AT=44.9u
let thr_mv = vt_v*1000
let trip_mv = vd_up*1000
let hysteresis_mv = (vd_up-vd_dn)*1000
let offset_mv = ((vd_up+vd_dn)/2 - vt_v)*1000
let idle_ua = -ia_idle*1e6
let sink_on_ua = i_on*1e6
let sink_mirror_ua = -i_mir*1e6
let sink_off_gated_ua = i_offg*1e6
let sink_off_ua = i_off*1e6
let pd_ua = -ia_pd*1e6
let pd_out_ua = i_pdo*1e6
print thr_mv trip_mv hysteresis_mv offset_mv idle_ua sink_on_ua sink_mirror_ua
print sink_off_gated_ua sink_off_ua pd_ua pd_out_ua
* pass 2: CR-RC pulses od1 and od2 above the measured trip (kept in a variable across reset)
set tripv = $&vd_up
alterparam trip = $tripv
alterparam od1 = 40m
alterparam od2 = 800m
reset
tran 0.1n 5u 0 0.2n
meas tran vddd2 FIND v(vddd) AT=0.5u
let half2 = vddd2/2
meas tran tc1 WHEN v(vd)=$tripv RISE=1 TD=0.5u
meas tran to1 WHEN v(out)=$&half2 FALL=1 TD=0.5u
meas tran te1 WHEN v(xdut.en)=$&half2 RISE=1 TD=0.5u
meas tran tc2 WHEN v(vd)=$tripv RISE=1 TD=2.5u
meas tran to2 WHEN v(out)=$&half2 FALL=1 TD=2.5u
meas tran te2 WHEN v(xdut.en)=$&half2 RISE=1 TD=2.5u
let delay_40mv_ns = (to1-tc1)*1e9
let delay_800mv_ns = (to2-tc2)*1e9
let delay_spread_ns = delay_40mv_ns - delay_800mv_ns
let core_delay_40mv_ns = (te1-tc1)*1e9
let core_delay_800mv_ns = (te2-tc2)*1e9
print delay_40mv_ns delay_800mv_ns delay_spread_ns core_delay_40mv_ns core_delay_800mv_ns
.endc
.end
