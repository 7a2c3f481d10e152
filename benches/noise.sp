* goosefe noise bench: ENC at 14 pF from .noise at sp - sn over the peak per electron of a 2 fC
* transient in the same deck, and its shares by device group.
* (ngspice's devices are silent in transient; .noise is a small-signal estimate at the awake
* operating point, with the servo's integrator in its steady state.)
*
* Shares: .noise keeps each device's output density (V/rtHz) in its spectrum plot, as
* onoise_<device> (the device's total) and onoise_<device>_<source>. The device totals are read from
* the plot's listing, put in groups by name (below), squared, summed per group and integrated over
* frequency (benches/meas/specint.ctl); a share is the group's rms at sp - sn over the gain per
* electron. The detector's leakage (an ideal source, silent in .noise) is its shot noise 2 q I_leak
* times the transfer from an input current to sp - sn, from an AC run. The rest is the total of the
* spectrum less the named groups, in quadrature; share_total_e is the total with the leakage, so
* the squares of all shares add up to its square. enc_e (the locked row) is ngspice's own integral of
* the same spectrum, without the leakage; the trapezoid reads about 0.2 % above it.
* Groups, by the device names that the netlist gives (under xch, the channel):
*   comparator     xch.xcmp.*
*   bias           xch.xbias.*, and the CSA's load-bias filter resistors xch.xcsa.xrf*
*   servo          xch.xsh.* that no other group names: the shaper's baseline holder, whatever its
*                  devices are called (today xms*, xmts, xmtf*, xmsw, xrbf*, xcbf, xcint, xma)
*   shaper_stages  the signal path after si: xqcb, xcd1, stage 2 (xq2*, xrdg2, xmt2*, xrl2*),
*                  stage 3 (xq3*, xrdg3*, xmt3*, xrl3*, xcl3*)
*   shaper_ref     the shaper's local references: vb1 (xmb1-3, xrb, xqb, xcb1) and c1ref (xmref,
*                  xrref, xcref)
*   rpz            the pole-zero network: xch.xcsa.xpz* and xcd
*   shaper_in      the shaper's input resistors at si: xch.xsh.xre, xrd, and xra (the servo's sink
*                  degeneration, whose noise enters si as theirs does)
*   rf             xch.xcsa.xr1-8 (xch.xcsa.xr*, but for the filter's xrf*)
*   bleed_load     xch.xcsa.xmb, xmp
*   q1_series      xch.xcsa.xq1a-h (the input npn's eight units and its wrapper's resistors), less q1_base
*   q1_base        Q1's base current noise: its sources _ib, _ibep (shot) and _1overfbe* (flicker)
*   rest           all else: the CSA's cascode, switches and clamp, the kit buffers, the bench
* A group that matches no device, or whose share is not a positive number, prints no figure. The
* largest device of the rest is printed (as text) beside it.
.include benches/fixture.inc
* Sparse 1.3, not KLU (the project's solver, signoff/goosefe.toml): ngspice runs no .noise with KLU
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
* gain in volts per electron from a 2 fC transient (benches/meas/gain.ctl)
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
let v_per_e = (mpeak - mbase) / (mqfc * 1e-15 / qe)
* total output noise at sp - sn, each device's density at every point (noise1: spectra, noise2:
* integrals)
* (re-read first, so that its operating point is solved from the same start as the first one)
reset
noise v(xch.sp, xch.sn) vcal dec 20 1k 1g 1
setplot noise2
let enc_e = onoise_total / tran1.v_per_e
echo "enc_e = $&enc_e"
* the figures the shares need go to a plot of their own; the transient and the per-device integrals
* are then dropped (every command costs time in proportion to the vectors held)
setplot new
set shares = $curplot
let vpe = tran1.v_per_e
let rf = op1.rf
let re = op1.re
let tk = op1.tk
let ileak = op1.ileak
destroy tran1 noise2 op1
* the spectrum plot's listing: one vector a line, sorted by name, so a device's total comes just
* before its sources (onoise_<device>_<source>)
setplot noise1
display > noise_vectors.txt
setplot $shares
foreach g q1 q1_base rf rpz shaper_in bleed_load bias servo shaper_ref shaper_stages comparator rest
  let p_{$g} = 0 * noise1.onoise_spectrum
  let n_{$g} = 0
end
let mfreq = noise1.frequency
let rest_top_p = 0
set rest_top = none
set cur = none
set isq1 = 0
fopen fh noise_vectors.txt
while 1
  fread line $fh len
  if $len lt 0
    break
  end
  strstr k "$line" "{$cur}_"
  if $k eq 4
    * a source of the current device: only Q1's base current sources are kept apart
    if $isq1 eq 1
      strstr kb "$line" "{$cur}_ib"
      strstr kf "$line" "{$cur}_1overf"
      if ($kb eq 4) or ($kf eq 4)
        strstr p "$line" ":"
        let mlen = $p - 4
        strslice src "$line" 4 $&mlen
        let p_q1_base = p_q1_base + noise1.{$src}^2
        let n_q1_base = n_q1_base + 1
      end
    end
  else
    strstr k "$line" "onoise_"
    if $k eq 4
      * a device's total: its name up to the colon (short names are padded with blanks)
      strstr p "$line" ":"
      let mlen = $p - 4
      strslice nm "$line" 4 $&mlen
      strstr p "$nm" " "
      if $p gt 0
        strslice nm "$nm" 0 $p
      end
      set cur = "$nm"
      set isq1 = 0
      set grp = rest
      strstr k "$nm" ".xch.xcmp."
      if $k ge 0
        set grp = comparator
      end
      strstr k "$nm" ".xch.xbias."
      if $k ge 0
        set grp = bias
      end
      strstr k "$nm" ".xch.xsh."
      if $k ge 0
        set grp = servo
        strstr k1 "$nm" ".xch.xsh.xqcb."
        strstr k2 "$nm" ".xch.xsh.xcd1."
        strstr k3 "$nm" ".xch.xsh.xq2"
        strstr k4 "$nm" ".xch.xsh.xq3"
        strstr k5 "$nm" ".xch.xsh.xrdg"
        strstr k6 "$nm" ".xch.xsh.xmt2"
        strstr k7 "$nm" ".xch.xsh.xmt3"
        strstr k8 "$nm" ".xch.xsh.xrl"
        strstr k9 "$nm" ".xch.xsh.xcl3"
        if ($k1 ge 0) or ($k2 ge 0) or ($k3 ge 0) or ($k4 ge 0) or ($k5 ge 0) or ($k6 ge 0) or ($k7 ge 0) or ($k8 ge 0) or ($k9 ge 0)
          set grp = shaper_stages
        end
        strstr k1 "$nm" ".xch.xsh.xmb"
        strstr k2 "$nm" ".xch.xsh.xrb."
        strstr k3 "$nm" ".xch.xsh.xqb."
        strstr k4 "$nm" ".xch.xsh.xcb1."
        strstr k5 "$nm" ".xch.xsh.xmref."
        strstr k6 "$nm" ".xch.xsh.xrref."
        strstr k7 "$nm" ".xch.xsh.xcref."
        if ($k1 ge 0) or ($k2 ge 0) or ($k3 ge 0) or ($k4 ge 0) or ($k5 ge 0) or ($k6 ge 0) or ($k7 ge 0)
          set grp = shaper_ref
        end
        strstr k1 "$nm" ".xch.xsh.xre."
        strstr k2 "$nm" ".xch.xsh.xrd."
        strstr k3 "$nm" ".xch.xsh.xra."
        if ($k1 ge 0) or ($k2 ge 0) or ($k3 ge 0)
          set grp = shaper_in
        end
      end
      strstr k "$nm" ".xch.xcsa."
      if $k ge 0
        strstr k1 "$nm" ".xch.xcsa.xr"
        if $k1 ge 0
          set grp = rf
        end
        strstr k1 "$nm" ".xch.xcsa.xrf"
        if $k1 ge 0
          set grp = bias
        end
        strstr k1 "$nm" ".xch.xcsa.xmb."
        strstr k2 "$nm" ".xch.xcsa.xmp."
        if ($k1 ge 0) or ($k2 ge 0)
          set grp = bleed_load
        end
        strstr k1 "$nm" ".xch.xcsa.xq1"
        if $k1 ge 0
          set grp = q1
          set isq1 = 1
        end
        strstr k1 "$nm" ".xch.xcsa.xpz"
        strstr k2 "$nm" ".xch.xcsa.xcd."
        if ($k1 ge 0) or ($k2 ge 0)
          set grp = rpz
        end
      end
      * the spectrum's own total is no device
      strcmp k "$nm" "onoise_spectrum"
      if $k ne 0
        let p_{$grp} = p_{$grp} + noise1.{$nm}^2
        let n_{$grp} = n_{$grp} + 1
        strcmp k "$grp" "rest"
        if $k eq 0
          let mpsd = noise1.{$nm}^2
          .include benches/meas/specint.ctl
          if mpower gt rest_top_p
            let rest_top_p = mpower
            set rest_top = "$nm"
          end
        end
      end
    end
  end
end
fclose $fh
let p_q1_series = p_q1 - p_q1_base
let n_q1_series = n_q1 * (n_q1_base gt 0)
* integrals: the total, then each group, in electrons
let mpsd = noise1.onoise_spectrum^2
.include benches/meas/specint.ctl
let e_total = sqrt(mpower) / vpe
let named2 = 0
foreach g q1_series q1_base rf rpz shaper_in bleed_load bias servo shaper_ref shaper_stages comparator
  let mpsd = p_{$g}
  .include benches/meas/specint.ctl
  let e_{$g} = sqrt(mpower) / vpe
  let named2 = named2 + e_{$g}^2 * (n_{$g} gt 0)
end
let rest2 = e_total^2 - named2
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
let n_leak = 1
let enc_rf_e = sqrt(4 * kb * tk * zint / rf) / vpe
* the rest, when the named groups leave a positive remainder
let e_rest = 0
if rest2 gt 0
  let e_rest = sqrt(rest2)
end
let share_total_e = sqrt(e_total^2 + e_leak^2)
foreach g q1_series q1_base rf rpz shaper_in bleed_load bias servo shaper_ref shaper_stages comparator leak rest
  let e = e_{$g}
  let nd = n_{$g}
  if (nd gt 0) and (e gt 0) and (e lt 1e6)
    echo "share_{$g}_e = $&e"
  else
    echo "no share for group {$g}: no device, or not a positive number"
  end
end
if (share_total_e gt 0) and (share_total_e lt 1e6)
  echo "share_total_e = $&share_total_e"
end
let rest_top_e = sqrt(rest_top_p) / vpe
echo "largest device of the rest: $rest_top ($&rest_top_e e)"
* Rf: its share from the device's own noise against 4kT/R times its transfer
echo "enc_rf_e = $&enc_rf_e"
if (n_rf gt 0) and (e_rf gt 0)
  let rf_share_vs_4kt = e_rf / enc_rf_e
  echo "rf_share_vs_4kt = $&rf_share_vs_4kt"
end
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
