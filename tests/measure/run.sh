#!/usr/bin/env bash
# Short tests of the benches' own measurement code (benches/meas/*.ctl, the charge meter, the
# noise shares, the flow's figures, the logic benches' figures and the model's scripts), on
# signals with known answers. Each case runs one deck with ngspice (or a script on written inputs)
# and checks its printed lines. A case whose deck does not run, or prints no figure, fails; a bad
# input must give an error and no figure.
set -u
cd "$(dirname "$0")"
pass=0; fail=0
run() { ngspice -b "$1" 2>&1; }
# value NAME OUTPUT: the number printed as "NAME = number", or nothing
value() { printf '%s\n' "$2" | sed -n "s/^$1 = \([-+0-9.eE]*\)\$/\1/p" | tail -n 1; }
# check CASE OUTPUT NAME LOW HIGH: the figure lies in [LOW, HIGH]
check() {
  local v ok=1; v=$(value "$3" "$2")
  [ -n "$v" ] && awk -v v="$v" -v lo="$4" -v hi="$5" 'BEGIN { exit !(v >= lo && v <= hi) }' && ok=0
  tally $ok "$1: $3 = $v" "$1: $3 = '${v}' (expected $4 to $5)"
}
# tally STATUS PASS-TEXT FAIL-TEXT: counts one case (status 0 passes)
tally() {
  if [ "$1" -eq 0 ]; then pass=$((pass + 1)); echo "pass  $2"; else fail=$((fail + 1)); echo "FAIL  $3"; fi
}
out=$(run falls.sp)
check falls "$out" falls_a 1 1
check falls "$out" falls_b 2 2
check falls "$out" falls_c 0 0
check falls "$out" falls_d 3 3
check falls "$out" falls_inverted_c 1 1
# the first fall's time: within 20 ns of its edge; none reads 1000 s
check falls "$out" tfall_a_us 1.0 1.02
check falls "$out" tfall_b_us 3.0 3.02
check falls "$out" tfall_c_s 1000 1001
check falls "$out" tfall_inverted_c_us 1.5 1.52
# refused CASE OUTPUT NAME...: an ngspice error, and none of the figures NAME printed
refused() {
  local c="$1" o="$2" ok=1 n; shift 2
  if printf '%s\n' "$o" | grep -q '^Error'; then
    ok=0; for n in "$@"; do [ -n "$(value "$n" "$o")" ] && ok=1; done
  fi
  tally $ok "$c: an error and no figure ($*)" "$c: a figure, or no error, from a bad input ($*)"
}
out=$(run falls_missing.sp)
refused falls_missing "$out" falls
# the same after a good call: the earlier call's vectors must not stand in for the missing input
out=$(run falls_again.sp)
check falls_again "$out" good 1 1
refused falls_again "$out" falls tfall
out=$(run settled.sp)
check settled "$out" settled_sound 1 1
check settled "$out" settled_sound_low 1 1
out=$(run settled_rail.sp)
refused settled_rail "$out" settled_rail
out=$(run settled_base.sp)
refused settled_base "$out" settled_base
out=$(run settled_missing.sp)
refused settled_missing "$out" settled_missing
out=$(run settled_double.sp)
refused settled_double "$out" settled_double
out=$(run settled_sign.sp)
refused settled_sign "$out" settled_sign
out=$(run spread.sp)
check spread "$out" spread_up 15 15
check spread "$out" spread_down 15 15
out=$(run charge.sp)
# a known charge within 1 %; 10 % more capacitance reads 10 % more, outside that band
check charge "$out" q_100f_fc 1.98 2.02
check charge "$out" q_110f_fc 2.17 2.23
out=$(run gain.sp)
# a known charge and pulse: 2 fC, baseline 10 mV, peak 310 mV at 235 ns, 0.15 V/fC, each within 1 %
check gain "$out" a_q_fc 1.98 2.02
check gain "$out" a_base 0.0099 0.0101
check gain "$out" a_peak 0.307 0.313
check gain "$out" a_tpeak_ns 234 236
check gain "$out" a_gain 0.1485 0.1515
# the two peaks in the other order: the larger is taken wherever it stands
check gain "$out" b_peak 0.307 0.313
check gain "$out" b_tpeak_ns 349 351
check gain "$out" b_gain 0.1485 0.1515
# signs: a negative charge reads a negative gain, a negative-going pulse a gain near zero
check gain "$out" c_q_fc -2.02 -1.98
check gain "$out" c_gain -0.1515 -0.1485
check gain "$out" d_gain -0.001 0.001
# the bump before the step is in the signal (taken when the window is opened there), never in A or B
check gain "$out" e_peak 0.59 0.61
out=$(run gain_missing.sp)
check gain_missing "$out" good 0.1485 0.1515
refused gain_missing "$out" gain peak
out=$(run specint.sp)
# a flat density is integrated exactly; a one-pole density reads 0.22 % high at 20 points a decade;
# the .noise of 1 MOhm into 1 pF gives kT/C
check specint "$out" flat_ratio 0.999 1.001
check specint "$out" onepole_ratio 0.995 1.01
check specint "$out" ktc_ratio 0.99 1.01
out=$(run specint_missing.sp)
check specint_missing "$out" good 3.99e-9 4.01e-9
refused specint_missing "$out" missing unequal
out=$(run settle.sp)
# VT ln 8 / R at 300.15 K and 5380 Ohm; a factor 2 or a wrong constant falls outside
check ptat "$out" ptat_ua 9.990 10.004
# 1 % and 0.1 % of a 100 ns exponential: 460.5 and 690.8 ns (a swapped band or a factor 2 falls out)
check settle "$out" w1_settle_us 0.455 0.466
check settle "$out" w1_ratio 0.999 1.001
check settle "$out" w1_ok 1 1
check settle "$out" w1_settle01_us 0.685 0.697
# an overshoot: the last entry into the band (0.601 us), not the first (0.41 us)
check settle "$out" w2_settle_us 0.595 0.607
# settled at 0.97 x: the ratio is printed, the settling time is not
check settle "$out" w3_ratio 0.969 0.971
check settle "$out" w3_ok 0 0
ok=1; [ -z "$(value w3_settle_us "$out")" ] && ok=0
tally $ok "settle: no settling time outside the band" "settle: a settling time for a waveform outside the band"
out=$(run settle_missing.sp)
ok=1; printf '%s\n' "$out" | grep -q '^Error' && [ -z "$(value settle_us "$out")" ] && ok=0
tally $ok "settle_missing: an error and no figure" "settle_missing: a figure, or no error, from a missing input"
# the same after a good call: the earlier call's vectors must not stand in for the missing input
out=$(run settle_again.sp)
check settle_again "$out" good_us 0.455 0.466
check settle_again "$out" ok 0 0
refused settle_again "$out" settle_us ratio
# the block benches' measures (benches/meas/qratio.ctl, swing.ctl: blk_csa; peak.ctl: blk_shaper;
# trip.ctl, delay.ctl: blk_comp) on known signals: a charge ratio of 0.98 over the load's baseline
# (-2.02 with it left in); the larger excursion of x, down or up, 75 mV/fC; a peak of 150 mV/fC at
# 39.5 ns, and with the lower peak first at 199.5 ns; a trip at 96.1 mV and 11.48 mV of hysteresis
# (46.1 from a rise before the trip); a delay of 10.8 ns (a fall before the step not taken)
out=$(run blk.sp)
check blk "$out" qin_fc 1.999 2.001
check blk "$out" q_ratio 0.979 0.981
check blk "$out" x_step_mv_fc 74.9 75.1
check blk "$out" x2_step_mv_fc 74.9 75.1
check blk "$out" tpeak_ns 39.4 39.6
check blk "$out" gain_mv_fc 149.9 150.1
check blk "$out" v2_tpeak_ns 199.4 199.6
check blk "$out" v2_gain_mv_fc 149.9 150.1
check blk "$out" trip_mv 96.05 96.15
check blk "$out" hyst_mv 11.43 11.53
check blk "$out" delay_ns 10.75 10.85
# the load's current, the DC value or the output missing, no release after the trip, no fall after
# the step: each refused
out=$(run blk_refused.sp)
check blk_refused "$out" good_q_ratio 0.979 0.981
check blk_refused "$out" good_x_step_mv_fc 74.9 75.1
check blk_refused "$out" good_gain_mv_fc 149.9 150.1
check blk_refused "$out" good_hyst_mv 11.43 11.53
check blk_refused "$out" good_delay_ns 10.75 10.85
refused blk_refused "$out" q_ratio x_step_mv_fc gain_mv_fc tpeak_ns hyst_mv delay_ns
# the start-up bench's judgements (benches/meas/parked.ctl, core.ctl, later.ctl) on known signals:
# the parked state at 0.95 us, then each signal in turn off its parked side; a core's ratio 1.08 in
# the band (its inverse reads 0.926), 0.88 and 1.12 out of it, an unsettled core not ok; the later of
# two times in both orders, and of two equal ones
# the main function's verdict over windows (benches/meas/windows.ctl): 5 right; 4 with the charges in
# another order and 2 hits at 1.25 fC; 1 with hits at 0.35 fC, none at 2 fC and one between the two
out=$(run windows.sp)
check windows "$out" a_correct 5 5
check windows "$out" a_qdev 0 0
check windows "$out" b_correct 4 4
check windows "$out" b_qdev 0.0497 0.0498
check windows "$out" c_correct 1 1
refused windows "$out" missing_correct
out=$(run startup.sp)
check startup "$out" parked_0 1 1
for n in vbp pd rst gate nb vcasc flag; do check startup "$out" parked_$n 0 0; done
check startup "$out" core_ratio 1.0799 1.0801
check startup "$out" core_ok 1 1
check startup "$out" core_low_ok 0 0
check startup "$out" core_high_ok 0 0
check startup "$out" core_unsettled_ok 0 0
check startup "$out" later_up 3 3
check startup "$out" later_down 3 3
check startup "$out" later_equal 2 2
# bias_ok, the ideal current or the second time missing: each refused
out=$(run startup_missing.sp)
check startup_missing "$out" good_parked 1 1
check startup_missing "$out" good_core_ok 1 1
check startup_missing "$out" good_later 3 3
refused startup_missing "$out" parked core_ok core_ratio later
# the phase margin (benches/meas/pm.ctl: loop, blr, blrfast) of return ratios with known margins:
# one crossing (51.83 deg at 786.15 kHz, a peaking of 1.249 dB), and three crossings, the last one
# counting, its margin the smaller (B1: 63.18 deg at 839.2 kHz; the first 130.4 deg) and the larger
# (B2: 119.40 deg at 340.9 kHz; the first 96.2 deg); the peaking band's top is read (0.829 dB)
out=$(run pm.sp)
check pm "$out" a_pm_deg 51.70 51.95
check pm "$out" a_fc_khz 783 790
check pm "$out" a_peak_db 1.24 1.26
check pm "$out" b1_pm_deg 63.05 63.30
check pm "$out" b1_fc_khz 836 842
check pm "$out" b2_pm_deg 119.30 119.50
check pm "$out" b2_fc_khz 339 343
check pm "$out" a_peak_band_db 0.82 0.84
# T of the wrong sign (a margin over 180 deg), T = 0 (no crossing) and T missing: each refused
out=$(run pm_refused.sp)
check pm_refused "$out" good 51.70 51.95
refused pm_refused "$out" sign zero zero_fc missing missing_peak
# the ENC (benches/meas/enc.ctl: noise) from a known step and ngspice's .noise of 1 MOhm into 1 pF:
# sqrt(kT/C) over 24.033 uV per electron, 2.678 e; twice the charge, twice the ENC (5.356 e)
out=$(run enc.sp)
check enc "$out" a_vpe_uv 24.03 24.04
check enc "$out" a_enc_e 2.675 2.681
check enc "$out" b_enc_e 5.350 5.362
# a charge of the wrong sign, a negative-going pulse and the noise missing: each refused
out=$(run enc_refused.sp)
check enc_refused "$out" good 2.675 2.681
refused enc_refused "$out" sign falling missing
# the threshold search (benches/meas/bisect.ctl, trial.ctl: thresh) on an output whose threshold is
# known: 7 trials from 0.2 to 1.2 fC bracket 0.537 fC in [0.5359, 0.5438] and 0.913 fC in
# [0.9109, 0.9188] (a swapped verdict reads the bracket's other end, a dip before the window read
# 0.2039); an output low at rest hits at every charge (0.2039)
out=$(run thresh.sp)
check thresh "$out" a_thr_fc 0.5398 0.5399
check thresh "$out" b_thr_fc 0.9148 0.9149
check thresh "$out" c_thr_fc 0.2039 0.2040
# a trial with its output, or its level, missing: the search stops with no threshold
out=$(run thresh_missing.sp)
refused thresh_missing "$out" no_wave_thr_fc no_level_thr_fc
# the wake bench's measures (benches/meas/ready.ctl, hits.ctl, gaindev.ctl) on signals with known
# answers: ready 1.8495 us after en (a glitch before en is not taken); false hits 3 (2 before the
# pulse, its second hit), 0 for the pulse's own hit, 0 for none (rises counted for falls give 2);
# gain 167.5 against 150 mV/fC, 11.667 % (the channel's own baseline, a drift left in or a bump after
# the window each read otherwise), the same with the lower peak first; the charge of the wrong sign
# reads 211.67 %, not 11.667 %
out=$(run wake.sp)
check wake "$out" ready_us 1.8490 1.8500
check wake "$out" h1_pre 2 2
check wake "$out" h1_early 2 2
check wake "$out" h1_false 3 3
check wake "$out" h2_pre 0 0
check wake "$out" h2_early 1 1
check wake "$out" h2_false 0 0
check wake "$out" h3_early 0 0
check wake "$out" h3_false 0 0
check wake "$out" gref 149.9 150.1
check wake "$out" q1_fc 1.998 2.002
check wake "$out" g1 167.3 167.7
check wake "$out" gain_dev_pct 11.6 11.73
check wake "$out" vd2_g1 167.3 167.7
check wake "$out" neg_gain_dev_pct 211.5 211.8
# a ready that never rises after en, no output vector, a reference of negative gain, no meter
# current: each refused
out=$(run wake_refused.sp)
check wake_refused "$out" good_ready_us 1.8490 1.8500
check wake_refused "$out" good_false_hits 0 0
check wake_refused "$out" good_gain_dev_pct 11.6 11.73
refused wake_refused "$out" late_ready_us no_wave_false_hits neg_ref_gain_dev_pct no_cur_gain_dev_pct
# the operating-point guard (benches/meas/opcheck.sh) on logs written for it (tests/cases/opcheck):
# a sound log passes silently; a fallback in the first or a later analysis, a log with no analysis,
# an empty and a missing log are each refused with an error line
op() { sh ../../benches/meas/opcheck.sh "../cases/opcheck/$1" 2>&1; }
out=$(op sound.log)
ok=1; [ -z "$out" ] && ok=0
tally $ok "opcheck sound: no error" "opcheck sound: '$out'"
for c in fallback fallback_second noanalysis empty missing; do
  out=$(op $c.log)
  ok=1; printf '%s\n' "$out" | grep -q '^Error: opcheck' && ok=0
  tally $ok "opcheck $c: refused" "opcheck $c: not refused ('$out')"
done
# a deck known to fail its start (Newton, gmin and source stepping off): ngspice takes its transient
# fallback and the deck prints a figure; the guard refuses that run
log=$(mktemp); ngspice -b ../cases/opcheck/fallback_deck.sp > "$log" 2>&1
out=$(sh ../../benches/meas/opcheck.sh "$log" 2>&1)
ok=1; [ -n "$(value va "$(cat "$log")")" ] && printf '%s\n' "$out" | grep -q '^Error: opcheck: 1 operating point' && ok=0
tally $ok "opcheck on a deck that fails its start: a figure printed, the run refused" "opcheck on a deck that fails its start: not refused ('$out')"
rm -f "$log"
out=$(SIGNOFF_DIR=../cases/opcheck/none sh ../../benches/meas/opcheck.sh 2>&1)
ok=1; printf '%s\n' "$out" | grep -q '^Error: opcheck: no ngspice log' && ok=0
tally $ok "opcheck with no run folder: refused" "opcheck with no run folder: not refused ('$out')"
# the noise shares by device group (benches/meas/noise_shares.py) on a netlist and spectra written
# for them (tests/cases/noise_shares): devices numbered as an extraction numbers them, each group's
# share known (cells.spice), every one distinct, so a swapped group or a factor 2 falls outside
ns() { python3 ../../benches/meas/noise_shares.py "$@" 2>&1; }
out=$(ns ../cases/noise_shares)
check shares "$out" share_q1_series_e 56.51 56.63
check shares "$out" share_q1_base_e 42.38 42.47
check shares "$out" share_rf_e 19.98 20.02
check shares "$out" share_rpz_e 16.98 17.02
check shares "$out" share_shaper_in_e 12.98 13.02
check shares "$out" share_bleed_load_e 24.97 25.03
check shares "$out" share_bias_e 10.99 11.01
check shares "$out" share_servo_e 5.99 6.01
check shares "$out" share_shaper_ref_e 8.99 9.01
check shares "$out" share_shaper_stages_e 7.99 8.01
check shares "$out" share_comparator_e 3.99 4.01
check shares "$out" share_leak_e 9.99 10.01
# the rest: the devices that no rule places (three resistors on one net, a power-down inverter, a
# decoupling MIM) with the cascode and the bench's own: sqrt(29) e, the cascode the largest
check shares "$out" share_rest_e 5.380 5.390
check shares "$out" share_total_e 83.16 83.33
check shares "$out" rf_share_vs_4kt 0.799 0.801
ok=1; printf '%s\n' "$out" | grep -q '^largest device of the rest: xch\.xcsa\.x50 ' && ok=0
tally $ok "shares: the cascode is the largest of the rest" "shares: another largest of the rest"
# ngspice's own spectra (a binary raw file) of two resistor chains loaded by 1 nF: kT/C, Rf 2/3 of
# it and Rpz 1/3 (the trapezoid reads 0.1 % high at 20 points a decade)
tmp=$(mktemp -d); trap 'rm -rf "$tmp"' EXIT
mkdir "$tmp/ktc" && cp ../cases/noise_shares/ktc.sp "$tmp/ktc/run.sp" && (cd "$tmp/ktc" && ngspice -b run.sp >/dev/null 2>&1)
out=$(ns "$tmp/ktc")
check shares_ktc "$out" share_rf_e 1.659 1.671
check shares_ktc "$out" share_rpz_e 1.173 1.182
check shares_ktc "$out" share_total_e 2.031 2.046
# nsrefused CASE OUTPUT STATUS: an error line, a failing status and no share
nsrefused() {
  local ok=1
  if [ "$3" -ne 0 ] && printf '%s\n' "$2" | grep -q '^Error: noise_shares' && ! printf '%s\n' "$2" | grep -q '^share_'; then ok=0; fi
  tally $ok "shares $1: refused" "shares $1: not refused ('$2')"
}
# variant CASE: a copy of the cases' folder to spoil, in $tmp/CASE
variant() { rm -rf "${tmp:?}/$1"; cp -r ../cases/noise_shares "$tmp/$1"; }
variant no_netlist; rm "$tmp/no_netlist/run.sp"
out=$(ns "$tmp/no_netlist"); nsrefused no_netlist "$out" $?
variant no_cells; rm "$tmp/no_cells/cells.spice"
out=$(ns "$tmp/no_cells"); nsrefused no_cells "$out" $?
variant bad_line; sed -i 's/^X7 n1 in vss vss npn13g2.*/X7 n1/' "$tmp/bad_line/cells.spice"
out=$(ns "$tmp/bad_line"); nsrefused bad_line "$out" $?
variant bad_ports; sed -i 's/^xcmp sp sn /xcmp sp /' "$tmp/bad_ports/run.sp"
out=$(ns "$tmp/bad_ports"); nsrefused bad_ports "$out" $?
# the cascode is in the spectra but not in the netlist
variant not_in_netlist; sed -i '/^X50 /d' "$tmp/not_in_netlist/cells.spice"
out=$(ns "$tmp/not_in_netlist"); nsrefused not_in_netlist "$out" $?
# one of Rf's segments is in the netlist but not in the spectra, whose total still holds it
variant not_in_spectra; cp ../cases/noise_shares/missing_device.raw "$tmp/not_in_spectra/noise_spectra.raw"
out=$(ns "$tmp/not_in_spectra"); nsrefused not_in_spectra "$out" $?
variant bad_value; sed -i '0,/e-09$/s//e-0z/' "$tmp/bad_value/noise_spectra.raw"
out=$(ns "$tmp/bad_value"); nsrefused bad_value "$out" $?
variant cut_spectra; head -n -10 ../cases/noise_shares/noise_spectra.raw > "$tmp/cut_spectra/noise_spectra.raw"
out=$(ns "$tmp/cut_spectra"); nsrefused cut_spectra "$out" $?
variant no_spectra; rm "$tmp/no_spectra/noise_spectra.raw"
out=$(ns "$tmp/no_spectra"); nsrefused no_spectra "$out" $?
variant no_figures; rm "$tmp/no_figures/noise_figures.txt"
out=$(ns "$tmp/no_figures"); nsrefused no_figures "$out" $?
variant bad_figures; sed -i 's/^v_per_e = .*/v_per_e = 1.0e-06x/' "$tmp/bad_figures/noise_figures.txt"
out=$(ns "$tmp/bad_figures"); nsrefused bad_figures "$out" $?
out=$(SIGNOFF_DIR= ns); nsrefused no_folder "$out" $?
# the flow's figures (flow/figures.py) on corner and router reports written for them
# (tests/cases/flow): the worst of unequal slacks with the worst corner and group first and last, a
# negative slack kept negative, the router's violations counted against its own count; a missing
# section or file, an unreadable slack or log, no count, or counts that disagree: each refused with
# an error line and a failing status, and no figure
fig() { python3 ../../flow/figures.py "../cases/flow/$1" "../cases/flow/$2" "../cases/flow/$3" 2>&1; }
out=$(fig corners_a.rpt route_drc_0.rpt route_0.json)
check flow_a "$out" setup_slack_ns 18.9465 18.9467
check flow_a "$out" hold_slack_ns 0.1073 0.1075
check flow_a "$out" route_drc 0 0
out=$(fig corners_b.rpt route_drc_3.rpt route_3.json)
check flow_b "$out" setup_slack_ns -0.1235 -0.1233
check flow_b "$out" hold_slack_ns 0.0320 0.0322
check flow_b "$out" route_drc 3 3
# the router's own report of a run stopped after its second pass (16 violations, 5_2_route.json's count)
out=$(fig corners_a.rpt route_drc_16.rpt route_16.json)
check flow_drc16 "$out" route_drc 16 16
# figrefused CASE CORNERS DRC JSON
figrefused() {
  local c="$1" o st ok=1; shift
  o=$(fig "$@"); st=$?
  if [ "$st" -ne 0 ] && printf '%s\n' "$o" | grep -q '^Error: figures.py' && ! printf '%s\n' "$o" | grep -q ' = '; then ok=0; fi
  tally $ok "flow $c: refused" "flow $c: not refused ('$o')"
}
figrefused no_fast_hold corners_no_fast_hold.rpt route_drc_0.rpt route_0.json
figrefused garbled_slack corners_garbled.rpt route_drc_0.rpt route_0.json
figrefused no_corners missing.rpt route_drc_0.rpt route_0.json
figrefused no_drc_report corners_a.rpt missing.rpt route_0.json
figrefused drc_disagree corners_a.rpt route_drc_3.rpt route_2.json
figrefused drc_none_listed corners_a.rpt route_drc_0.rpt route_3.json
figrefused no_drc_count corners_a.rpt route_drc_0.rpt route_nokey.json
figrefused garbled_log corners_a.rpt route_drc_3.rpt route_garbled.json
# the model's scripts on written inputs (tests/cases/model), through tests/measure/model.py (their own
# functions; no ngspice or Icarus run). params.py: a deck's project includes written in, nested, the
# blocks' own files left out, the kit's kept whole; an include loop and a missing include refused;
# the figures of a log (the last value under each name), and a missing figure, a garbled number, nan,
# inf, a transient-fallback log and ngspice's failing status each refused with an error line and no
# figure. records.py: the S-curve fit on the normal integral itself (to half its grid step) and on
# whole hits; the Rice comparison on rates at Rice's own (37 ns, 1 ms); twice Rice's rate at 3 sigma
# (48 -> 96 hits) refused, three times it at 3.5 sigma with 30 hits refused and with 29 (under the
# 30 the check needs) not; a line missing, unreadable or garbled, and a parameter that is no number,
# each refused
C=../cases/model
mp() { python3 model.py "$@" 2>&1; }
# mprefused CASE PATTERN ARGS...: a failing status, the script's error line (PATTERN) and no figure
mprefused() {
  local c="$1" pat="$2" o st ok=1; shift 2
  o=$(mp "$@"); st=$?
  if [ "$st" -ne 0 ] && printf '%s\n' "$o" | grep -q "$pat" && ! printf '%s\n' "$o" | grep -q '^[a-z_0-9]* = '; then ok=0; fi
  tally $ok "$c: refused" "$c: not refused ('$o')"
}
out=$(mp expand $C/root benches/deck.sp)
ok=1; [ "$(printf '%s\n' "$out" | sed "s|$PDK_ROOT|\$PDK_ROOT|")" = "$(cat $C/deck_expanded.txt)" ] && ok=0
tally $ok "params expand: the deck as expected" "params expand: '$out'"
mprefused params_include_loop '^model: include loop' expand $C/root benches/loop.sp
mprefused params_include_missing '^model: no include file' expand $C/root benches/missing.sp
out=$(mp parse $C/sound.log gain_mv_fc tpeak_ns base_mv)
check params_parse "$out" gain_mv_fc 149.969 149.969
check params_parse "$out" tpeak_ns 36.9022 36.9022
check params_parse "$out" base_mv 0.0520548 0.0520548
for c in no_tpeak garbled nan inf; do
  mprefused params_$c '^model: figure' parse $C/$c.log gain_mv_fc tpeak_ns base_mv
done
out=$(mp deck $C/sound.log 0 gain_mv_fc tpeak_ns base_mv)
check params_deck "$out" gain_mv_fc 149.969 149.969
ok=1; [ "$(printf '%s\n' "$out" | sed -n '1,3p')" = "$(printf '| * model parameters: benches/deck.sp at this corner\n| .include header.lib\n| .include netlist.spice')" ] && ok=0
tally $ok "params deck: its title, the header and the netlist first" "params deck: '$(printf '%s\n' "$out" | head -n 3)'"
mprefused params_fallback 'transient fallback' deck $C/fallback.log 0 gain_mv_fc tpeak_ns base_mv
mprefused params_status 'ngspice exited 1' deck $C/sound.log 1 gain_mv_fc tpeak_ns base_mv
out=$(mp fit 0.6537 0.1123)
check records_fit "$out" q50_fc 0.6512 0.6562
check records_fit "$out" sigma_fc 0.1113 0.1133
out=$(mp fit 0.8213 0.0517)
check records_fit2 "$out" q50_fc 0.8188 0.8238
check records_fit2 "$out" sigma_fc 0.0507 0.0527
rdir=$tmp/records
out=$(mp records $C/params.svh $C/scurve.txt $C/noisehit.txt $rdir); st=$?
ok=1; [ "$st" -eq 0 ] && ! printf '%s\n' "$out" | grep -q '^FAIL' && ok=0
tally $ok "records: no check fails" "records: '$out'"
ok=1; grep -qx '# fit: q50_fc = 0.6550, sigma_fc = 0.1120 (699 e)' $rdir/scurve.csv \
  && grep -qx '# model: threshold_fc = 0.6537, enc_fc = 0.1122 (700 e)' $rdir/scurve.csv && ok=0
tally $ok "records: the fit 0.6550 / 0.1120 fC against 0.6537 / 0.1122" "records: '$(grep '^#' $rdir/scurve.csv)'"
ok=1; grep -qx '3.0,50.47,48,1000.0,48000,47785,1.004' $rdir/noisehit.csv && grep -qx '1.0,16.82,2609,1000.0,2.609e+06,2.609e+06,1.000' $rdir/noisehit.csv && ok=0
tally $ok "records: Rice's rate at 1 and 3 sigma" "records: '$(cat $rdir/noisehit.csv)'"
out=$(mp records $C/params.svh $C/scurve.txt $C/noisehit_high.txt $rdir/high); st=$?
ok=1; [ "$st" -ne 0 ] && printf '%s\n' "$out" | grep -q '^FAIL noise-hit rate at 3.0 sigma' && ok=0
tally $ok "records: twice Rice's rate at 3 sigma fails" "records: twice Rice's rate not failed ('$out')"
out=$(mp records $C/params.svh $C/scurve.txt $C/noisehit_30.txt $rdir/h30); st=$?
ok=1; [ "$st" -ne 0 ] && printf '%s\n' "$out" | grep -q '^FAIL noise-hit rate at 3.5 sigma' && ok=0
tally $ok "records: 30 hits at three times Rice's rate fail" "records: 30 hits at three times Rice's rate not failed ('$out')"
out=$(mp records $C/params.svh $C/scurve.txt $C/noisehit_few.txt $rdir/few); st=$?
ok=1; [ "$st" -eq 0 ] && ! printf '%s\n' "$out" | grep -q '^FAIL' && ok=0
tally $ok "records: 29 hits are too few to fail" "records: 29 hits failed ('$out')"
for c in scurve_short scurve_unread scurve_garbled; do
  mprefused records_$c '^records: scurve' records $C/params.svh $C/$c.txt $C/noisehit.txt $rdir/$c
done
for c in noisehit_short noisehit_unread; do
  mprefused records_$c '^records: noisehit' records $C/params.svh $C/scurve.txt $C/$c.txt $rdir/$c
done
sed 's/GF_ENC_E 700/GF_ENC_E 7OO/' $C/params.svh > $tmp/garbled.svh
mprefused records_params_garbled '^records: .*GF_ENC_E is not a number' records $tmp/garbled.svh $C/scurve.txt $C/noisehit.txt $rdir/g
grep -v GF_TPEAK_NS $C/params.svh > $tmp/short.svh
mprefused records_params_missing '^records: .*GF_TPEAK_NS missing' records $tmp/short.svh $C/scurve.txt $C/noisehit.txt $rdir/m
# the logic benches (benches/logic/run.sh) on a copy of the logic, the model and the benches: as it
# stands the three figures at 0; with ready's reset removed (tests/cases/logic/ready_no_reset.patch)
# the reset test counts ready once in each of the 36 copies; with a figure's line gone, garbled or
# printed twice, or a bench that does not compile, run.sh fails
cases=$(cd ../cases && pwd)
lcopy() {
  rm -rf "$tmp/logic" && mkdir -p "$tmp/logic/benches" && cp -r ../../benches/logic "$tmp/logic/benches/" \
    && cp -r ../../rtl ../../model "$tmp/logic/"
}
lrun() { (cd "$tmp/logic" && SIGNOFF_DIR= sh benches/logic/run.sh 2>&1); }
lcopy; out=$(lrun)
check logic "$out" failures 0 0
check logic "$out" reset_x 0 0
check logic "$out" count_misses 0 0
lcopy; (cd "$tmp/logic" && git apply "$cases/logic/ready_no_reset.patch")
out=$(lrun)
check logic_ready_no_reset "$out" reset_x 36 36
ok=1; [ "$(printf '%s\n' "$out" | grep -c '^unknown in reset: .*: ready = x')" -eq 36 ] && ok=0
tally $ok "logic_ready_no_reset: each unknown ready listed" "logic_ready_no_reset: the unknown readys not listed"
# lrefused CASE: run.sh fails with an error line
lrefused() {
  local o st ok=1
  o=$(lrun); st=$?
  if [ "$st" -ne 0 ] && printf '%s\n' "$o" | grep -q '^Error: logic'; then ok=0; fi
  tally $ok "$1: run.sh fails" "$1: run.sh did not fail ('$o')"
}
lcopy; sed -i '/"reset_x = %0d"/d' "$tmp/logic/benches/logic/reset_tb.sv"; lrefused logic_no_reset_line
lcopy; sed -i 's/"failures = %0d"/"failures: %0d"/' "$tmp/logic/benches/logic/sequencer_tb.sv"; lrefused logic_garbled_line
lcopy; sed -i '/"count_misses = %0d"/d' "$tmp/logic/benches/logic/count_tb.sv"; lrefused logic_no_count_line
lcopy; sed -i 's/^\( *\)\$display("count_misses = %0d", count_misses);/&\n\1$display("count_misses = %0d", count_misses);/' \
  "$tmp/logic/benches/logic/count_tb.sv"; lrefused logic_count_line_twice
lcopy; sed -i 's/^endmodule//' "$tmp/logic/rtl/sequencer.sv"; lrefused logic_no_compile
echo "measure: $pass passed, $fail failed"
[ "$fail" -eq 0 ]
