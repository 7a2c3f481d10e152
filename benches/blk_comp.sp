* comparator block bench: the comparator alone, fed as the shaper feeds it (each input through
* 1 kOhm at the shaper's output common mode) against a 100 mV threshold at 1.0 V from a DAC-like
* source, output into the fixture's receiver (8 kOhm to VDDD, 1 pF). The signal ramps 50 -> 150 ->
* 50 mV at 10 mV/us (the delay of about 15 ns is 0.15 mV there). Prints the rising trip (trip_mv)
* and the hysteresis (hyst_mv, trip less release). Then a step of the signal from 50 to 140 mV
* (1 ns edge; 40 mV over the threshold) from the settled, released state: delay_40mv_ns, from the
* middle of the edge to the output's fall through VDDD/2.
.include circuits/comparator.spice

VA vdda 0 {vdd}
VD vddd 0 {vddd}
* bias: diode-connected units fed a PTAT 5 uA, as the bias block does
Bnb 0 nb I=5u*(temper+273.15)/300.15
Xnb nb nb 0 0 sg13_hv_nmos w=2u l=2u ng=1
Bnbo 0 nbo I=5u*(temper+273.15)/300.15
Xnbo nbo nbo 0 0 sg13_hv_nmos w=2u l=2u ng=1
* threshold 100 mV at 1.0 V, 10 kOhm and 2 pF a side
Vtp vtp0 0 1.05
Rtp vtp0 vthp 10k
Ctp vthp 0 2p
Vtn vtn0 0 0.95
Rtn vtn0 vthn 10k
Ctn vthn 0 2p
* signal at the shaper's output common mode VDDA - 0.8 V x T/300.15 K
Vvs vs 0 PWL(0 0.05 0.5u 0.05 10.5u 0.15 11u 0.15 21u 0.05)
Bsp sp0 0 V={vdd}-0.8*(temper+273.15)/300.15+v(vs)/2
Bsn sn0 0 V={vdd}-0.8*(temper+273.15)/300.15-v(vs)/2
Rsp sp0 sp 1k
Rsn sn0 sn 1k
Vg gate 0 {vdd}
Rpu vddd out 8k
Cpu out 0 1p
XDUT sp sn vthp vthn gate out nb nbo vdda 0 0 comparator
.control
set noaskquit
save v(out) v(vs) v(vddd)
tran 10n 21u
let vh = v(vddd)[0]/2
* the signal at the output's first fall (the trip) and its rise after it (benches/meas/trip.ctl)
let mwave = v(out)
let msig = v(vs)
let mlevel = vh
.include benches/meas/trip.ctl
let trip_mv = mtrip_mv
let hyst_mv = mhyst_mv
echo "trip_mv = $&trip_mv"
echo "hyst_mv = $&hyst_mv"
* the 40 mV overdrive step at 1 us
alter @Vvs[pwl] = [ 0 0.05 1u 0.05 1.001u 0.14 ]
tran 0.1n 1.5u
let vh = v(vddd)[0]/2
* from the middle of the edge to the output's fall (benches/meas/delay.ctl)
let mwave = v(out)
let mlevel = vh
let mfrom = 1u
let mtedge = 1.0005u
.include benches/meas/delay.ctl
let delay_40mv_ns = mdelay_ns
echo "delay_40mv_ns = $&delay_40mv_ns"
.endc
.end
