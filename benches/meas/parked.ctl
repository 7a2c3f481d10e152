* parked.ctl: the channel's parked (power-down) state, checked at one time before bias_en rises: a
* failed operating point turns into a transient one and can leave the latches in any state.
* In:  mvbp, mpd, mrst, mgate, mnb, mvcasc, mflag (vectors on the current plot's time scale: the
*      channel's vbp, xbias.pd, rst, gate, nb, vcasc and bias_ok), mtpark (s, the time of the
*      check), mva (V, VDDA), mvh (V, VDDD/2).
* Out: mparked, 1 when parked, else 0: vbp within 10 mV of VDDA, pd and rst above 0.9 VDDA, gate
*      below 0.1 VDDA, nb and vcasc below 10 mV, bias_ok below 0.1 VDDD/2.
* A missing input is an ngspice error, which leaves mparked undefined (no figure follows from it):
* the product is taken in two steps under two names, so that a failed second step leaves no first
* step's product standing for it; the outputs of an earlier call are removed first.
unlet mvbp_pk mpd_pk mrst_pk mgate_pk mnb_pk mvcasc_pk mflag_pk mparked1 mparked
meas tran mvbp_pk find mvbp at=$&mtpark
meas tran mpd_pk find mpd at=$&mtpark
meas tran mrst_pk find mrst at=$&mtpark
meas tran mgate_pk find mgate at=$&mtpark
meas tran mnb_pk find mnb at=$&mtpark
meas tran mvcasc_pk find mvcasc at=$&mtpark
meas tran mflag_pk find mflag at=$&mtpark
let mparked1 = (abs(mvbp_pk - mva) lt 0.01) * (mpd_pk gt 0.9 * mva) * (mrst_pk gt 0.9 * mva)
let mparked = mparked1 * (mgate_pk lt 0.1 * mva) * (mnb_pk lt 0.01) * (mvcasc_pk lt 0.01) * (mflag_pk lt 0.1 * mvh)
