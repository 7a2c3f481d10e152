* goosefe noise bench: ENC at 14 pF from .noise at sp - sn over the peak per electron of a 2 fC
* transient in the same deck; Rf's share from the kit resistor's own noise against 4kT/R.
* (ngspice's devices are silent in transient; .noise is a small-signal estimate at the awake
* operating point, with the servo's integrator in its steady state.)
.include benches/fixture.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
vbe ben 0 {vddd}
vrs rs 0 0
vbf bf 0 0
vmk mk 0 0
vth thsrc 0 0.5
vcal calsrc 0 dc 0 ac 0 pwl(0 0 0.2u 0 0.201u 20m)
* a test current into the input for Rf's transfer (0 at DC and in the transient)
iin 0 in dc 0 ac 0
* a free copy of Rf (the CSA's 8 rhigh units) to read the kit resistor's noise against 4kT/R
irf 0 rfa dc 0 ac 0
xu1 rfa u1 0 rhigh w=0.5u l=38.5u
xu2 u1 u2 0 rhigh w=0.5u l=38.5u
xu3 u2 u3 0 rhigh w=0.5u l=38.5u
xu4 u3 u4 0 rhigh w=0.5u l=38.5u
xu5 u4 u5 0 rhigh w=0.5u l=38.5u
xu6 u5 u6 0 rhigh w=0.5u l=38.5u
xu7 u6 u7 0 rhigh w=0.5u l=38.5u
xu8 u7 rfb 0 rhigh w=0.5u l=38.5u
vrfb rfb 0 dc 0
* the run's temperature, in Celsius, as a node voltage
btemp tnode 0 v = temper
.control
set noaskquit
let kb = 1.380649e-23
let qe = 1.602177e-19
* kit Rf value at this corner, from a 1 uA test
alter irf dc = 1u
op
let rf = v(rfa) / 1u
let tk = v(tnode) + 273.15
alter irf dc = 0
* gain in volts per electron from a 2 fC transient (charge from the meter)
* 0.1 ns steps: at 0.25 ns the charge meter reads 1.3 % low (tests/measure/charge.sp)
tran 0.1n 0.6u 0 0.1n
let vd = v(xch.sp) - v(xch.sn)
let iq = i(vq)
meas tran qm integ iq from=0.19u to=0.6u
meas tran b0 avg vd from=0.1u to=0.199u
meas tran pk max vd from=0.2u to=0.5u
let v_per_e = (pk - b0) / (abs(qm) / qe)
* total output noise at sp - sn
noise v(xch.sp, xch.sn) vcal dec 20 1k 1g
setplot noise2
let enc_e = onoise_total / tran1.v_per_e
echo "enc_e = $&enc_e"
* Rf's share: 4kT/Rf at the input times the transfer from an input current to sp - sn
alter iin ac = 1
ac dec 20 1k 1g
let z2 = mag(v(xch.sp) - v(xch.sn))^2
let f = frequency
let n = length(f)
let s = 0
let k = 0
while k < n - 1
  let s = s + 0.5 * (z2[k] + z2[k+1]) * (real(f[k+1]) - real(f[k]))
  let k = k + 1
end
let enc_rf_e = sqrt(4 * kb * op1.tk * s / op1.rf) / tran1.v_per_e
alter iin ac = 0
* the kit resistor's own noise density at 10 kHz against sqrt(4kTR) at the run's temperature
echo "enc_rf_e = $&enc_rf_e"
alter irf ac = 1
noise v(rfa) irf lin 1 10k 10k
setplot noise3
let rf_vs_4ktr = onoise_spectrum / sqrt(4 * kb * op1.tk * op1.rf)
echo "rf_vs_4ktr = $&rf_vs_4ktr"
.endc
.end
