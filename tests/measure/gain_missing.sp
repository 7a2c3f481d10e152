* test of benches/meas/gain.ctl with an input missing, after a good call (whose outputs must not be
* left standing): without the output vector mwave it must stop with an error, and no figure
vi i 0 pwl(0 0 0.2u 0 0.201u 100n 0.22u 100n 0.221u 0)
ri i 0 1k
vo o 0 pwl(0 0.01 0.2u 0.01 0.235u 0.31 0.3u 0.01)
ro o 0 1k
.control
tran 0.1n 0.6u 0 0.1n
let mqfrom = 0.19u
let mqto = 0.6u
let mbfrom = 0.1u
let mbto = 0.199u
let mpfrom = 0.2u
let mpto = 0.5u
let mcur = v(i)
let mwave = v(o)
.include ../../benches/meas/gain.ctl
echo "good = $&mgain"
unlet mwave
.include ../../benches/meas/gain.ctl
echo "gain = $&mgain"
echo "peak = $&mpeak"
.endc
.end
