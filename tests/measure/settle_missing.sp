* test of benches/meas/settle.ctl with its input missing: it must stop with an error, no figure
vw w 0 1
rw w 0 1k
.control
tran 1n 1u 0 10n
let mref = 1
let mtol = 0.01
let mt0 = 0
.include ../../benches/meas/settle.ctl
let settle_us = msettle * 1e6
echo "settle_us = $&settle_us"
.endc
.end
