* test of benches/meas/falls.ctl with its input missing after a good call: the earlier call's
* outputs and inner vectors must not stand in for the missing one; an error, and no figure
vout out 0 pwl(0 1.2 1u 1.2 1.001u 0 1.5u 0 1.501u 1.2)
rout out 0 1k
.control
tran 1n 2u 0 10n
let mwave = v(out)
let mlevel = 0.6
let mfrom = 0
let mto = 2u
.include ../../benches/meas/falls.ctl
echo "good = $&mfalls"
unlet mwave
.include ../../benches/meas/falls.ctl
echo "falls = $&mfalls"
echo "tfall = $&mtfall"
.endc
.end
