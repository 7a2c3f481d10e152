* test of benches/meas/settled.ctl: the transient fallback's state (charge -0.59 fC, baseline
* -1.04 V, as read in a mismatch sample at ss_cold) must be refused: an error and no figure.
v1 a 0 1
r1 a 0 1k
.control
op
let mqfc = -0.59
let mbase = -1.04
let mgain = 0.0007
.include ../../benches/meas/settled.ctl
echo "settled_rail = 1"
.endc
.end
