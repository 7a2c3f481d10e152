* test of benches/meas/settled.ctl: a sound 2 fC step passes; the state that ngspice's transient
* fallback left (about -0.6 fC, baseline -1 V) is refused (tests/measure/settled_rail.sp); so is a
* missing input (settled_missing.sp).
v1 a 0 1
r1 a 0 1k
.control
op
* sound: 2.2 fC (ss_cold's larger Ccal), baseline +4 mV, 0.14 V/fC
let mqfc = 2.2
let mbase = 0.004
let mgain = 0.14
.include ../../benches/meas/settled.ctl
echo "settled_sound = 1"
* sound at the other end: 1.8 fC, baseline -4 mV, 0.16 V/fC
let mqfc = 1.8
let mbase = -0.004
let mgain = 0.16
.include ../../benches/meas/settled.ctl
echo "settled_sound_low = 1"
.endc
.end
