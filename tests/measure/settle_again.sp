* test of benches/meas/settle.ctl with its input missing after a good call: the earlier call's
* outputs and inner vectors must not stand in for the missing one; an error, and no figure
iw1 0 w1 exp(0 1 1u 100n 1 1)
rw1 w1 0 1
.control
tran 1n 3u 0 1n
let mref = 1
let mtol = 0.01
let mt0 = 1u
let mwave = v(w1)
.include ../../benches/meas/settle.ctl
let good_us = msettle * 1e6
echo "good_us = $&good_us"
unlet mwave
.include ../../benches/meas/settle.ctl
let settle_us = msettle * 1e6
echo "settle_us = $&settle_us"
echo "ratio = $&mratio"
echo "ok = $&mok"
.endc
.end
