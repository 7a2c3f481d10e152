#!/usr/bin/env bash
# Short tests of the benches' own measurement code (benches/meas/*.ctl and the charge meter), on
# signals with known answers. Each case runs one deck with ngspice and checks its printed lines.
# A case whose deck does not run, or prints no figure, fails.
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
out=$(run falls_missing.sp)
ok=1; printf '%s\n' "$out" | grep -q '^Error' && [ -z "$(value falls "$out")" ] && ok=0
tally $ok "falls_missing: an error and no figure" "falls_missing: a figure, or no error, from a missing input"
out=$(run spread.sp)
check spread "$out" spread_up 15 15
check spread "$out" spread_down 15 15
out=$(run charge.sp)
# a known charge within 1 %; 10 % more capacitance reads 10 % more, outside that band
check charge "$out" q_100f_fc 1.98 2.02
check charge "$out" q_110f_fc 2.17 2.23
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
echo "measure: $pass passed, $fail failed"
[ "$fail" -eq 0 ]
