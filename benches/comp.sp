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
* every meas line prints as name = value, so the intermediates are read with let and vecmax/vecmin
* over windows instead, and only the figures below are printed
* pass 1: ramps (trip, hysteresis, currents)
alterparam trip=0
alterparam od1=0
alterparam od2=0
reset
tran 2n 45u 0 20n
let half = v(vddd)[0]/2
let nt = length(time)
let t = time
let o = v(out)
let vdv = v(vd)
let vtv = v(vt)
* out's first fall after 2 us (fired) and first rise after 24.5 us (released)
let k = 1
let ku = 0
let kd = 0
while k < nt
  if ku = 0
    if t[k] > 2u
      if o[k] < half
        if o[k-1] >= half
          let ku = k
        end
      end
    end
  end
  if kd = 0
    if t[k] > 24.5u
      if o[k] > half
        if o[k-1] <= half
          let kd = k
        end
      end
    end
  end
  let k = k + 1
end
* linear interpolation of vd at each crossing
let fu = (half - o[ku-1])/(o[ku] - o[ku-1])
let fd = (half - o[kd-1])/(o[kd] - o[kd-1])
let vd_up = vdv[ku-1] + fu*(vdv[ku] - vdv[ku-1])
let vd_dn = vdv[kd-1] + fd*(vdv[kd] - vdv[kd-1])
let trip_mv = vd_up*1000
let hysteresis_mv = (vd_up-vd_dn)*1000
* currents: sampled by index near the listed times (2 ns steps)
let iva = i(VA)
let imo = i(Vmo)
let iva3 = i(VA3)
let k = 0
let s_idle = 0
let n_idle = 0
let s_pd = 0
let n_pd = 0
let i_on = 0
let i_off = 0
while k < nt
  if t[k] > 1u
    if t[k] < 2u
      let s_idle = s_idle + iva[k]
      let n_idle = n_idle + 1
    end
  end
  if t[k] > 40u
    let s_pd = s_pd + iva3[k]
    let n_pd = n_pd + 1
  end
  if t[k] <= 22.9u
    let i_on = imo[k]
  end
  if t[k] <= 44.9u
    let i_off = imo[k]
  end
  let k = k + 1
end
let idle_ua = -s_idle/n_idle*1e6
let sink_on_ua = i_on*1e6
let sink_off_ua = i_off*1e6
let pd_ua = -s_pd/n_pd*1e6
print trip_mv hysteresis_mv idle_ua sink_on_ua sink_off_ua pd_ua
* pass 2: CR-RC pulses od1 and od2 above the measured trip (kept in a variable across reset)
set tripv = $&vd_up
alterparam trip = $tripv
alterparam od1 = 40m
alterparam od2 = 800m
reset
tran 0.1n 5u 0 0.2n
let half2 = v(vddd)[0]/2
let nt = length(time)
let t = time
let o = v(out)
let vdv = v(vd)
* first rise of vd through the trip and first fall of out through VDDD/2, after 0.5 and 2.5 us
let tc = vector(2)
let to = vector(2)
let tds = vector(2)
let tds[0] = 0.5u
let tds[1] = 2.5u
let j = 0
while j < 2
  let k = 1
  let kc = 0
  let ko = 0
  while k < nt
    if t[k] > tds[j]
      if kc = 0
        if vdv[k] >= vd_up
          if vdv[k-1] < vd_up
            let kc = k
          end
        end
      end
      if ko = 0
        if o[k] < half2
          if o[k-1] >= half2
            let ko = k
          end
        end
      end
    end
    let k = k + 1
  end
  let tc[j] = t[kc-1] + (vd_up - vdv[kc-1])/(vdv[kc] - vdv[kc-1])*(t[kc] - t[kc-1])
  let to[j] = t[ko-1] + (half2 - o[ko-1])/(o[ko] - o[ko-1])*(t[ko] - t[ko-1])
  let j = j + 1
end
let delay_40mv_ns = (to[0]-tc[0])*1e9
let delay_800mv_ns = (to[1]-tc[1])*1e9
let delay_spread_ns = delay_40mv_ns - delay_800mv_ns
print delay_40mv_ns delay_800mv_ns delay_spread_ns
.endc
.end
