* test of benches/meas/trial.ctl and benches/meas/bisect.ctl with an input missing: a search of
* tests/measure/thresh.sp's A whose fourth trial has no output vector (mwave), then one whose fourth
* trial has no level (mlevel). Neither trial can be judged: each must stop the search with an error,
* and no threshold.
.param qt = 0.7 q0 = 0.537
vout out 0 pwl(0 1.2 0.24u 1.2 0.25u {1.2 - 0.6 * qt / q0} 0.3u {1.2 - 0.6 * qt / q0} 0.31u 1.2)
rout out 0 1k
vdd vddd 0 1.2
.control
set noaskquit
set lo = 0.2
set hi = 1.2
let n = 0
repeat 7
  .include ../../benches/meas/bisect.ctl
  alterparam qt = $midv
  reset
  tran 0.5n 0.35u 0 0.5n
  let mwave = v(out)
  if const.n eq 3
    unlet mwave
  end
  let const.n = const.n + 1
  let mfill = v(vddd)
  let mlevel = 0.6
  let mfrom = 0.15u
  .include ../../benches/meas/trial.ctl
  destroy
end
.include ../../benches/meas/bisect.ctl
echo "no_wave_thr_fc = $&mmid"
set lo = 0.2
set hi = 1.2
let const.n = 0
repeat 7
  .include ../../benches/meas/bisect.ctl
  alterparam qt = $midv
  reset
  tran 0.5n 0.35u 0 0.5n
  let mwave = v(out)
  let mfill = v(vddd)
  let mlevel = 0.6
  if const.n eq 3
    unlet mlevel
  end
  let const.n = const.n + 1
  let mfrom = 0.15u
  .include ../../benches/meas/trial.ctl
  destroy
end
.include ../../benches/meas/bisect.ctl
echo "no_level_thr_fc = $&mmid"
.endc
.end
