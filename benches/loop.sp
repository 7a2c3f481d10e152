* goosefe loop bench: phase margin of the charge amplifier's feedback loop, with the 14 pF detector
* and the shaper's real input (the channel as wired) as its load.
*
* Method (exact in a linear AC analysis, no insertion): the loop closes through the feedback network
* F (Rf = 8 rhigh units || Cf cmim) between x and in; everything else (Q1, cascode, load, reset
* switch, Ccal, detector, shaper input, wiring) is the amplifier two-port A between the same nodes.
*   1. Z_tot, the 2x2 impedance matrix of the channel at (in, x): two AC runs, a unit current into in,
*      then into x. x is the channel's inner net xch.x: a source that names it joins it, nothing is
*      inserted in the loop.
*   2. Y_F, the 2x2 admittance matrix of a free copy of F (the same kit units, body to ground) biased at
*      the same DC voltages as in and x: two AC runs, 1 V on each side with the other held.
*   3. Y_A = inv(Z_tot) - Y_F, and the return ratio of A's forward transadmittance a21:
*        T = -a21 (a12 + f12) / ((a11 + f11)(a22 + f22) - (a12 + f12) f21)
*      (with a12 = 0 this is the familiar gm x the Zf divider: a21 yf / (a11 a22 + yf (a11 + a22))).
*      1 + T is the ratio of the channel's determinant to the one with a21 removed, so PM is
*      180 + phase(T) at |T| = 1, the highest crossing.
* The only assumption is that F's copy equals F: same units, same bias, same temperature and corner.
* Cross-checks printed beside it: the asymptotic-gain estimate T' = H/(H_inf - H), with H the
* closed-loop transimpedance in -> x and H_inf = -1/yf the ideal one (it ignores F's direct
* feed-through, under 1 % near the crossover), and the closed-loop peaking |T/(1+T)| in dB.
.include benches/fixture.inc
.include benches/awake.inc
.include benches/start.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* channel awake: bias on, reset and fast baseline off, output enabled
vbe ben 0 {vddd}
vrs rs 0 0
vbf bf 0 0
vmk mk 0 0
* the threshold from 70 ns on (start.inc); the AC runs are at its value at t = 0
.param vthr = 0.5
* a 1 fC charge step (10 mV into Ccal, 0.1 ns edge) at 50 ns for the closed-loop step response
vcal calsrc 0 dc 0 pwl(0 0 50n 0 50.1n 10m)
* test currents: into the input, and into the CSA output (the channel's net xch.x); 0 at DC
iti 0 in dc 0 ac 0
itx 0 xch.x dc 0 ac 0
* free copy of the feedback network: 8 rhigh units (body to ground, as in the CSA) || one 100 fF cmim,
* its two sides held by sources that carry the DC voltages of x (fx) and in (fi)
vfx fx 0 dc 0 ac 0
vfi fi 0 dc 0 ac 0
xf1 fx f1 0 rhigh w=0.5u l=38.5u
xf2 f1 f2 0 rhigh w=0.5u l=38.5u
xf3 f2 f3 0 rhigh w=0.5u l=38.5u
xf4 f3 f4 0 rhigh w=0.5u l=38.5u
xf5 f4 f5 0 rhigh w=0.5u l=38.5u
xf6 f5 f6 0 rhigh w=0.5u l=38.5u
xf7 f6 f7 0 rhigh w=0.5u l=38.5u
xf8 f7 fi 0 rhigh w=0.5u l=38.5u
xfc fx fi cap_cmim w=8.12u l=8.12u
.control
set noaskquit
op
let vx0 = v(xch.x)
let vi0 = v(in)
echo "x_dc_v = $&vx0"
alter vfx dc = $&vx0
alter vfi dc = $&vi0
* 1. the channel: current into in (ac1), then into x (ac2)
alter iti ac = 1
ac dec 50 1k 10g
let z11 = v(in)
let z21 = v(xch.x)
alter iti ac = 0
alter itx ac = 1
ac dec 50 1k 10g
let z12 = v(in)
let z22 = v(xch.x)
alter itx ac = 0
* 2. the copy of F: 1 V on the in side (ac3), then on the x side (ac4); a source's current flows
* into its + node, so the current into F is -i(v)
alter vfi ac = 1
ac dec 50 1k 10g
let f11 = -i(vfi)
let f21 = -i(vfx)
alter vfi ac = 0
alter vfx ac = 1
ac dec 50 1k 10g
let f12 = -i(vfi)
let f22 = -i(vfx)
* 3. the amplifier two-port and the return ratio of its forward transadmittance
let dz = ac1.z11 * ac2.z22 - ac2.z12 * ac1.z21
let f11 = ac3.f11
let f21 = ac3.f21
let a11 = ac2.z22 / dz - f11
let a12 = -ac2.z12 / dz - f12
let a21 = -ac1.z21 / dz - f21
let a22 = ac1.z11 / dz - f22
let t = -a21 * (a12 + f12) / ((a11 + f11) * (a22 + f22) - (a12 + f12) * f21)
* the margin at the last crossing, and the closed-loop peaking of H / H_inf = T/(1+T) (0 dB when
* well damped) (benches/meas/pm.ctl)
let mt = t
let mpkfrom = 1e5
let mpkto = 1e10
.include benches/meas/pm.ctl
let pm_deg = mpm
let fc_mhz = mfc / 1e6
let peak_db = mpeakdb
* loop gain at 1 MHz, in the shaping band (the charge gain's loop factor is 1/(1 + 1/T) there)
meas ac t1m find mtmag at=1e6
echo "fc_mhz = $&fc_mhz"
echo "t_1mhz = $&t1m"
* cross-check: asymptotic gain with H_inf = -1/yf (yf = -f12, F's transfer admittance)
let h = ac1.z21
let hinf = 1 / f12
let ta = h / (hinf - h)
let mt = ta
.include benches/meas/pm.ctl
let pm_asym_deg = mpm
echo "pm_asym_deg = $&pm_asym_deg"
* the exact figure is printed only if the two methods agree within 5 deg: a source that failed to
* join xch.x (a renamed net) would leave the exact one wrong and the asymptotic one right
let pm_diff = abs(pm_deg - pm_asym_deg)
if pm_diff < 5
  echo "pm_deg = $&pm_deg"
else
  echo "loop: the exact and asymptotic phase margins differ by $&pm_diff deg; no pm_deg"
end
echo "peak_db = $&peak_db"
* cross-check in the time domain: x's response to the 1 fC step. Above about 76 deg of phase margin
* a second-order loop has no overshoot. The Rf Cf decay is taken out by extrapolating the tail (two
* points, 150 and 250 ns after the step) back to the peak; overshoot_pct is the peak over that
* extrapolated tail, minus 1 (negative: the peak stays under the tail, no overshoot). rise_ns is
* 10-90 % of the peak swing.
tran 0.02n 320n 0 0.02n
let dx = v(xch.x) - v(xch.x)[0]
meas tran dpk min dx from=50n to=150n
meas tran tpk min_at dx from=50n to=150n
meas tran d1 find dx at=200n
meas tran d2 find dx at=300n
let tauf = 100n / ln(d1 / d2)
let ext = d1 * exp((200n - tpk) / tauf)
let overshoot_pct = 100 * (dpk / ext - 1)
let lo = 0.1 * dpk
let hi = 0.9 * dpk
meas tran t10 when dx=lo fall=1 from=50n
meas tran t90 when dx=hi fall=1 from=50n
let rise_ns = (t90 - t10) * 1e9
let tauf_ns = tauf * 1e9
echo "rise_ns = $&rise_ns"
echo "overshoot_pct = $&overshoot_pct"
echo "tauf_ns = $&tauf_ns"
.endc
.end
