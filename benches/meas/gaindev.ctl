* gaindev.ctl: the gain of a pulse after wake-up against the gain of a settled copy of the channel
* whose baseline, peak and charge are held (benches/wake.sp: xrep).
* In:  mbsr, mpkr (vectors, V: the copy's held baseline and peak of sp - sn), mqr (vector: the copy's
*      held charge, in fC as volts), mtref (s, when they are read, before the pulse); mwave (vector,
*      V: sp - sn of the channel under test), mqw (vector: its charge meter's running charge, in fC
*      as volts, positive into the channel: the meter current integrated by the simulator, whose
*      step control follows the step's current; integrated from the saved points a 1 ns step read
*      a few % off); mdfrom (s, the start of the window before the step over which the meter's
*      drift and the channel's own baseline are taken; it ends at mqfrom), mqfrom, mqto (s, the
*      charge window), mpfrom, mpto (s, the peak window).
* Out: mbref, mpkref, mqref_fc: the copy's baseline, peak and charge at mtref; mgref (mV/fC) =
*      (mpkref - mbref) / mqref_fc; mi1 (A), the drift current (the meter's charge over the window
*      before the step, over its length); mq1_fc, the pulse's charge less the drift over the charge
*      window; mbase1 (V), the channel's own baseline (for the record); mpk1
*      (V), the largest sp - sn in the peak window; mg1 (mV/fC) = (mpk1 - mbref) / mq1_fc, the peak
*      from the copy's settled baseline; mgain_dev_pct = 100 |mg1 - mgref| / mgref.
* Signs: both charges keep their sign, so a charge of the wrong sign reads a negative gain (a
* deviation over 100 %), not the gain. A reference gain that is not positive (a copy that did not
* give a positive pulse from a positive charge) is no reference: an error, and mgain_dev_pct is
* left undefined.
* A missing input is an ngspice error, which voids the run (no figure is printed); the outputs of an
* earlier call are removed first.
unlet mbref mpkref mqref mqref_fc mgref mqd0 mqd1 mqd2 mi1 mq1_fc mbase1 mpk1 mg1 mgain_dev_pct
meas tran mbref find mbsr at=$&mtref
meas tran mpkref find mpkr at=$&mtref
meas tran mqref find mqr at=$&mtref
let mqref_fc = mqref
let mgref = (mpkref - mbref)*1e3/mqref_fc
meas tran mqd0 find mqw at=$&mdfrom
meas tran mqd1 find mqw at=$&mqfrom
meas tran mqd2 find mqw at=$&mqto
let mi1 = (mqd1 - mqd0)*1e-15/(mqfrom - mdfrom)
meas tran mbase1 avg mwave from=$&mdfrom to=$&mqfrom
meas tran mpk1 max mwave from=$&mpfrom to=$&mpto
let mq1_fc = (mqd2 - mqd1) - mi1*1e15*(mqto - mqfrom)
let mg1 = (mpk1 - mbref)*1e3/mq1_fc
let mgain_dev_pct = 100*abs(mg1 - mgref)/mgref
if mgref le 0
  echo "Error: gaindev.ctl: the settled copy's gain is $&mgref mV/fC, no reference; no deviation"
  unlet mgain_dev_pct
end
