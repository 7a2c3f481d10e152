* test of benches/meas/settle.ctl and benches/meas/ptat.ctl on signals with known answers
* ptat: T = 300.15 K, R = 5380 Ohm: VT = 25.865 mV, VT ln 8 = 53.784 mV, 9.9971 uA.
* w1: 0 until 1 us, then 9.9972 uA x (1 - exp(-(t - 1u)/100n)): 1 % reached 100n x ln(100) =
*     460.5 ns after 1 us, 0.1 % at 690.8 ns.
* w2: the same current with an overshoot: 1.05 x from 1.2 us to 1.6 us, then back at 1.0 x from
*     1.601 us: the first entry into the 1 % band is at 1.41 us, the last at 1.601 us, so the
*     answer is 0.601 us (a settle taken at the first entry reads 0.41 us).
* w3: settles at 0.97 x: never within 1 %, so no figure (w3_settle_us must not be printed).
vt tk 0 300.15
iw1 0 w1 exp(0 9.9972u 1u 100n 1 1)
rw1 w1 0 1
iw2 0 w2 pwl(0 0 1.2u 0 1.2001u 10.497u 1.6u 10.497u 1.601u 9.9972u)
rw2 w2 0 1
iw3 0 w3 pwl(0 0 1u 0 1.001u 9.697u)
rw3 w3 0 1
.control
tran 1n 3u 0 1n
let mtk = v(tk)[0]
let mr = 5380
.include ../../benches/meas/ptat.ctl
let ptat_ua = mptat * 1e6
echo "ptat_ua = $&ptat_ua"
let mref = mptat
let mtol = 0.01
let mt0 = 1u
let mwave = v(w1)
.include ../../benches/meas/settle.ctl
let w1_settle_us = msettle * 1e6
echo "w1_settle_us = $&w1_settle_us"
echo "w1_ratio = $&mratio"
echo "w1_ok = $&mok"
let mtol = 0.001
.include ../../benches/meas/settle.ctl
let w1_settle01_us = msettle * 1e6
echo "w1_settle01_us = $&w1_settle01_us"
let mtol = 0.01
let mwave = v(w2)
.include ../../benches/meas/settle.ctl
let w2_settle_us = msettle * 1e6
echo "w2_settle_us = $&w2_settle_us"
let mwave = v(w3)
.include ../../benches/meas/settle.ctl
echo "w3_ratio = $&mratio"
echo "w3_ok = $&mok"
let w3_settle_us = msettle * 1e6
echo "w3_settle_us = $&w3_settle_us"
.endc
.end
