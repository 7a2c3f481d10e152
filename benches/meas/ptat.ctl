* ptat.ctl: the current of an ideal PTAT core with an 8:1 emitter ratio, VT ln(8) / R.
* In:  mtk (scalar, the run's temperature in K), mr (scalar, the core's resistor in Ohm, measured
*      in the same run)
* Out: mptat (A) = (k T / q) ln(8) / R, k and q from CODATA 2018 (exact SI values)
* A missing input is an ngspice error, which voids the run (no figure is printed).
let mptat = 1.380649e-23 * mtk / 1.602176634e-19 * ln(8) / mr
