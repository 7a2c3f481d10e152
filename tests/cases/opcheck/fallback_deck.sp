* test deck for benches/meas/opcheck.sh: a deck whose operating point is known to fail: Newton
* iteration, gmin stepping and source stepping all switched off, so a diode biased through a
* resistor gets its operating point only from ngspice's transient fallback. The deck then prints a
* figure from that point, as a bench would; the guard must refuse the run.
.option noopiter gminsteps=0 srcsteps=0
v1 vp 0 1.8
r1 vp a 10k
d1 a 0 dmod
.model dmod d is=1e-14
.control
op
let va = v(a)
echo "va = $&va"
.endc
.end
