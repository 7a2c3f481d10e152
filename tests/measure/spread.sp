* test of benches/meas/spread.ctl: unequal values in both orders give the same spread (15)
v1 a 0 1
r1 a 0 1k
.control
op
let mvals = vector(4)
let mvals[0] = 5
let mvals[1] = 20
let mvals[2] = 10
let mvals[3] = 7
.include ../../benches/meas/spread.ctl
echo "spread_up = $&mspread"
let mvals[0] = 20
let mvals[1] = 5
let mvals[2] = 7
let mvals[3] = 10
.include ../../benches/meas/spread.ctl
echo "spread_down = $&mspread"
.endc
.end
