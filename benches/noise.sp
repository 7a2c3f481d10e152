* goosefe noise bench: ENC at 14 pF from .noise at sp - sn over the peak per electron of a 2 fC
* transient in the same deck, and its shares by device group.
* (ngspice's devices are silent in transient; .noise is a small-signal estimate at the awake
* operating point, with the servo's integrator in its steady state.)
*
* Shares: .noise keeps each device's output density (V/rtHz) in its spectrum plot, as
* onoise_<device> (the device's total) and onoise_<device>_<source>. The deck writes that plot to the
* run folder (noise_spectra.raw) with the gain per electron, the leakage's share and Rf's 4kT/R share
* (noise_figures.txt); the bench's post (benches/meas/noise_shares.py) puts the devices in groups by
* the nets they touch in the netlists the run simulated (run.sp and its cells.spice), integrates
* each group's power over frequency (trapezoid, as benches/meas/specint.ctl) and prints its share at
* sp - sn over the gain per electron. The detector's leakage (an ideal source, silent in .noise) is
* its shot noise 2 q I_leak times the transfer from an input current to sp - sn, from an AC run.
* share_total_e is the spectrum's integral with the leakage: the squares of all shares add up to its
* square. enc_e (the locked row) is ngspice's own integral of the same spectrum, without the
* leakage; the trapezoid reads about 0.2 % above it.
* Groups, by the nets of each block (names of circuits/*.spice, which the extraction keeps for ports
* and named inner nets; a resistor chain counts by its two ends, however many segments it has; the
* shaper's groups are tried in the order shaper_in, shaper_ref, servo, shaper_stages):
*   q1_series      the CSA's npn with base on in (Q1's eight units), less q1_base
*   q1_base        Q1's base current noise: its sources _ib, _ibep (shot) and _1overfbe* (flicker)
*   rf             the CSA's chain between x and in
*   rpz            the CSA's chain and MIM between x and si
*   bleed_load     the CSA's PMOS with gate on vbpf (bleed and load), and a resistor from vdda to
*                  one of their sources (a source degeneration)
*   bias           the CSA's chain between vbp and vbpf (the load bias's filter), and all of the bias
*   shaper_in      the shaper's resistors at si, c1 and sa (Re, Rd and the servo sink's Ra, whose
*                  noise enters si as theirs does), and Rd's supply switch on rdt
*   shaper_ref     the shaper's devices whose current flows on pb, vb1, qb or c1ref (the CB base's
*                  reference vb1 and its filter, stage 2's c1ref)
*   servo          those on vint, ds1, ts, pbs, df1, vf, tf, tfs, bfg or sa (both OTAs, the
*                  integrator, the fast tail's delay chain, the sink)
*   shaper_stages  those on c1, e2a/b, d2a/b, e3a/b, t3, sp or sn (the CB npn, stages 2 and 3)
*   comparator     all of the comparator
*   rest           all else: the CSA's cascode, switches and clamp, the shaper's power-down logic,
*                  the kit buffers, the bench
* A group that matches no device, or whose share is not a positive number, prints no figure. The
* largest device of the rest is printed (as text) beside it.
.include benches/fixture.inc
* Sparse 1.3, not the project's KLU (signoff/goosefe.toml): ngspice runs no .noise with KLU
.option sparse
.include benches/awake.inc
.include benches/start.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
vbe ben 0 {vddd}
vrs rs 0 0
vbf bf 0 0
vmk mk 0 0
* the threshold, out of the way from 70 ns on (start.inc)
.param vthr = 0.5
vcal calsrc 0 dc 0 ac 0 pwl(0 0 0.2u 0 0.201u 20m)
* a test current into the input for the transfers of Rf and the leakage (0 at DC and in the transient)
iin 0 in dc 0 ac 0
* a free copy of Rf (the CSA's 8 rhigh units) to read the kit resistor's noise against 4kT/R
* (10 nA through it at every analysis, 10 mV, reads the kit value at this corner; no analysis alters
* a DC value, so that each operating point is solved for the same circuit, start.inc)
irf 0 rfa dc 10n ac 0
xu1 rfa u1 0 rhigh w=0.5u l=38.5u
xu2 u1 u2 0 rhigh w=0.5u l=38.5u
xu3 u2 u3 0 rhigh w=0.5u l=38.5u
xu4 u3 u4 0 rhigh w=0.5u l=38.5u
xu5 u4 u5 0 rhigh w=0.5u l=38.5u
xu6 u5 u6 0 rhigh w=0.5u l=38.5u
xu7 u6 u7 0 rhigh w=0.5u l=38.5u
xu8 u7 rfb 0 rhigh w=0.5u l=38.5u
vrfb rfb 0 dc 0
* a free copy of the shaper's Re (rppd), to read the other kit resistor the same way
ire 0 rea dc 10n ac 0
xue rea 0 0 rppd w=0.5u l=913u
* the run's temperature, in Celsius, as a node voltage
btemp tnode 0 v = temper
.control
set noaskquit
let kb = 1.380649e-23
let qe = 1.602177e-19
* kit Rf and Re values at this corner, from their 10 nA
op
let rf = v(rfa) / 10n
let re = v(rea) / 10n
let tk = v(tnode) + 273.15
let ileak = @idet[dc]
* the peak per electron from a 2 fC transient (benches/meas/gain.ctl here, enc.ctl after the .noise)
* 0.1 ns steps: at 0.25 ns the charge meter reads 1.3 % low (tests/measure/charge.sp)
tran 0.1n 0.6u 0 0.1n
let mwave = v(xch.sp) - v(xch.sn)
let mcur = i(vq)
let mqfrom = 0.19u
let mqto = 0.6u
let mbfrom = 0.1u
let mbto = 0.199u
let mpfrom = 0.2u
let mpto = 0.5u
.include benches/meas/gain.ctl
.include benches/meas/settled.ctl
* total output noise at sp - sn, each device's density at every point (noise1: spectra, noise2:
* integrals)
* (re-read first, so that its operating point is solved from the same start as the first one)
reset
noise v(xch.sp, xch.sn) vcal dec 20 1k 1g 1
setplot noise2
* ENC: the integrated output noise over the peak per electron of the 2 fC step (benches/meas/enc.ctl)
let mqfc = tran1.mqfc
let mbase = tran1.mbase
let mpeak = tran1.mpeak
let mnoise = onoise_total
.include benches/meas/enc.ctl
let enc_e = menc
echo "enc_e = $&enc_e"
* the spectra, each device's density at sp - sn, go to the run folder for the shares
setplot noise1
write noise_spectra.raw
* the figures the shares need go to a plot of their own; the transient, the spectra and the
* integrals are then dropped (every command costs time in proportion to the vectors held)
setplot new
set shares = $curplot
let vpe = noise2.mvpe
let rf = op1.rf
let re = op1.re
let tk = op1.tk
let ileak = op1.ileak
destroy tran1 noise1 noise2 op1
* the detector's leakage and Rf by transfer: an AC current into the input, |Z|^2 integrated
alter iin ac = 1
ac dec 20 1k 1g
set acplot = $curplot
let mfreq = frequency
let mpsd = mag(v(xch.sp) - v(xch.sn))^2
.include benches/meas/specint.ctl
alter iin ac = 0
setplot $shares
let zint = {$acplot}.mpower
let e_leak = sqrt(2 * qe * ileak * zint) / vpe
* Rf by 4kT/R times its transfer, for the check of its share (rf_share_vs_4kt)
let enc_rf_e = sqrt(4 * kb * tk * zint / rf) / vpe
echo "enc_rf_e = $&enc_rf_e"
let v_per_e = vpe
print v_per_e e_leak enc_rf_e > noise_figures.txt
* the kit resistors' own noise density at 10 kHz against sqrt(4kTR) at the run's temperature (a
* one-point .noise leaves its spectrum as the current plot)
alter irf ac = 1
noise v(rfa) irf lin 1 10k 10k
let rf_vs_4ktr = onoise_spectrum / sqrt(4 * kb * {$shares}.tk * {$shares}.rf)
echo "rf_vs_4ktr = $&rf_vs_4ktr"
alter irf ac = 0
alter ire ac = 1
noise v(rea) ire lin 1 10k 10k
let re_vs_4ktr = onoise_spectrum / sqrt(4 * kb * {$shares}.tk * {$shares}.re)
echo "re_vs_4ktr = $&re_vs_4ktr"
.endc
.end
