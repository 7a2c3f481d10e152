* goosefe benches: the settled channel of the wake-up benches (wake, wakefunc), included after
* benches/fixture.inc. xrep is a second copy of the channel, awake from the operating point on
* (static controls, comparator held off by a 0.5 V threshold and the mask), so its operating point
* is the settled state itself; 2 fC nominal at 50 ns. Ideal sample-and-hold elements of the bench
* keep its baseline (bsr), its peak (pkr) and its measured charge (qr, in fC), and set the
* threshold of the fixture's channel xch (node thsrc) to 0.7 fC x xrep's gain from about 0.1 us on.
* xrep, with the fixture's detector and calibration input
xrep inr calr vthpr vthnr outr hi_r lo_r lo_r hi_r okr vddd vdda 0 0 channel
vhir hi_r 0 {vddd}
vlor lo_r 0 0
cdetr inr 0 14p
idetr 0 inr 10n
vcalr calsrcr 0 pwl(0 0 50n 0 51n 20m)
rcalr calsrcr calmr 50
vqr calmr calr 0
vthpr vthpr 0 {thcm + 0.25}
vthnr vthnr 0 {thcm - 0.25}
routr vddd outr 10k
coutr outr 0 1p
* baseline: tracks sp - sn (1 ns) until 45 ns, then holds
bbsr 0 bsr i = (time < 45n) ? 1m*(v(xrep.sp) - v(xrep.sn) - v(bsr)) : 0
cbsr bsr 0 1p
rbsr bsr 0 1T
* peak: tracks until 45 ns, then follows only upward (1 ns) and holds (1 TOhm: 1 s of droop)
bpkr 0 pkr i = ((time < 45n) || (v(xrep.sp) - v(xrep.sn) > v(pkr))) ? 1m*(v(xrep.sp) - v(xrep.sn) - v(pkr)) : 0
cpkr pkr 0 1p
rpkr pkr 0 1T
* charge: integral of i(vqr), in fC (1 pF, x 1000); cleared until 40 ns
bqr 0 qr i = 1k*i(vqr) - ((time < 40n) ? 1m*v(qr) : 0)
cqr qr 0 1p
rqr qr 0 1T
* the threshold of xch: 0.7 fC x gain (V/fC)
bth thsrc 0 v = 0.7*(v(pkr) - v(bsr))/max(abs(v(qr)), 0.1)
