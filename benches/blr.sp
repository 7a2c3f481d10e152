* goosefe baseline-holder bench: phase margin of the shaper's servo loop, awake (the locked row).
* The fast mode (blr_fast, the wake-up setting) has its own deck, benches/blrfast.sp.
*
* The loop: OTA (d2a, d2b) -> vint on Cint -> actuator sink at si -> common-base stage -> c1 -> stage 2
* -> d2a, d2b. Method, in a linear AC analysis with nothing inserted: an AC current into the channel's
* input reaches d2 through the CSA and the pole-zero network. Its transfer to v(d2a) - v(d2b) is taken
* twice: H with the servo as built, and G with a bench capacitor on vint (cfrz, 1 aF, then altered
* to 1 F; AC only: a capacitor changes no operating point), which holds vint at AC ground and so
* opens the loop at the OTA's output. The capacitor is the bench's, on the net by name, so the
* method works on the extracted netlist too, where the devices are renumbered. With d2 = G u + K vint and vint = -Z gm d2, H = G / (1 + K Z gm), so
*   T = K Z gm = G / H - 1,   PM = 180 + phase(T) at |T| = 1.
* The assumption: the signal reaches vint only through the OTA (the actuator's gate-drain capacitance
* of about 2 fF against Cint's 9 pF is the one other path, far below the crossover's level).
* Cross-check printed beside it: the closed-loop peaking |T/(1+T)| in dB. A check that cannot run
* prints no figure: had the alter not taken, G = H, T = 0 and no crossing is found.
.include benches/fixture.inc
.include benches/awake.inc
.include benches/start.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* channel awake: bias on, reset and fast baseline off, output enabled; the fast pass raises vbf
vbe ben 0 {vddd}
vrs rs 0 0
vbf bf 0 0
vmk mk 0 0
* the threshold (start.inc); the AC runs are at its value at t = 0
.param vthr = 0.5
vcal calsrc 0 0
* test current into the input; 0 at DC
iti 0 in dc 0 ac 1
* the loop opener on vint (see above)
cfrz xch.xsh.vint 0 1e-18
.control
set noaskquit
op
let vdddv = v(vddd)
set vdddv = "$&vdddv"
* the servo's residual at d2 (its OTA's systematic offset), awake here and fast below
let d2_awake_mv = 1e3 * (v(xch.xsh.d2a) - v(xch.xsh.d2b))
echo "d2_awake_mv = $&d2_awake_mv"
* awake: H (ac1), then G with Cint's inner capacitor at 1 F (ac2)
ac dec 40 10 1g
let h = v(xch.xsh.d2a) - v(xch.xsh.d2b)
alter cfrz capacitance = 1
ac dec 40 10 1g
let g = v(xch.xsh.d2a) - v(xch.xsh.d2b)
let t = g / ac1.h - 1
* the margin at the last crossing, and the peaking (benches/meas/pm.ctl)
let mt = t
let mpkfrom = 10
let mpkto = 1e9
.include benches/meas/pm.ctl
let pm_deg = mpm
let fc_khz = mfc / 1e3
let peak_db = mpeakdb
echo "pm_deg = $&pm_deg"
echo "fc_khz = $&fc_khz"
echo "peak_db = $&peak_db"
.endc
.end
