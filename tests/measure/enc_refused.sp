* test of benches/meas/enc.ctl with bad inputs, each after a good call (whose outputs must not be left
* standing): a charge of the wrong sign (-2 fC), a negative-going pulse (peak below the baseline),
* and the noise missing: each must give an error, and no ENC
vs in 0 dc 0 ac 1
r1 in c 1meg
c1 c 0 1p
.control
noise v(c) vs dec 20 1 10g
setplot noise2
let mnoise = onoise_total
let mqfc = 2
let mbase = 0.01
let mpeak = 0.31
.include ../../benches/meas/enc.ctl
echo "good = $&menc"
let mqfc = -2
.include ../../benches/meas/enc.ctl
echo "sign = $&menc"
let mqfc = 2
.include ../../benches/meas/enc.ctl
let mpeak = -0.29
.include ../../benches/meas/enc.ctl
echo "falling = $&menc"
let mpeak = 0.31
.include ../../benches/meas/enc.ctl
unlet mnoise
.include ../../benches/meas/enc.ctl
echo "missing = $&menc"
.endc
.end
