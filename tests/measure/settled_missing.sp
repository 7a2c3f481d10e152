* test of benches/meas/settled.ctl: a missing input (no gain) must be refused: an error and no figure.
v1 a 0 1
r1 a 0 1k
.control
op
let mqfc = 2.0
let mbase = 0.001
.include ../../benches/meas/settled.ctl
echo "settled_missing = 1"
.endc
.end
