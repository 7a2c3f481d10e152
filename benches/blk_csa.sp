* csa block bench: the charge amplifier alone, on its 14 pF detector, biased as the bias block biases
* it, loaded at si as the shaper's common-base input loads it. Prints the charge that reaches the
* shaper's input for a charge at the detector (q_ratio): the CSA's charge gain times Rf/Rpz, since
* the pole-zero passes Cd x dx + (1/Rpz) x integral of x = Q Rf/Rpz (Cd = Cf); so the ratio shows
* both the loop's charge loss and the match of the Rf and Rpz units. The CSA inverts: a positive
* charge into the detector draws charge out of si, so the ratio is -Q(si)/Q(in), near +1.
.include circuits/csa.spice

VA vdda 0 {vdd}
* bias: the PMOS reference unit (w=10u l=1u) at 10 uA PTAT gives vbp (load 5 units, bleed 20); the
* cascode gate is a replica Vgs (w=4u l=0.45u at 10 uA) plus a PTAT 0.5 V, as in the bias block
Xref vbp vbp vdda vdda sg13_hv_pmos w=10u l=1u ng=1
Bref vbp 0 I=10u*(temper+273.15)/300.15
Xrep nr nr 0 0 sg13_hv_nmos w=4u l=0.45u ng=1
Brep vdda nr I=10u*(temper+273.15)/300.15
Bcas vcasc 0 V=v(nr) + 0.5*(temper+273.15)/300.15
* awake: reset and the servo's fast window off
Vrst rst 0 0
Vrstb rstb 0 {vdd}
Vbf blr_fast 0 0
Vbfb blr_fastb 0 {vdd}
* detector: 14 pF strip, 10 nA leakage; calibration: 50 ohm generator, 0 V charge meter
cdet in 0 14p
idet 0 in 10n
Vcal calsrc 0 pwl(0 0 1u 0 1.001u 20m)
rcal calsrc calm 50
vq calm cal 0
* the shaper's input as load: the common-base emitter, about 16 kOhm at 0.58 V, with 0.2 pF;
* vsi meters the current into it
csi si 0 0.2p
vsi si sil 0
rsi sil sib 16k
Vsib sib 0 0.58
Xdut in cal x si rst rstb vbp vcasc blr_fast blr_fastb vdda 0 csa
.nodeset v(x)=1.1 v(in)=0.8
.control
set noaskquit
op
let x_dc_v = v(x)
echo "x_dc_v = $&x_dc_v"
set xdc = "$&x_dc_v"
tran 0.1n 3u 0 0.1n
* charge injected (meter) and charge delivered into the shaper's input, each less its baseline
* (benches/meas/qratio.ctl)
let mcin = i(vq)
let mcout = i(vsi)
let mbfrom = 0.5u
let mqfrom = 0.99u
let mqto = 2.99u
.include benches/meas/qratio.ctl
let q_ratio = mratio
let qin_fc = mqin_fc
* x's larger excursion from its DC value per fC (benches/meas/swing.ctl)
let mwave = v(x)
let mxdc = $xdc
let mxfrom = 1u
let mxto = 1.5u
let mqfc = qin_fc
.include benches/meas/swing.ctl
let x_step_mv_fc = mstep_mv_fc
echo "qin_fc = $&qin_fc"
echo "q_ratio = $&q_ratio"
echo "x_step_mv_fc = $&x_step_mv_fc"
.endc
.end
