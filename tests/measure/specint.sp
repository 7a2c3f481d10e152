* test of benches/meas/specint.ctl on spectra with known integrals
* A: a flat density over the whole band: 4e-18 V^2/Hz from 1 kHz to 1 GHz integrates to
*    4e-18 x (1e9 - 1e3) V^2 exactly (a straight line is the trapezoid rule's exact case).
* B: a one-pole density S0 / (1 + (f/fc)^2), fc = 1 MHz, over the same band: S0 fc (atan(1000) -
*    atan(0.001)); at 20 points a decade the trapezoid reads 0.22 % high.
* C: the output noise of 1 MOhm into 1 pF (ngspice's own .noise densities, squared), from 1 Hz to
*    10 GHz: kT/C (the band holds all but 1e-5 of it), at 27 C 4.14e-9 V^2 (64 uV rms).
vs in 0 dc 0 ac 1
r1 in c 1meg
c1 c 0 1p
.control
ac dec 20 1k 1g
let mfreq = frequency
let mpsd = 4e-18 + 0 * real(frequency)
.include ../../benches/meas/specint.ctl
let flat_ratio = mpower / (4e-18 * (1e9 - 1e3))
echo "flat_ratio = $&flat_ratio"
let mpsd = 1 / (1 + (real(frequency) / 1e6)^2)
.include ../../benches/meas/specint.ctl
let onepole_ratio = mpower / (1e6 * (atan(1000) - atan(0.001)))
echo "onepole_ratio = $&onepole_ratio"
noise v(c) vs dec 20 1 10g
setplot noise1
let mfreq = frequency
let mpsd = onoise_spectrum^2
.include ../../benches/meas/specint.ctl
let ktc_ratio = mpower / (1.380649e-23 * 300.15 / 1p)
echo "ktc_ratio = $&ktc_ratio"
.endc
.end
