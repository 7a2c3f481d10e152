* test of benches/meas/windows.ctl on written window sets (no circuit: a dummy source for the plot)
* a: 0, 0.35, 1.25, 2, 10 fC with 0, 0, 1, 1, 1 hits, meter exact: 5 right, deviation 0.
* b: the same charges in another order with hits 1, 0, 2, 0, 1 (10 fC: 1 right; 0.35 fC: 0 right;
*    1.25 fC: 2 wrong; 0 fC: 0 right; 2 fC: 1 right): 4 right; the 2 fC window metered 2.1 fC:
*    deviation 0.1 / 2.01 = 0.04975.
* c: a hit at 0.35 fC, none at 2 fC and one at 0.9 fC (between the two, never right): 1 right of 4.
* Then the hits vector missing after a good call: an error, and no figure.
v1 n 0 1
r1 n 0 1
.control
op
let mqset = vector(5)
let mqset[0] = 0
let mqset[1] = 0.35
let mqset[2] = 1.25
let mqset[3] = 2
let mqset[4] = 10
let mqm = mqset
let mhv = vector(5)
let mhv[0] = 0
let mhv[1] = 0
let mhv[2] = 1
let mhv[3] = 1
let mhv[4] = 1
.include ../../benches/meas/windows.ctl
echo "a_correct = $&mcorrect"
echo "a_qdev = $&mqdev"
let mqset[0] = 10
let mqset[1] = 0.35
let mqset[2] = 1.25
let mqset[3] = 0
let mqset[4] = 2
let mqm = mqset
let mqm[4] = 2.1
let mhv[0] = 1
let mhv[1] = 0
let mhv[2] = 2
let mhv[3] = 0
let mhv[4] = 1
.include ../../benches/meas/windows.ctl
echo "b_correct = $&mcorrect"
echo "b_qdev = $&mqdev"
let mqset = vector(4)
let mqset[0] = 0.35
let mqset[1] = 2
let mqset[2] = 0.9
let mqset[3] = 0
let mqm = mqset
let mhv = vector(4)
let mhv[0] = 1
let mhv[1] = 0
let mhv[2] = 1
let mhv[3] = 0
.include ../../benches/meas/windows.ctl
echo "c_correct = $&mcorrect"
unlet mhv
.include ../../benches/meas/windows.ctl
echo "missing_correct = $&mcorrect"
.endc
.end
