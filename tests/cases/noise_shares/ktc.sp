* noise_shares test: ngspice's own spectra (binary raw file) of Rf and Rpz loaded by 1 nF at x.
* Rf (two 1.5 kOhm segments, x to in) and Rpz (6 kOhm, x to si) in parallel from x to ground:
* 2 kOhm, so the noise at x is kT/C, Rf's part 2/3 and Rpz's 1/3 (their conductances), with the
* same spectrum. At v_per_e = 1 uV/e and 27 C: rf 1.6622 e, rpz 1.1753 e, total 2.0357 e.
.subckt csa in x si vss
r1 x mid 1.5k
r2 in mid 1.5k
r3 x si 6k
c1 x vss 1n
.ends csa
xcsa 0 x 0 0 csa
vx drive 0 dc 0 ac 1
rdrive drive x 1e15 noisy=0
.control
noise v(x) vx dec 20 1 10g 1
setplot noise1
write noise_spectra.raw
let v_per_e = 1e-6
let e_leak = 0
let enc_rf_e = 1.6622
print v_per_e e_leak enc_rf_e > noise_figures.txt
.endc
.end
