* test of benches/meas/pm.ctl with bad inputs, each after a good call (whose outputs must not be left
* standing): T of the wrong sign (-T of pm.sp's A: +51.8 deg at the crossing, a margin of 231.8 deg
* read as such), T = 0 (a loop that did not open: no crossing), and T missing; each must give an
* error, and no margin
vs in 0 dc 0 ac 1
r1 in 0 1k
.control
ac dec 40 10 1g
let s = j(2 * pi * real(frequency))
let mpkfrom = 10
let mpkto = 1e9
let wu = 2 * pi * 1e6
let mt = (wu / s) / (1 + s / wu)
.include ../../benches/meas/pm.ctl
echo "good = $&mpm"
let mt = -(wu / s) / (1 + s / wu)
.include ../../benches/meas/pm.ctl
echo "sign = $&mpm"
let mt = (wu / s) / (1 + s / wu)
.include ../../benches/meas/pm.ctl
let mt = 0 * s
.include ../../benches/meas/pm.ctl
echo "zero = $&mpm"
echo "zero_fc = $&mfc"
let mt = (wu / s) / (1 + s / wu)
.include ../../benches/meas/pm.ctl
unlet mt
.include ../../benches/meas/pm.ctl
echo "missing = $&mpm"
echo "missing_peak = $&mpeakdb"
.endc
.end
