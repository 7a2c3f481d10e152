* test of benches/meas/settled.ctl: a charge read twice too large (4.0 fC for the 2 fC step, with a
* sound baseline and gain) must be refused: an error and no figure.
v1 a 0 1
r1 a 0 1k
.control
op
let mqfc = 4.0
let mbase = 0.001
let mgain = 0.15
.include ../../benches/meas/settled.ctl
echo "settled_double = 1"
.endc
.end
