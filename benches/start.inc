* goosefe benches: the one start of the benches that start awake (included after awake.inc). The
* bench sets vthr, the threshold it runs at (volts, differential).
* The threshold generator holds 0.2 V at t = 0 and moves to vthr from 20 to 70 ns, so that the
* circuit at t = 0, from which the operating point is solved, is the same in every analysis of a
* bench, whatever threshold it runs at; the calibration sources of the benches start at 0 for the
* same reason. A bench that runs more than one analysis sets each by alterparam and re-reads the
* deck (reset) before it, so that each operating point is solved from the same start as the first
* one and reaches the same solution. (Solved instead from the previous analysis's end state, after
* `alter vth`, the second operating point failed on the extracted core: doc/design-notes.md 67.)
* 0.2 V: at 0.07 V the dpulse bench's operating point failed at ff_hot; 0.1 to 0.5 V converged.
* Every run is refused when an operating point came from ngspice's transient fallback
* (benches/meas/opcheck.sh, run by signoff after each run), and each analysis that measures a pulse
* checks first that the channel is settled (benches/meas/settled.ctl, base.ctl).
vth thsrc 0 pwl(0 0.2 20n 0.2 70n {vthr})
