* test of benches/meas/falls.ctl with its input missing: it must stop with an error, no figure
vout out 0 1.2
rout out 0 1k
.control
tran 1n 1u 0 10n
let mlevel = 0.6
let mfrom = 0
let mto = 1u
.include ../../benches/meas/falls.ctl
echo "falls = $&mfalls"
.endc
.end
