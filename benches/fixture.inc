* goosefe bench fixture: the channel with its detector, calibration injection, threshold generator,
* output receiver and supplies. Included by the channel benches; each bench adds its own sources:
*   vcal  (node calsrc)  calibration step generator (50 ohm source, 1 ns edges)
*   vth   (node thsrc)   threshold generator, differential, as vthp - vthn
*   vbe/vrs/vbf/vmk (nodes ben/rs/bf/mk)  the four control levels before their kit buffers
* The charge injected through Ccal is measured as the integral of i(vq), the 0 V meter in series
* with the calibration input: benches scale by it, never by the nominal 100 fF.
.include circuits/channel.spice
* 1 TOhm from every node to ground (1 pA per volt), still needed. Without it (operating points alone,
* every fixture bench, three corners) the start-up bench's unpowered second channel (VDDA 0.1 V) has
* no DC path at all, the loop bench's operating point failed at ff_hot, and startup and power
* needed the transient or stepping fallbacks. In power-down these nodes sit on leakage alone: bias
* okp, ks1, ks2; shaper pb, vb1, df1, tf, ts, ds1, t3; comparator nx, pr, d1, d2, m, ta, tb, th, s.
* Kit switches on the shaper's and bias's ones made the awake operating point fail elsewhere
* (loop ff_hot, dpulse ss_cold), so they are not fitted yet.
.option rshunt=1e12
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
* detector: 14 pF strip and 10 nA of leakage (into the input, as from a p-strip); cdet is a parameter
* for the datasheet's ENC against detector capacitance (every row runs at 14 pF)
.param cdet=14p
cdet in 0 {cdet}
.param ileak=10n
idet 0 in {ileak}
* calibration input: 50 ohm generator and the charge meter
rcal calsrc calm 50
vq calm cal 0
* threshold: a fixed common mode of 1.0 V, as from a reference-based DAC. The comparator's trip
* stays within 2 % of its value at the shaper's output common mode (VDDA - 0.8 V x T/300 K: 0.95 V
* at ss_cold, 1.0 V at tt, 1.07 V at ff_hot) for a threshold common mode of 0.89 to 1.33 V at
* ss_cold, 0.85 to 1.50 V at tt and 0.83 to 1.67 V at ff_hot (comp bench, 100 mV threshold).
* 1.0 V sits at least 0.11 V inside that range at every corner and within 0.07 V of the shaper's
* output common mode, so both input pairs' tails work at nearly the same Vds. (VDDA - 0.8 V, used
* before, is 0.82 V at ss_cold, below the range: the trip there is 14 % low.)
* Each side through 10 kohm with 1 pF of cable and pad to ground.
.param thcm = 1.0
rthp thp vthp 10k
cthp vthp 0 1p
rthn thn vthn 10k
cthn vthn 0 1p
ethp thp 0 value={thcm + 0.5*v(thsrc)}
ethn thn 0 value={thcm - 0.5*v(thsrc)}
* output receiver: pull-up to VDDD, rpu, 1 pF. The sink's current is PTAT (about 83, 100 and
* 115 uA at ss_cold, tt, ff_hot); rpu puts out at about 0.4 V while on at every corner: above the
* sink's compliance (about 0.25 V) and at least 0.1 V below VDDD/2, where hits are counted. (10 kohm,
* used before, pulled out to 0.17 V at ff_hot, where the sink was in triode and short of its current.)
.param rpu = 8k
rout vddd out {rpu}
cout out 0 1p
* control inputs: kit buffers on VDDD, as the sequencer drives them
xbb bias_en_l ben vddd 0 sg13g2_buf_1
xbr rst_l rs vddd 0 sg13g2_buf_1
xbf blr_fast_l bf vddd 0 sg13g2_buf_1
xbm mask_l mk vddd 0 sg13g2_buf_1
* grounds: the channel's vss (gch) and the output sink's vsso (gcho) reach the bench's ground 0 each
* through a return of its own, rret and lret (negligible by default; a row sets 1 ohm and 1 nH). The
* detector, the calibration source, the threshold generator and the receiver stay on 0. Default
* 10 mohm: with 1 mohm the operating point failed in some mismatch samples at ss_cold (thresh);
* 10 mohm is 5 uV of the channel's 0.5 mA and 1 uV of the sink's 100 uA (14 aC at the input).
.param rret = 10m lret = 1f
rret gch gl {rret}
lret gl 0 {lret}
rreto gcho glo {rret}
lreto glo 0 {lret}
xch in cal vthp vthn out bias_en_l rst_l blr_fast_l mask_l bias_ok vddd vdda gch gcho channel
