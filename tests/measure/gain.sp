* test of benches/meas/gain.ctl on signals with a known answer
* meter "current" (node i, read as amperes): 100 nA from 0.2 us for 20 ns with 1 ns edges, a
* charge of 2 fC (100n x 19n + 2 x 100n x 1n / 2); its negative in node ineg.
* output (node o): a baseline rising from 5 to 15 mV over the baseline window (0.1 to 0.199 us: its
* average is 10 mV, its largest and last value 15 mV); two 0.6 V bumps before the step, higher than
* the pulse and never to be taken for its peak: one at 0.03 to 0.07 us, one between the baseline
* window's end and the step (0.1993 to 0.1997 us); the step at 0.2 us, a peak of 310 mV at 0.235 us
* and a second, lower one of 210 mV at 0.35 us: gain (310 - 10) mV / 2 fC = 0.15 V/fC.
* node o2 holds the two peaks in the other order (210 mV at 0.235 us, 310 mV at 0.35 us).
vi i 0 pwl(0 0 0.2u 0 0.201u 100n 0.22u 100n 0.221u 0)
ri i 0 1k
vineg ineg 0 pwl(0 0 0.2u 0 0.201u -100n 0.22u -100n 0.221u 0)
rineg ineg 0 1k
vo o 0 pwl(0 0 0.03u 0 0.04u 0.6 0.06u 0.6 0.07u 0 0.08u 0.005 0.1u 0.005 0.199u 0.015 0.1993u 0.015 0.1995u 0.6 0.1997u 0.015 0.2u 0.015 0.235u 0.31 0.3u 0.01 0.35u 0.21 0.4u 0.01 0.6u 0.01)
ro o 0 1k
vo2 o2 0 pwl(0 0 0.03u 0 0.04u 0.6 0.06u 0.6 0.07u 0 0.08u 0.005 0.1u 0.005 0.199u 0.015 0.1993u 0.015 0.1995u 0.6 0.1997u 0.015 0.2u 0.015 0.235u 0.21 0.3u 0.01 0.35u 0.31 0.4u 0.01 0.6u 0.01)
ro2 o2 0 1k
.control
tran 0.1n 0.6u 0 0.1n
* the benches' windows: charge 0.19 to 0.6 us, baseline 0.1 to 0.199 us, peak 0.2 to 0.5 us
let mqfrom = 0.19u
let mqto = 0.6u
let mbfrom = 0.1u
let mbto = 0.199u
let mpfrom = 0.2u
let mpto = 0.5u
* A: the known pulse
let mcur = v(i)
let mwave = v(o)
.include ../../benches/meas/gain.ctl
let tpk_ns = mtpeak * 1e9
echo "a_q_fc = $&mqfc"
echo "a_base = $&mbase"
echo "a_peak = $&mpeak"
echo "a_tpeak_ns = $&tpk_ns"
echo "a_gain = $&mgain"
* B: the same peaks in the other order: the larger, later one is taken
let mwave = v(o2)
.include ../../benches/meas/gain.ctl
let tpk_ns = mtpeak * 1e9
echo "b_peak = $&mpeak"
echo "b_tpeak_ns = $&tpk_ns"
echo "b_gain = $&mgain"
* C: a negative charge with the positive pulse: a negative gain
let mcur = v(ineg)
let mwave = v(o)
.include ../../benches/meas/gain.ctl
echo "c_q_fc = $&mqfc"
echo "c_gain = $&mgain"
* D: a negative-going pulse from the positive charge: the peak stays at the baseline, gain near 0
let mcur = v(i)
let mwave = 0.02 - v(o)
.include ../../benches/meas/gain.ctl
echo "d_gain = $&mgain"
* E: the peak window opened 1 ns before the step: the bump there is then taken, so the window's
* start matters
let mwave = v(o)
let mpfrom = 0.199u
.include ../../benches/meas/gain.ctl
echo "e_peak = $&mpeak"
.endc
.end
