* goosefe benches: Newton's start for the operating point of a channel that is awake from t = 0
* (included after benches/fixture.inc by the benches that start awake; not by wake, power, startup
* or supply, which start parked). The operating point solves the CSA's loop (1 MOhm feedback, gain
* about 1000) together with the baseline holder's integrator, and without a start it failed, or
* reached only ngspice's transient fallback with x unsettled at the rail (x 1.61 V at ss_cold), in
* one bench or another after unrelated changes elsewhere in the channel. A start on vint as well
* (1.1 V) made the fast-mode and parked operating points fail. These are hints only: the solved
* levels are the circuit's own (x 0.97 to 1.12 V, the input in 0.70 to 0.80 V over the corners; in is the
* fixture's node, the channel's input pin).
.nodeset v(xch.x)=1.1 v(in)=0.8
