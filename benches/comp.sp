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
save v(out) v(vd) v(vt) v(vddd) i(VA) i(Vmo) i(Vo2) i(VA3) i(Vmo3)
* every meas line prints as name = value, so crossings and averages are found with vector
* operations (first index where a condition holds) and only the figures below are printed
* pass 1: ramps (trip, hysteresis, currents)
alterparam trip=0
alterparam od1=0
alterparam od2=0
reset
tran 2n 45u 0 20n
let half = v(vddd)[0]/2
let nt = length(time)
let idx = vector(nt)
let big = nt + 1
let o = v(out)
let vdv = v(vd)
* out's first fall after 2 us (fired) and first rise after 24.5 us (released)
let ku = big - vecmax((time gt 2u) * (o lt half) * (big - idx))
let kd = big - vecmax((time gt 24.5u) * (o gt half) * (big - idx))
let vd_up = vdv[ku-1] + (half - o[ku-1])/(o[ku] - o[ku-1])*(vdv[ku] - vdv[ku-1])
let vd_dn = vdv[kd-1] + (half - o[kd-1])/(o[kd] - o[kd-1])*(vdv[kd] - vdv[kd-1])
let trip_mv = vd_up*1000
let hysteresis_mv = (vd_up-vd_dn)*1000
* currents: idle and power-down as window means, the sink at the last point before 22.9 / 44.9 us
let wi = (time gt 1u) * (time lt 2u)
let wp = (time gt 40u)
let idle_ua = -mean(wi * i(VA))/mean(wi)*1e6
let pd_ua = -mean(wp * i(VA3))/mean(wp)*1e6
let kon = vecmax((time le 22.9u) * idx)
let koff = vecmax((time le 44.9u) * idx)
let imo = i(Vmo)
let sink_on_ua = imo[kon]*1e6
let sink_off_ua = imo[koff]*1e6
print trip_mv hysteresis_mv idle_ua sink_on_ua sink_off_ua pd_ua
* pass 2: CR-RC pulses od1 and od2 above the measured trip (kept in a variable across reset)
set tripv = $&vd_up
alterparam trip = $tripv
alterparam od1 = 40m
alterparam od2 = 800m
reset
tran 0.1n 5u 0 0.2n
let vtr = $tripv
let half2 = v(vddd)[0]/2
let nt = length(time)
let idx = vector(nt)
let big = nt + 1
let o = v(out)
let vdv = v(vd)
let t = time
* first rise of vd through the trip and first fall of out through VDDD/2, after 0.5 and 2.5 us
let kc1 = big - vecmax((time gt 0.5u) * (vdv ge vtr) * (big - idx))
let ko1 = big - vecmax((time gt 0.5u) * (o lt half2) * (big - idx))
let kc2 = big - vecmax((time gt 2.5u) * (vdv ge vtr) * (big - idx))
let ko2 = big - vecmax((time gt 2.5u) * (o lt half2) * (big - idx))
let tc1 = t[kc1-1] + (vtr - vdv[kc1-1])/(vdv[kc1] - vdv[kc1-1])*(t[kc1] - t[kc1-1])
let to1 = t[ko1-1] + (half2 - o[ko1-1])/(o[ko1] - o[ko1-1])*(t[ko1] - t[ko1-1])
let tc2 = t[kc2-1] + (vtr - vdv[kc2-1])/(vdv[kc2] - vdv[kc2-1])*(t[kc2] - t[kc2-1])
let to2 = t[ko2-1] + (half2 - o[ko2-1])/(o[ko2] - o[ko2-1])*(t[ko2] - t[ko2-1])
let delay_40mv_ns = (to1-tc1)*1e9
let delay_800mv_ns = (to2-tc2)*1e9
let delay_spread_ns = delay_40mv_ns - delay_800mv_ns
print delay_40mv_ns delay_800mv_ns delay_spread_ns
.endc
.end
