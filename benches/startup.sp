* goosefe bias start-up bench: wake-up from power-down, and start-up from a VDDA ramp from zero
*
* Two copies of the bias block, each with the loads of the real channel:
*   XA: VDDA brought up to {vdd} in 0.2 us with bias_en_l low (the operating point is then the
*       unpowered circuit, which always converges), parked until 2 us, then enabled.
*   XB: VDDD and bias_en_l high from the start, VDDA ramped from 0 to {vdd} between 0.5 and 1.5 us.
* The core current is the current of a copy of the w=10u l=1u reference, gate on vbp, drain held at
* v(vbp) (so it carries exactly the reference's current). It is judged against dVBE/R: dVBE from the
* two npn Vbe of core 1 (Vbe(1x) - Vbe(8x) = v(e1)), R from a copy of core 1's resistor driven with the
* same voltage through a 0 V meter. No settle figure is printed if the operating point failed, if
* dVBE is not within 0.8-1.2 of VT ln(8) (a dead core), or if the final current is outside 0.7-1.3
* of dVBE/R.
.include circuits/bias.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param ten=2u tr0=0.5u tr1=1.5u
* the run's temperature as a node, for VT
BTK tk 0 V=temper+273.15

* supplies: bench VDDA and VDDD, each block's own supply through a 0 V meter
VDA vdda 0 pwl(0 0 0.2u {vdd})
VDD vddd 0 {vddd}
VMA vdda vdda_a 0
VMD vddd vddd_a 0
VDB vdda_b0 0 pwl(0 0 {tr0} 0 {tr1} {vdd})
VMB vdda_b0 vdda_b 0

* logic inputs: ideal 1 ns edges into the kit's sg13g2_buf_1 cells on VDDD (the sequencer's drivers)
VEN ena_in 0 pwl(0 0 {ten} 0 {ten+1n} {vddd})
VHI hi_in 0 {vddd}
XBA1 bias_en_la ena_in vddd 0 sg13g2_buf_1
XBA2 rst_la hi_in vddd 0 sg13g2_buf_1
XBA3 blr_la hi_in vddd 0 sg13g2_buf_1
XBA4 mask_la hi_in vddd 0 sg13g2_buf_1
XBB1 bias_en_lb hi_in vddd 0 sg13g2_buf_1
XBB2 rst_lb hi_in vddd 0 sg13g2_buf_1
XBB3 blr_lb hi_in vddd 0 sg13g2_buf_1
XBB4 mask_lb hi_in vddd 0 sg13g2_buf_1

XA bias_en_la rst_la blr_la mask_la vddd_a vdda_a 0 vbpa vcasca nba nbblra nbouta rsta rstba blra blrba gatea bias
XB bias_en_lb rst_lb blr_lb mask_lb vddd vdda_b 0 vbpb vcascb nbb nbblrb nboutb rstb_ rstbb blrb blrbb gateb bias

* ---- loads of copy A (as in the channel) ----
* CSA load mirror through its 1 MOhm / 2 pF filter, the filter bypassed while rst (reset held here).
* The bypass is a transmission gate: a PMOS alone (gate at 0 V, source at vbp = 0.70 V at ss_cold)
* sits below its threshold and leaves the 2 us filter time constant in the start-up.
XFA1 vbpa fa1 vdda rhigh w=1u l=84.4u
XFA2 fa1 fa2 vdda rhigh w=1u l=84.4u
XFA3 fa2 fa3 vdda rhigh w=1u l=84.4u
XFA4 fa3 fa4 vdda rhigh w=1u l=84.4u
XFA5 fa4 fa5 vdda rhigh w=1u l=84.4u
XFA6 fa5 fa6 vdda rhigh w=1u l=84.4u
XFA7 fa6 fa7 vdda rhigh w=1u l=84.4u
XFA8 fa7 vbpfa vdda rhigh w=1u l=84.4u
XCFA vdda vbpfa cap_cmim w=36.3u l=36.3u
XBYA vbpfa rstba vbpa vdda sg13_hv_pmos w=10u l=0.45u
XBNA vbpfa rsta vbpa 0 sg13_hv_nmos w=20u l=0.45u
XMPA xpa vbpfa vdda vdda sg13_hv_pmos w=250u l=1u ng=25
VXPA xpa 0 1.0
VXA xa 0 1.0
* CSA cascode gate (drain and source held near their operating points)
XMCA xa vcasca sca 0 sg13_hv_nmos w=100u l=0.45u ng=10
VSCA sca 0 0.5
* three w=2u l=2u mirror units on each nb output
XNA1 xa nba 0 0 sg13_hv_nmos w=2u l=2u
XNA2 xa nba 0 0 sg13_hv_nmos w=2u l=2u
XNA3 xa nba 0 0 sg13_hv_nmos w=2u l=2u
XNA4 xa nbblra 0 0 sg13_hv_nmos w=2u l=2u
XNA5 xa nbblra 0 0 sg13_hv_nmos w=2u l=2u
XNA6 xa nbblra 0 0 sg13_hv_nmos w=2u l=2u
XNA7 xa nbouta 0 0 sg13_hv_nmos w=2u l=2u
XNA8 xa nbouta 0 0 sg13_hv_nmos w=2u l=2u
XNA9 xa nbouta 0 0 sg13_hv_nmos w=2u l=2u
* meters: copy of the I1 reference (drain held at v(vbp)), copy of a nb unit (drain held at v(nb)),
* copy of core 1's R at v(e1)
XM1A m1a vbpa vdda vdda sg13_hv_pmos w=10u l=1u ng=1
VI1A m1a m1ae 0
EI1A m1ae 0 vbpa 0 1
XM2A m2a nba 0 0 sg13_hv_nmos w=2u l=2u ng=1
VI2A m2ae m2a 0
EI2A m2ae 0 nba 0 1
ERA ra0 0 xa.e1 0 1
VRA ra0 ra1 0
XRA1 ra1 ram 0 rhigh w=1u l=1.71u b=0
XRA2 ram 0 0 rhigh w=1u l=1.71u b=0

* ---- loads of copy B ----
XFB1 vbpb fb1 vdda_b rhigh w=1u l=84.4u
XFB2 fb1 fb2 vdda_b rhigh w=1u l=84.4u
XFB3 fb2 fb3 vdda_b rhigh w=1u l=84.4u
XFB4 fb3 fb4 vdda_b rhigh w=1u l=84.4u
XFB5 fb4 fb5 vdda_b rhigh w=1u l=84.4u
XFB6 fb5 fb6 vdda_b rhigh w=1u l=84.4u
XFB7 fb6 fb7 vdda_b rhigh w=1u l=84.4u
XFB8 fb7 vbpfb vdda_b rhigh w=1u l=84.4u
XCFB vdda_b vbpfb cap_cmim w=36.3u l=36.3u
XBYB vbpfb rstbb vbpb vdda_b sg13_hv_pmos w=10u l=0.45u
XBNB vbpfb rstb_ vbpb 0 sg13_hv_nmos w=20u l=0.45u
XMPB xb vbpfb vdda_b vdda_b sg13_hv_pmos w=250u l=1u ng=25
RXB xb 0 1k
XMCB xb vcascb scb 0 sg13_hv_nmos w=100u l=0.45u ng=10
RSCB scb 0 1k
XNB1 xb nbb 0 0 sg13_hv_nmos w=2u l=2u
XNB2 xb nbb 0 0 sg13_hv_nmos w=2u l=2u
XNB3 xb nbb 0 0 sg13_hv_nmos w=2u l=2u
XNB4 xb nbblrb 0 0 sg13_hv_nmos w=2u l=2u
XNB5 xb nbblrb 0 0 sg13_hv_nmos w=2u l=2u
XNB6 xb nbblrb 0 0 sg13_hv_nmos w=2u l=2u
XNB7 xb nboutb 0 0 sg13_hv_nmos w=2u l=2u
XNB8 xb nboutb 0 0 sg13_hv_nmos w=2u l=2u
XNB9 xb nboutb 0 0 sg13_hv_nmos w=2u l=2u
XM1B m1b vbpb vdda_b vdda_b sg13_hv_pmos w=10u l=1u ng=1
VI1B m1b m1be 0
EI1B m1be 0 vbpb 0 1
ERB rb0 0 xb.e1 0 1
VRB rb0 rb1 0
XRB1 rb1 rbm 0 rhigh w=1u l=1.71u b=0
XRB2 rbm 0 0 rhigh w=1u l=1.71u b=0

.control
save v(vbpa) v(vcasca) v(nba) v(nbblra) v(nbouta) v(vbpb) v(xa.e1) v(xa.vb1) v(xa.c1) v(xa.e2)
+ v(xa.vb2) v(xa.c2) v(xb.e1) v(xb.vb1) v(xb.c1) v(xb.e2) v(xb.vb2) v(xb.c2) v(vdda_b0)
+ v(tk) v(vdda) i(VXPA) v(xa.pd) i(VI1A) i(VI2A) i(VRA) i(VI1B) i(VRB) i(VMA) i(VMD) i(VMB) v(rsta) v(gatea)
tran 2n 6u
* parked-state check at 1.95 us: a failed operating point turns into a transient one and can leave
* the latches in any state; the parked copy must be parked (vbp at VDDA, pd and rst high, gate low,
* nb and vcasc at VSS)
let kp = 0
while time[kp] lt 1.95u
  let kp = kp + 1
end
let opok = (abs(v(vbpa)[kp] - v(vdda)[kp]) lt 0.01) * (v(xa.pd)[kp] gt 0.9 * v(vdda)[kp])
let opok = opok * (v(rsta)[kp] gt 0.9 * v(vdda)[kp]) * (v(gatea)[kp] lt 0.1 * v(vdda)[kp])
let opok = opok * (v(nba)[kp] lt 0.01) * (v(vcasca)[kp] lt 0.01)
* physics check: dVBE = Vbe(1x) - Vbe(8x) against VT ln(8) at the run's temperature
let vt = 1.380649e-23 * v(tk)[0] / 1.602177e-19
let ptat = vt * ln(8)
let last = length(time) - 1
* copy A: wake-up from power-down
let dvbea = v(xa.vb1) - (v(xa.vb1) - v(xa.e1))
let ra = dvbea[last] / i(VRA)[last]
let ia = i(VI1A)
let iexpa = dvbea[last] / ra
let ratioa = ia[last] / iexpa
let dvbe_ptat = dvbea[last] / ptat
let erra = abs(ia / iexpa - 1)
* settling time: the last time point outside the band, found backwards (no failing measure)
let k = last
while k gt 0
  if erra[k] gt 0.01
    break
  end
  let k = k - 1
end
let tsa = time[k]
let k = last
while k gt 0
  if abs(ia[k] / ia[last] - 1) gt 0.001
    break
  end
  let k = k - 1
end
let tsa01 = time[k]
* the charge amplifier's mirror current (behind its filter and bypass): for information
let icsa = i(VXPA)
let k = last
while k gt 0
  if abs(icsa[k] / icsa[last] - 1) gt 0.01
    break
  end
  let k = k - 1
end
let tsc = time[k]
* copy B: VDDA ramp from zero
let dvbeb = v(xb.vb1) - (v(xb.vb1) - v(xb.e1))
let rb = dvbeb[last] / i(VRB)[last]
let ib = i(VI1B)
let iexpb = dvbeb[last] / rb
let ratiob = ib[last] / iexpb
let dvbe_ptatb = dvbeb[last] / ptat
let errb = abs(ib / iexpb - 1)
let k = last
while k gt 0
  if errb[k] gt 0.01
    break
  end
  let k = k - 1
end
let tsb = time[k]
* currents and levels
meas tran ipd avg i(VMA) from=1.0u to=1.95u
meas tran iddpd avg i(VMD) from=1.0u to=1.95u
meas tran ion avg i(VMA) from=5.5u to=6u
meas tran vcasc_max max v(vcasca) from=1.9u to=6u
let vcea1 = v(xa.c1) - v(xa.e1)
let vcea2 = v(xa.c2) - v(xa.e2)
let vceb1 = v(xb.c1) - v(xb.e1)
let vceb2 = v(xb.c2) - v(xb.e2)
meas tran vce1a max vcea1
meas tran vce2a max vcea2
meas tran vce1b max vceb1
meas tran vce2b max vceb2
let i1_ua = ia[last] * 1e6
let i2_ua = i(VI2A)[last] * 1e6
let vbp_v = v(vbpa)[last]
let vcasc_v = v(vcasca)[last]
let nb_v = v(nba)[last]
let pd_ua = ipd * 1e6
let pd_vddd_ua = iddpd * 1e6
let on_ua = ion * 1e6
let ratio = ratioa
let ratio_ramp = ratiob
let vce_max_v = vce1a
if vce2a gt vce_max_v
  let vce_max_v = vce2a
end
if vce1b gt vce_max_v
  let vce_max_v = vce1b
end
if vce2b gt vce_max_v
  let vce_max_v = vce2b
end
print opok i1_ua i2_ua vbp_v vcasc_v nb_v ratio ratio_ramp dvbe_ptat pd_ua pd_vddd_ua on_ua
print vcasc_max vce_max_v
* judged figures: only for a live core whose current agrees with dVBE/R
let gooda = opok * (dvbe_ptat gt 0.8) * (dvbe_ptat lt 1.2) * (ratioa gt 0.7) * (ratioa lt 1.3) * (erra[last] lt 0.01) * (tsa gt 2u)
let goodb = opok * (dvbe_ptatb gt 0.8) * (dvbe_ptatb lt 1.2) * (ratiob gt 0.7) * (ratiob lt 1.3) * (errb[last] lt 0.01) * (tsb gt 0.5u)
if gooda gt 0.5
  let settle_us = (tsa - 2u) * 1e6
  print settle_us
  let settle01_us = (tsa01 - 2u) * 1e6
  let settle_csa_us = (tsc - 2u) * 1e6
  print settle01_us settle_csa_us
end
if goodb gt 0.5
  let settle_ramp_us = (tsb - 0.5u) * 1e6
  print settle_ramp_us
end
.endc
.end
