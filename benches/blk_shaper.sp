* shaper block bench: the shaper alone, awake, fed as the CSA feeds it and loaded as the comparator
* loads it. Source: the CSA's output x (1.07 V) through the pole-zero network (Cd = 100 fF, Rpz =
* 1 MOhm, as drawn in the CSA cell) into si; a 20 mV fall at x is a 2 fC charge (the CSA inverts).
* Load: each output into the comparator's 60 fF input capacitor plus about 20 fF of gate and wire.
* Prints the peaking time of sp - sn from the step (tpeak_ns) and the peak per fC (gain_mv_fc).
.include circuits/shaper.spice

VA vdda 0 {vdd}
* bias: diode-connected w=2u l=2u units at a PTAT 5 uA, as the bias block gives nb and nb_blr
Bnb 0 nb I=5u*(temper+273.15)/300.15
Xnb nb nb 0 0 sg13_hv_nmos w=2u l=2u ng=1
Bnbb 0 nbb I=5u*(temper+273.15)/300.15
Xnbb nbb nbb 0 0 sg13_hv_nmos w=2u l=2u ng=1
* awake: reset and the servo's fast window off
Vrst rst 0 0
Vbf blr_fast 0 0
Vbfb blr_fastb 0 {vdd}
* source: x with a 20 mV fall at 0.2 us (1 ns edge) through Cd || Rpz
Vx x 0 pwl(0 1.07 0.2u 1.07 0.201u 1.05)
cpz x si 100f
rpz x si 1meg
* load
csp sp vdda 80f
csn sn vdda 80f
Xdut si sp sn nb nbb rst blr_fast blr_fastb vdda 0 shaper
.control
set noaskquit
op
tran 0.1n 0.8u 0 0.1n
* baseline, peak and peaking time from the middle of the edge, peak per fC for 2 fC
* (benches/meas/peak.ctl)
let mwave = v(sp) - v(sn)
let mbfrom = 0.1u
let mbto = 0.2u
let mpfrom = 0.2u
let mpto = 0.7u
let mtstep = 0.2005u
let mqfc = 2
.include benches/meas/peak.ctl
let tpeak_ns = mtpeak_ns
let gain_mv_fc = mgain_mv_fc
echo "tpeak_ns = $&tpeak_ns"
echo "gain_mv_fc = $&gain_mv_fc"
.endc
.end
