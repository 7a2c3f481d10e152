* test of benches/meas/settled.ctl: the 2 fC step read with its sign swapped (-2.0 fC, gain
* -0.15 V/fC) must be refused: an error and no figure.
v1 a 0 1
r1 a 0 1k
.control
op
let mqfc = -2.0
let mbase = 0.001
let mgain = -0.15
.include ../../benches/meas/settled.ctl
echo "settled_sign = 1"
.endc
.end
