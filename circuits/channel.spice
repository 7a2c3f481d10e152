* goosefe channel: wires the four blocks (included by the benches; not a cell of its own).
*   in      detector input (strip, 14 pF, with its leakage)
*   cal     calibration input (through the CSA's 100 fF Ccal)
*   vthp/vthn  threshold (the comparator fires when sp - sn > vthp - vthn)
*   out     open-drain current output (100 uA on)
*   bias_en_l rst_l blr_fast_l mask_l  sequencer controls, VDDD logic
*   bias_ok  bias-good flag to the sequencer, VDDD logic (high once both bias cores run)
*   vss     the channel's ground (the input transistor's emitter among others)
*   vsso    the output sink's own return: the 100 uA of each hit flows here, not in vss
.include circuits/csa.spice
.include circuits/shaper.spice
.include circuits/comparator.spice
.include circuits/bias.spice
.subckt channel in cal vthp vthn out bias_en_l rst_l blr_fast_l mask_l bias_ok vddd vdda vss vsso
xcsa in cal x si rst rstb vbp vcasc blr_fast blr_fastb vdda vss csa
xsh si sp sn nb nb_blr rst blr_fast blr_fastb vdda vss shaper
xcmp sp sn vthp vthn gate out nb nb_out vdda vss vsso comparator
xbias bias_en_l rst_l blr_fast_l mask_l vddd vdda vss vbp vcasc nb nb_blr nb_out rst rstb blr_fast blr_fastb gate bias_ok bias
.ends channel
