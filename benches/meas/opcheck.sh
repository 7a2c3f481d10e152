#!/bin/sh
# opcheck.sh: refuses a bench run whose operating point came from ngspice's transient fallback.
# Run by signoff after each run of a deck (post = "sh benches/meas/opcheck.sh"), it reads the run's
# ngspice log (LOG, default $SIGNOFF_DIR/run.log). When direct Newton, gmin stepping and source
# stepping all fail, ngspice does not stop: it runs a transient from a cold start ("Note:
# Transient op started") and takes wherever that ends as the operating point, and the deck goes on
# to print figures from a channel that may not be in its real state. This prints a line "Error: ..."
# for such a run, which voids it (no figure is judged), and the same for a missing or empty log, or
# one in which ngspice ran no analysis. A sound run prints nothing.
log="${1:-${SIGNOFF_DIR:-.}/run.log}"
if [ ! -s "$log" ]; then
  echo "Error: opcheck: no ngspice log at $log"
  exit 0
fi
if ! grep -q "^Doing analysis at TEMP" "$log"; then
  echo "Error: opcheck: ngspice ran no analysis in $log"
  exit 0
fi
n=$(grep -c "Transient op started" "$log")
if [ "$n" -gt 0 ]; then
  echo "Error: opcheck: $n operating point(s) from ngspice's transient fallback in $log; no figure is taken from this run"
fi
exit 0
