* test of benches/meas/settled.ctl: a baseline 50 mV off with a sound charge and gain (charge 2.0 fC, baseline
* -0.05 V) must be refused: an error and no figure.
v1 a 0 1
r1 a 0 1k
.control
op
let mqfc = 2.0
let mbase = -0.05
let mgain = 0.15
.include ../../benches/meas/settled.ctl
echo "settled_base = 1"
.endc
.end
