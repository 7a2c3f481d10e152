* goosefe bias start-up bench: each PTAT core judged against VT ln(8) / R, in the whole channel
*
* Two channels (circuits/channel.spice), each with the fixture's detector, calibration input,
* threshold and output loads, so the bias block drives its real loads:
*   xch (the fixture's): VDDA and VDDD present from the start, bias_en low, so the operating point
*       is the parked channel; bias_en rises at ten = 1 us (wake-up from power-down).
*   xb: VDDD and bias_en high from the start, VDDA ramped from 0 to {vdd} between tr0 = 0.5 us and
*       tr1 = 1.5 us (start-up with the analog supply). Its operating point is solved at VDDA = 0.1 V
*       (at exactly 0 V the unpowered channel's operating point does not converge, every npn at zero
*       current), and VDDA falls to 0 in the first 10 ns and stays there until tr0.
* Reset, fast baseline and mask are held high throughout, as the sequencer holds them until the
* bias is good, so the CSA's load bias is on the bias through its filter's bypass.
*
* Physics: a core with an 8:1 emitter-area ratio and equal collector currents has VT ln(8) across
* its 8x side's base and emitter resistors, VT = k T / q at the run's temperature: I R + Vb, where
* Vb is the drop of the 8x bases' current on their base resistor (core 1's Rb; core 2 has none).
* R is that core's resistor, measured in the same run at the corner on a separate copy driven by a
* known test current near the core's own; Vb is read across Rb at the end of the same run. Each
* core is judged by (I + Vb / R) against VT ln(8) / R, that is by its dVBE as R and Rb carry it: the
* npn's departures from the ideal dVBE below then weigh as much in core 1 as in a plain core
* (judged by I alone, core 1 read 1.06 to 1.10, its R carrying 60 % of the dVBE).
* The core current is read on a copy of the core's reference PMOS (same W/L, gate on the core's
* gate, drain held at it through an ideal follower: the current every mirror of that core copies).
* ratio = (final current + Vb / R) / (VT ln(8) / R). The kit's npn departs from the ideal: its emission
* coefficient nf is 1.018 at 27 C (VBIC, tnf 1.5e-4 / K: 1.011 at -20 C, 1.025 at 70 C), the 1x
* diode also carries both base currents (2 / beta, -0.3 % on ratio for beta near 300), the two PMOS
* of a core sit at Vds differing by about 0.15 V (about +0.7 %) and the reverse Early voltage (VER
* 5.3 V) acts on the 54 mV Vbe difference (about +0.5 %): ratio 1.01 to 1.04 for a correct core (as
* run: 1.013 to 1.041). A band of 0.9-1.1 holds that with margin and catches a wrong resistor unit
* count or mirror ratio (25 % and more); a core outside it in either case, or the parked state
* wrong, gives no settle figure.
* settle_us: from bias_en to the later of the two cores' last entry within 1 % of its final current
* (the row's definition; a 1 % band around VT ln(8) / R itself is out of a correct core's reach,
* the npn's nf alone puts it 1 to 2.5 % above).
* ok_us: from bias_en to bias_ok (VDDD / 2); ok_settle_us: from bias_ok to the latest of the two
* cores and the CSA load bias (a copy of the load's PMOS unit on its filtered gate) within 0.1 %
* of their final values, which sets the sequencer's settling count. For the ramp: ok_ramp_us from
* the start of the ramp, settle_ramp_us (1 %, from the start of the ramp) and ok_settle_ramp_us.
.include benches/fixture.inc
* Sparse 1.3, not the project's KLU (signoff/goosefe.toml): with KLU its operating point met a singular matrix at tt (a rhigh unit's inner node)
.option sparse
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param ten=1u tr0=0.5u tr1=1.5u
* the run's temperature as a node, for VT
BTK tk 0 V=temper+273.15

* ---- xch: wake-up from power-down (fixture supplies, 1 ns edge on bias_en) ----
vbe ben 0 pwl(0 0 {ten} 0 {ten+1n} {vddd})
vrs rs 0 {vddd}
vbf bf 0 {vddd}
vmk mk 0 {vddd}
vth thsrc 0 0.5
vcal calsrc 0 0

* ---- xb: VDDA ramp from zero, VDDD and the controls high from the start ----
vddab vdda_b 0 pwl(0 0.1 10n 0 {tr0} 0 {tr1} {vdd})
xbbe ben_lb hib vddd 0 sg13g2_buf_1
xbrs rs_lb hib vddd 0 sg13g2_buf_1
xbbf bf_lb hib vddd 0 sg13g2_buf_1
xbmk mk_lb hib vddd 0 sg13g2_buf_1
vhib hib 0 {vddd}
xb inb calb vthpb vthnb outb ben_lb rs_lb bf_lb mk_lb okb vddd vdda_b 0 0 channel
cdetb inb 0 14p
idetb 0 inb 10n
rcalb calb 0 50
vthpb vthpb 0 {vdd - 0.55}
vthnb vthnb 0 {vdd - 1.05}
routb vddd outb 10k
coutb outb 0 1p

* ---- current meters: copies of each core's reference PMOS, gate and drain followed ideally ----
* core 1: XP1R (w=40u l=1u ng=4) on vbp; core 2: XP2R (w=5u l=2u) on vbp2; CSA load unit (w=10u
* l=1u) on the filtered load bias vbpf
eg1a g1a 0 xch.vbp 0 1
xm1a m1a g1a vdda vdda sg13_hv_pmos w=40u l=1u ng=4
vi1a m1a d1a 0
ed1a d1a 0 xch.vbp 0 1
eg2a g2a 0 xch.xbias.vbp2 0 1
xm2a m2a g2a vdda vdda sg13_hv_pmos w=5u l=2u ng=1
vi2a m2a d2a 0
ed2a d2a 0 xch.xbias.vbp2 0 1
egla gla 0 xch.xcsa.vbpf 0 1
xmla mla gla vdda vdda sg13_hv_pmos w=10u l=1u ng=1
vila mla dla 0
edla dla 0 xch.xcsa.vbpf 0 1
eg1b g1b 0 xb.vbp 0 1
xm1b m1b g1b vdda_b vdda_b sg13_hv_pmos w=40u l=1u ng=4
vi1b m1b d1b 0
ed1b d1b 0 xb.vbp 0 1
eg2b g2b 0 xb.xbias.vbp2 0 1
xm2b m2b g2b vdda_b vdda_b sg13_hv_pmos w=5u l=2u ng=1
vi2b m2b d2b 0
ed2b d2b 0 xb.xbias.vbp2 0 1

* ---- the cores' resistors, copies at the corner, with known test currents ----
* R1: 2 rhigh units (w=4u l=1.71u) in series, in parallel with 3, at 40 uA; R2: 4 rppd units
* (w=1u l=20.6u) at 2.5 uA
itr1 0 tr1 40u
xtr1a tr1 tr1m 0 rhigh w=4u l=1.71u b=0
xtr1b tr1m 0 0 rhigh w=4u l=1.71u b=0
xtr1c tr1 tr1n 0 rhigh w=4u l=1.71u b=0
xtr1d tr1n tr1o 0 rhigh w=4u l=1.71u b=0
xtr1e tr1o 0 0 rhigh w=4u l=1.71u b=0
itr2 0 tr2 2.5u
xtr2a tr2 tr2m1 0 rppd w=1u l=20.6u b=0
xtr2b tr2m1 tr2m2 0 rppd w=1u l=20.6u b=0
xtr2c tr2m2 tr2m3 0 rppd w=1u l=20.6u b=0
xtr2d tr2m3 0 0 rppd w=1u l=20.6u b=0

.control
set noaskquit
save tk vdda vddd tr1 tr2 bias_ok okb i(vi1a) i(vi2a) i(vila) i(vi1b) i(vi2b)
save xch.xbias.vb1 xch.xbias.vb1b xb.xbias.vb1 xb.xbias.vb1b
save xch.vbp xch.xbias.pd xch.rst xch.gate xch.nb xch.vcasc xch.xcsa.n1 xb.xcsa.n1
tran 2n 5u
let ten = 1u
let tr0 = 0.5u
let vh = v(vddd)[0] / 2
let last = length(time) - 1
* parked-state check at 0.95 us: a failed operating point turns into a transient one and can leave
* the latches in any state; the parked channel must be parked (vbp at VDDA, pd and rst high, gate
* low, nb and vcasc at VSS) and bias_ok low (benches/meas/parked.ctl)
let mvbp = v(xch.vbp)
let mpd = v(xch.xbias.pd)
let mrst = v(xch.rst)
let mgate = v(xch.gate)
let mnb = v(xch.nb)
let mvcasc = v(xch.vcasc)
let mflag = v(bias_ok)
let mtpark = 0.95u
let mva = v(vdda)[0]
let mvh = vh
.include benches/meas/parked.ctl
let opok = mparked
print opok
* the resistors at the corner, and the PTAT currents they give at the run's temperature
let r1_kohm = v(tr1)[last] / 40u / 1e3
let r2_kohm = v(tr2)[last] / 2.5u / 1e3
let mtk = v(tk)[0]
let mr = r1_kohm * 1e3
.include benches/meas/ptat.ctl
let iptat1 = mptat
let mr = r2_kohm * 1e3
.include benches/meas/ptat.ctl
let iptat2 = mptat
let iptat1_ua = iptat1 * 1e6
let iptat2_ua = iptat2 * 1e6
* core 1's base resistor drop at the end of the run, in each channel
let vb1_mv = (v(xch.xbias.vb1)[last] - v(xch.xbias.vb1b)[last]) * 1e3
let vb1r_mv = (v(xb.xbias.vb1)[last] - v(xb.xbias.vb1b)[last]) * 1e3
print r1_kohm r2_kohm vb1_mv vb1r_mv iptat1_ua iptat2_ua
* ---- wake-up (xch) ----
meas tran t_ok when v(bias_ok)=$&vh rise=1
let ok_us = (t_ok - ten) * 1e6
print ok_us
let mtol = 0.01
let mt0 = ten
let mwave = i(vi1a)
let mref = mwave[last]
.include benches/meas/settle.ctl
* the core against VT ln(8) / R (benches/meas/core.ctl)
let mptat = iptat1
let mwave = i(vi1a) + (v(xch.xbias.vb1) - v(xch.xbias.vb1b)) / (r1_kohm * 1e3)
.include benches/meas/core.ctl
let ratio1 = mcratio
let mwave = i(vi1a)
let ok1 = mcok
let i1_ua = mwave[last] * 1e6
if ok1 gt 0.5
  let set1_us = msettle * 1e6
  print set1_us
end
let mwave = i(vi2a)
let mref = mwave[last]
.include benches/meas/settle.ctl
let mptat = iptat2
.include benches/meas/core.ctl
let ratio2 = mcratio
let ok2 = mcok
let i2_ua = mwave[last] * 1e6
if ok2 gt 0.5
  let set2_us = msettle * 1e6
  print set2_us
end
print i1_ua i2_ua ratio1 ratio2
* from bias_ok to 0.1 % of the final values: core 1, core 2 and the CSA load bias
let mtol = 0.001
let mt0 = t_ok
let mwave = i(vi1a)
let mref = mwave[last]
.include benches/meas/settle.ctl
let s01_1 = msettle
let mwave = i(vi2a)
let mref = mwave[last]
.include benches/meas/settle.ctl
let s01_2 = msettle
let mwave = i(vila)
let mref = mwave[last]
.include benches/meas/settle.ctl
let s01_l = msettle
* the latest of the three (benches/meas/later.ctl)
let ma = s01_1
let mb = s01_2
.include benches/meas/later.ctl
let ma = mlater
let mb = s01_l
.include benches/meas/later.ctl
let ok_settle_us = mlater * 1e6
let ok_settle_c1_us = s01_1 * 1e6
let ok_settle_c2_us = s01_2 * 1e6
let ok_settle_load_us = s01_l * 1e6
print ok_settle_us ok_settle_c1_us ok_settle_c2_us ok_settle_load_us
* ---- start-up with the VDDA ramp (xb), from the start of the ramp ----
meas tran t_okb when v(okb)=$&vh rise=1
let ok_ramp_us = (t_okb - tr0) * 1e6
print ok_ramp_us
let mtol = 0.01
let mt0 = tr0
let mwave = i(vi1b)
let mref = mwave[last]
.include benches/meas/settle.ctl
let mptat = iptat1
let mwave = i(vi1b) + (v(xb.xbias.vb1) - v(xb.xbias.vb1b)) / (r1_kohm * 1e3)
.include benches/meas/core.ctl
let ratio1_ramp = mcratio
let mwave = i(vi1b)
let ok1r = mcok
let set1r = 0
if ok1r gt 0.5
  let set1r = msettle
end
let mwave = i(vi2b)
let mref = mwave[last]
.include benches/meas/settle.ctl
let mptat = iptat2
.include benches/meas/core.ctl
let ratio2_ramp = mcratio
let ok2r = mcok
let set2r = 0
if ok2r gt 0.5
  let set2r = msettle
end
print ratio1_ramp ratio2_ramp
* from bias_ok to both cores within 0.1 % of their final values, for the record (here the flag
* comes while VDDA is still ramping)
let mtol = 0.001
let mt0 = t_okb
let mwave = i(vi1b)
let mref = mwave[last]
.include benches/meas/settle.ctl
let s01r = msettle
let mwave = i(vi2b)
let mref = mwave[last]
.include benches/meas/settle.ctl
let ma = s01r
let mb = msettle
.include benches/meas/later.ctl
let ok_settle_ramp_us = mlater * 1e6
print ok_settle_ramp_us
if (ok1r * ok2r) gt 0.5
  let ma = set1r
  let mb = set2r
  .include benches/meas/later.ctl
  let settle_ramp_us = mlater * 1e6
  print settle_ramp_us
end
* the judged figure: the parked state right, and both cores within the band in both cases (a core
* that does not start with the supply ramp is a start-up failure too)
if (opok * ok1 * ok2 * ok1r * ok2r) gt 0.5
  let ma = set1_us
  let mb = set2_us
  .include benches/meas/later.ctl
  let settle_us = mlater
  print settle_us
end
* the input npn's highest Vce in both channels (emitter on VSS), for the record
meas tran vce_a max v(xch.xcsa.n1)
meas tran vce_b max v(xb.xcsa.n1)
print vce_a vce_b
.endc
.end
