* core.ctl: one PTAT core judged against its ideal current VT ln(8) / R (benches/meas/ptat.ctl),
* from benches/meas/settle.ctl's verdict on its current.
* In:  mwave (vector, the core's current, A), mptat (A, from ptat.ctl), mok (1 when settle.ctl found
*      mwave settled at its end, as it leaves it).
* Out: mcratio = the last point of mwave over mptat; mcok, 1 when mok is 1 and mcratio lies in
*      (0.9, 1.1), else 0 (a correct core reads 1.01 to 1.04: the npn's emission coefficient, its
*      base currents, the PMOS's Vds and the reverse Early voltage; a wrong resistor unit count or
*      mirror ratio reads 25 % and more off).
* A missing input is an ngspice error, which leaves mcok undefined (no figure follows from it); the
* outputs of an earlier call are removed first.
unlet mcratio mcok
let mcratio = mwave[length(mwave) - 1] / mptat
let mcok = mok * (mcratio gt 0.9) * (mcratio lt 1.1)
