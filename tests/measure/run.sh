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
  local v; v=$(value "$3" "$2")
  if [ -n "$v" ] && awk -v v="$v" -v lo="$4" -v hi="$5" 'BEGIN { exit !(v >= lo && v <= hi) }'; then
    pass=$((pass + 1)); echo "pass  $1: $3 = $v"
  else
    fail=$((fail + 1)); echo "FAIL  $1: $3 = '${v}' (expected $4 to $5)"
  fi
}
out=$(run falls.sp)
check falls "$out" falls_a 1 1
check falls "$out" falls_b 2 2
check falls "$out" falls_c 0 0
check falls "$out" falls_d 3 3
check falls "$out" falls_inverted_c 1 1
out=$(run falls_missing.sp)
if printf '%s\n' "$out" | grep -q '^Error' && [ -z "$(value falls "$out")" ]; then
  pass=$((pass + 1)); echo "pass  falls_missing: an error and no figure"
else
  fail=$((fail + 1)); echo "FAIL  falls_missing: a figure came out of a missing input"
fi
out=$(run spread.sp)
check spread "$out" spread_up 15 15
check spread "$out" spread_down 15 15
out=$(run charge.sp)
# a known charge within 1 %; the 10 % larger capacitor must fall outside that band
check charge "$out" q_100f_fc 1.98 2.02
v=$(value q_110f_fc "$out")
if [ -n "$v" ] && awk -v v="$v" 'BEGIN { exit !(v > 2.02 && v > 2.15 && v < 2.25) }'; then
  pass=$((pass + 1)); echo "pass  charge: 110 fF reads $v fC, outside the 1 % band of 2 fC"
else
  fail=$((fail + 1)); echo "FAIL  charge: 110 fF reads '$v' fC"
fi
echo "measure: $pass passed, $fail failed"
[ "$fail" -eq 0 ]
