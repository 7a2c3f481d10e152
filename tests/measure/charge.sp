* test of the benches' charge meter: a 20 mV step with a 1 ns edge from a 50 ohm source into an
* ideal 100 fF capacitor, and into 110 fF, measured as the integral of the current in a 0 V
* source in series, over the window and with the time step the benches use
vs src 0 pwl(0 0 0.2u 0 0.201u 20m)
rs src m 50
vq m c 0
c1 c 0 100f
vs2 src2 0 pwl(0 0 0.2u 0 0.201u 20m)
rs2 src2 m2 50
vq2 m2 c2 0
c2 c2 0 110f
.control
tran 0.1n 0.6u 0 0.1n
let iq = i(vq)
let iq2 = i(vq2)
meas tran q1 integ iq from=0.19u to=0.6u
meas tran q2 integ iq2 from=0.19u to=0.6u
let q_100f_fc = abs(q1) * 1e15
let q_110f_fc = abs(q2) * 1e15
echo "q_100f_fc = $&q_100f_fc"
echo "q_110f_fc = $&q_110f_fc"
.endc
.end
