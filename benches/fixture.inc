* goosefe bench fixture: the channel with its detector, calibration injection, threshold generator,
* output receiver and supplies. Included by the channel benches; each bench adds its own sources:
*   vcal  (node calsrc)  calibration step generator (50 ohm source, 1 ns edges)
*   vth   (node thsrc)   threshold generator, differential, as vthp - vthn
*   vbe/vrs/vbf/vmk (nodes ben/rs/bf/mk)  the four control levels before their kit buffers
* The charge injected through Ccal is measured as the integral of i(vq), the 0 V meter in series
* with the calibration input: benches scale by it, never by the nominal 100 fF.
.include circuits/channel.spice
* 1 TOhm from every node to ground (1 pA per volt): parked or mismatched, some nodes (the servo's
* vint on 9 pF between off devices) have no other DC path, and the operating point failed without it
.option rshunt=1e12
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
* detector: 14 pF strip and 10 nA of leakage (into the input, as from a p-strip)
cdet in 0 14p
.param ileak=10n
idet 0 in {ileak}
* calibration input: 50 ohm generator and the charge meter
rcal calsrc calm 50
vq calm cal 0
* threshold: the generator's common mode is set where the shaper's outputs sit (VDDA - 0.8 V at
* tt); each side through 10 kohm with 1 pF of cable and pad to ground
.param thcm = {vdd - 0.8}
rthp thp vthp 10k
cthp vthp 0 1p
rthn thn vthn 10k
cthn vthn 0 1p
ethp thp 0 value={thcm + 0.5*v(thsrc)}
ethn thn 0 value={thcm - 0.5*v(thsrc)}
* output receiver: pull-up to VDDD, 10 kohm, 1 pF
rout vddd out 10k
cout out 0 1p
* control inputs: kit buffers on VDDD, as the sequencer drives them
xbb bias_en_l ben vddd 0 sg13g2_buf_1
xbr rst_l rs vddd 0 sg13g2_buf_1
xbf blr_fast_l bf vddd 0 sg13g2_buf_1
xbm mask_l mk vddd 0 sg13g2_buf_1
xch in cal vthp vthn out bias_en_l rst_l blr_fast_l mask_l bias_ok vddd vdda 0 channel
