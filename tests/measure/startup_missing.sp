* test of benches/meas/parked.ctl, core.ctl and later.ctl with an input missing, each after a good call
* (whose outputs must not be left standing): bias_ok missing for the parked check, the ideal current
* missing for the core, the second time missing for the later of two: each must give an error, and
* no figure
vva vdda 0 1.5
vbp vbp 0 1.495
vpd pd 0 1.5
vc1 c1 0 pwl(0 0 1u 0 1.5u 10.8)
.control
tran 1n 2.5u 0 1n
let mvbp = v(vbp)
let mpd = v(pd)
let mrst = v(pd)
let mgate = 0 * v(pd)
let mnb = 0 * v(pd)
let mvcasc = 0 * v(pd)
let mflag = 0 * v(pd)
let mva = v(vdda)[0]
let mvh = 0.6
let mtpark = 0.95u
.include ../../benches/meas/parked.ctl
echo "good_parked = $&mparked"
unlet mflag
.include ../../benches/meas/parked.ctl
echo "parked = $&mparked"
let mptat = 10
let mok = 1
let mwave = v(c1)
.include ../../benches/meas/core.ctl
echo "good_core_ok = $&mcok"
unlet mptat
.include ../../benches/meas/core.ctl
echo "core_ok = $&mcok"
echo "core_ratio = $&mcratio"
let ma = 3
let mb = 1
.include ../../benches/meas/later.ctl
echo "good_later = $&mlater"
unlet mb
.include ../../benches/meas/later.ctl
echo "later = $&mlater"
.endc
.end
