* noise_shares test bench: the channel with its blocks (cells.spice), as signoff writes run.sp
.lib /kit/models/cornerMOShv.lib mos_tt
.include /kit/models/sg13g2_bondpad.lib
.option seed=1 klu
.temp 27
.param vdd=1.8
.include cells.spice
.subckt channel in cal vthp vthn out bias_en_l rst_l blr_fast_l mask_l bias_ok vddd vdda vss vsso
xcsa in cal x si rst rstb vbp vcasc blr_fast blr_fastb vdda vss csa
xsh si sp sn nb nb_blr rst blr_fast blr_fastb vdda vss shaper
xcmp sp sn vthp vthn gate out nb nb_out vdda vss vsso comparator
xbias bias_en_l rst_l blr_fast_l mask_l vddd vdda vss vbp vcasc nb nb_blr nb_out rst rstb blr_fast blr_fastb gate bias_ok
+ bias
.ends channel
vdda vdda 0 {vdd}
cdet in 0 14p
* rest: the calibration source's resistor (2 e) and a kit buffer (2 e)
rcal calsrc calm 50
vq calm cal 0
xbb bias_en_l ben vddd 0 sg13g2_buf_1
btemp tnode 0 v = temper
xch in cal vthp vthn out bias_en_l rst_l blr_fast_l mask_l bias_ok vddd vdda 0 0 channel
.control
noise v(xch.sp, xch.sn) vcal dec 20 1k 1g 1
.endc
.end
