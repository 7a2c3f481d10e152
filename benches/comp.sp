* comp: comparator block bench (trip point, hysteresis, delay against overdrive, currents), with
* the trip against the threshold's and the signal's common mode, and the output sink's compliance.
* Every analysis solves its operating point with each copy's inputs inside the input range; the
* common-mode sweeps move through the range and past its ends within one transient (a copy driven
* past either end has no operating point that ngspice finds reliably: design note 81).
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

* output pad: pull-up 8 kohm to VDDD, 1 pF (the fixture's receiver); Vmo reads the sink current
Rpu vddd outn 8k
Cpu outn 0 1p
Vmo outn out 0

XDUT sp sn vthp vthn gate out nb nbo vdda 0 0 comparator

* second copy, statically fired, out held at 0.6 V (swept for the compliance): the sink's on-current
VA2  vdda2 0 {vdd}
Vfp  fp 0 {cm+0.2}
Vfn  fn 0 {cm-0.2}
Vo2  o2 0 0.6
XM2  fp fn vthp vthn vdda2 o2 nb nbo vdda2 0 0 comparator

* third copy in power-down: nb and nb_out at VSS, inputs fired, gate high
VA3  vdda3 0 {vdd}
Rpu3 vddd out3n 10k
Vmo3 out3n out3 0
XPD  fp fn vthp vthn vdda3 out3 0 0 vdda3 0 0 comparator

* fourth copy for the common-mode sweeps: a 100 mV threshold (0.7 fC at about 145 mV/fC) at common
* mode tc, the signal at common mode sc, differential vs; gate high, out to VDDD; its own bias units
* and supply, so that its firing (and its state past the ends of the range) reaches no other copy.
* cmref is the shaper's output common mode at this corner: VDDA - 80 kohm x 10 uA (both rppd x
* PTAT), so VDDA - 0.8 V x T/300.15 K.
* One transient of 53 segments of 11 us: vs low (50 mV) for 0.5 us, a ramp to 150 mV in 10 us
* (10 mV/us: the comparator's delay of about 15 ns is 0.15 mV there), back to 50 mV in 0.2 us.
*   segments 0-2: tc = cmref, 1.0 V, VDDA - 0.8 V (the fixture's old setting), sc = cmref
*   segments 3-27: tc ramps 0.05 V a segment (4.5 mV/us), 0.55 V at the middle of segment 3 to
*     1.75 V at the middle of segment 27; sc = cmref
*   segments 28-52: sc ramps the same way, tc = 1.0 V
* The operating point is solved at tc = sc = cmref; the common modes move only in the transient
* (steps of 0.2 us between segments). Each trip is read with the common mode at its own instant.
Bcmr cmref 0 V={vdd}-0.8*(temper+273.15)/300.15
Vvs vs 0 PULSE(0.05 0.15 0.5u 10u 0.2u 1n 11u)
* weights (0 or 1) and absolute parts of tc and sc
Vwr wr 0 PWL(0 1 10.9u 1 11.1u 0)
Vwo wo 0 PWL(0 0 21.9u 0 22.1u 1 32.9u 1 33.1u 0)
Vta ta0 0 PWL(0 0 10.9u 0 11.1u 1.0 21.9u 1.0 22.1u 0 32.9u 0 33.1u 0.525 308u 1.775 308.2u 1.0)
Vws ws 0 PWL(0 1 307.9u 1 308.1u 0)
Vsa sa0 0 PWL(0 0 307.9u 0 308.1u 0.525 583u 1.775)
Btc tc 0 V=v(ta0) + v(wr)*v(cmref) + v(wo)*({vdd}-0.8)
Bsc sc 0 V=v(sa0) + v(ws)*v(cmref)
Bctp ctp 0 V=v(tc)+0.05
Bctn ctn 0 V=v(tc)-0.05
Bcsp csp 0 V=v(sc)+v(vs)/2
Bcsn csn 0 V=v(sc)-v(vs)/2
VA4  vdda4 0 {vdd}
Bnb4  0 nb4   I=5u*(temper+273.15)/300.15
Xnb4  nb4 nb4 0 0 sg13_hv_nmos w=2u l=2u ng=1
Bnbo4 0 nbo4  I=5u*(temper+273.15)/300.15
Xnbo4 nbo4 nbo4 0 0 sg13_hv_nmos w=2u l=2u ng=1
Rcpu vddd cout 8k
XCM  csp csn ctp ctn vdda4 cout nb4 nbo4 vdda4 0 0 comparator

* differential input and threshold, for the measures
Bvd vd 0 V=v(sp)-v(sn)
Bvt vt 0 V=v(vthp)-v(vthn)

.control
save v(out) v(vd) v(vt) v(vddd) i(VA) i(Vmo) i(Vo2) i(VA3) i(Vmo3) v(vs) v(xcm.f) v(vdda) v(cmref) v(o2)
save v(tc) v(sc)
* the first copy's pulses are off until pass 2 (its ramp is at 0 until 2 us)
alterparam trip=0
alterparam od1=0
alterparam od2=0
reset
* pass 0: DC. (a) the sink's compliance: out swept with the copy fired; the lowest out from which
* the current stays within 10 % of its value at out = 1 V
dc Vo2 0 1.4 0.01
let isk = -i(Vo2)*1e6
let vo = v(o2)
let nt = length(vo)
let idx = vector(nt)
let k1 = vecmax((vo le 1.0) * idx)
let i1v = isk[k1]
let bad = (abs(isk - i1v) gt 0.1*i1v) * (vo lt 1.0)
let kb = vecmax(bad * idx)
let sink_1v_ua = i1v
let compliance_v = vo[kb+1]
let k3 = vecmax((vo le 0.3) * idx)
let sink_0v3_ua = isk[k3]
print sink_1v_ua sink_0v3_ua compliance_v
destroy
* (b) the rising trip of the fourth copy (100 mV threshold): in each segment, vs where f first rises
* through VDDA/2 after the ramp's start, interpolated, with tc and sc at that instant; a segment
* whose f never rises reads the ramp's end (150 mV), one whose f is already high its start (50 mV):
* both far outside 2 % of the reference
tran 20n 583u 0 20n
let fv = v(xcm.f)
let fh = 0.5*v(vdda)[0]
let vsv = v(vs)
let tcw = v(tc)
let scw = v(sc)
let n2 = length(fv)
let ix = vector(n2)
let big = n2 + 1
let nseg = 53
let tripv = vector(nseg)
let tcs = vector(nseg)
let scv = vector(nseg)
set k = 0
repeat 53
  let tw0 = $k*11u + 0.5u
  let tw1 = $k*11u + 10.5u
  let win = (time gt tw0) * (time lt tw1)
  let kf = big - vecmax(win * (fv gt fh) * (big - ix))
  let kw = vecmax(win * ix)
  let kf = kf - (kf gt n2 - 1) * (kf - kw)
  let den = fv[kf] - fv[kf-1]
  let den = den + (den eq 0)
  let fr = (fh - fv[kf-1])/den
  let fr = (fr gt 1) + (fr ge 0)*(fr le 1)*fr
  let tripv[$k] = 1000*(vsv[kf-1] + fr*(vsv[kf] - vsv[kf-1]))
  let tcs[$k] = tcw[kf]
  let scv[$k] = scw[kf]
  let kk = $k + 1
  set k = "$&kk"
end
let ncm = 25
let trips = tripv[0,2]
let trt = tripv[3,27]
let cmt = tcs[3,27]
let trs = tripv[28,52]
let cms = scv[28,52]
* ranges: on either side of the shaper's common mode, up to where the trip leaves 2 % of its
* reference (trips[0] for the threshold's range, trips[1] for the signal's), interpolated between
* the last segment inside and the first outside; a range that reaches the sweep's end stops there
let gi = vector(ncm)
let gbig = ncm + 1
let scg = v(cmref)[0]
let dev = abs(trt - trips[0])/trips[0]
let devs = abs(trs - trips[1])/trips[1]
let dev2 = dev
let cmg = cmt
let rng = vector(4)
set k = 0
repeat 2
  let kh = gbig - vecmax((cmg gt scg) * (dev2 gt 0.02) * (gbig - gi))
  let inh = kh lt ncm
  let kh = kh - (1 - inh) * (kh - ncm + 1)
  let kho = kh - inh
  let rng[$k+1] = cmg[kho] + inh * (0.02 - dev2[kho])/(dev2[kh] - dev2[kho] + (1 - inh)) * (cmg[kh] - cmg[kho])
  let kl = vecmax((cmg lt scg) * (dev2 gt 0.02) * (gi + 1)) - 1
  let inl = kl ge 0
  let kl = kl + (1 - inl)
  let klo = kl + inl
  let rng[$k] = cmg[klo] - inl * (0.02 - dev2[klo])/(dev2[kl] - dev2[klo] + (1 - inl)) * (cmg[klo] - cmg[kl])
  let dev2 = devs
  let cmg = cms
  set k = 2
end
let thcm_lo_v = rng[0]
let thcm_hi_v = rng[1]
let sigcm_lo_v = rng[2]
let sigcm_hi_v = rng[3]
let shaper_cm_v = scg
let trip100_mv = trips[0]
let trip100_fix_mv = trips[1]
let trip100_oldcm_mv = trips[2]
print shaper_cm_v trip100_mv trip100_fix_mv trip100_oldcm_mv thcm_lo_v thcm_hi_v sigcm_lo_v sigcm_hi_v
* the sweeps, for the record: common mode at the trip and trip, threshold's then signal's
echo "tc_v trip_mv sc_v trip_mv" > comp_cm.txt
set k = 0
repeat 25
  let a = cmt[$k]
  let b = trt[$k]
  let c = cms[$k]
  let d = trs[$k]
  echo "$&a $&b $&c $&d" >> comp_cm.txt
  let kk = $k + 1
  set k = "$&kk"
end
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
