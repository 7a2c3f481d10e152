* test of benches/meas/bisect.ctl and benches/meas/trial.ctl: the search of benches/thresh.sp (7 trials
* between 0.2 and 1.2 fC, a hit below VDDD/2 from 0.15 us on) on an output whose threshold is known.
* out: high (1.2 V); from 0.24 us it dips to 1.2 - 0.6 qt / q0 V for the trial's charge qt (.param qt),
* that is below 0.6 V exactly when qt > q0. Every trial also dips to 0 V at 0.1 us, before the hit
* window: a window not read from its start hits at every charge (0.2039 fC).
* A: q0 = 0.537 fC: the trials bracket it in [0.5359, 0.5438], the search reads 0.53984 fC.
* B: q0 = 0.913 fC: [0.9109, 0.9188], 0.91484 fC. (A hit taken as a miss reads 1.196 in A and
*    0.2039 in B; a step of the whole bracket, not half, never narrows it.)
* C: the output of A inverted about 0.6 V (low at rest, rising on a hit): low in every trial's window,
*    so a hit at every charge: the bracket's bottom, 0.2039 fC.
.param qt = 0.7 q0 = 0.537 pol = 1
vout out 0 pwl(0 {0.6 + 0.6 * pol} 0.1u {0.6 + 0.6 * pol} 0.101u {0.6 - 0.6 * pol} 0.11u {0.6 - 0.6 * pol}
+ 0.111u {0.6 + 0.6 * pol} 0.24u {0.6 + 0.6 * pol} 0.25u {0.6 + pol * (0.6 - 0.6 * qt / q0)}
+ 0.3u {0.6 + pol * (0.6 - 0.6 * qt / q0)} 0.31u {0.6 + 0.6 * pol})
rout out 0 1k
vdd vddd 0 1.2
.control
set noaskquit
* the level as thresh.sp takes it, in a shell variable
let vh = 0.5 * 1.2
set vhv = "$&vh"
* A
set lo = 0.2
set hi = 1.2
repeat 7
  .include ../../benches/meas/bisect.ctl
  alterparam qt = $midv
  reset
  tran 0.5n 0.35u 0 0.5n
  let mwave = v(out)
  let mfill = v(vddd)
  let mlevel = $vhv
  let mfrom = 0.15u
  .include ../../benches/meas/trial.ctl
  destroy
end
.include ../../benches/meas/bisect.ctl
echo "a_thr_fc = $&mmid"
* B
set lo = 0.2
set hi = 1.2
alterparam q0 = 0.913
repeat 7
  .include ../../benches/meas/bisect.ctl
  alterparam qt = $midv
  reset
  tran 0.5n 0.35u 0 0.5n
  let mwave = v(out)
  let mfill = v(vddd)
  let mlevel = $vhv
  let mfrom = 0.15u
  .include ../../benches/meas/trial.ctl
  destroy
end
.include ../../benches/meas/bisect.ctl
echo "b_thr_fc = $&mmid"
* C
set lo = 0.2
set hi = 1.2
alterparam q0 = 0.537
alterparam pol = -1
repeat 7
  .include ../../benches/meas/bisect.ctl
  alterparam qt = $midv
  reset
  tran 0.5n 0.35u 0 0.5n
  let mwave = v(out)
  let mfill = v(vddd)
  let mlevel = $vhv
  let mfrom = 0.15u
  .include ../../benches/meas/trial.ctl
  destroy
end
.include ../../benches/meas/bisect.ctl
echo "c_thr_fc = $&mmid"
.endc
.end
