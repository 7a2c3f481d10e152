* test of benches/meas/enc.ctl: the ENC from a known step and the .noise of a known circuit
* The output noise: 1 MOhm into 1 pF, ngspice's own .noise integrated from 1 Hz to 10 GHz
* (onoise_total, V rms): sqrt(kT/C) at 27 C, 64.37 uV (the band holds all but 1e-5 of kT/C).
* A: 2 fC, baseline 10 mV, peak 310 mV: 0.3 V over 12483.0 electrons, 24.033 uV per electron:
*    ENC 2.678 e (the square of the noise reads 1.7e-4 e, the noise of 4kT/C 5.357 e).
* B: the same with 4 fC: half the gain, twice the ENC, 5.356 e.
vs in 0 dc 0 ac 1
r1 in c 1meg
c1 c 0 1p
.control
noise v(c) vs dec 20 1 10g
setplot noise2
let mnoise = onoise_total
let mqfc = 2
let mbase = 0.01
let mpeak = 0.31
.include ../../benches/meas/enc.ctl
let vpe_uv = mvpe * 1e6
echo "a_vpe_uv = $&vpe_uv"
echo "a_enc_e = $&menc"
let mqfc = 4
.include ../../benches/meas/enc.ctl
echo "b_enc_e = $&menc"
.endc
.end
