#!/bin/sh
# A wrong corner or kit name stops `make sim` with a clear message, before any simulation.
set -u
fail=0

out=$(make -s sim CORNER=nokit 2>&1) && { echo "FAIL: make sim CORNER=nokit succeeded"; fail=1; }
echo "$out" | grep -q "no corner 'nokit'" || { echo "FAIL: unclear message for a wrong corner: $out"; fail=1; }

# a row's name is no corner
out=$(make -s sim CORNER=iq 2>&1) && { echo "FAIL: make sim CORNER=iq succeeded"; fail=1; }
echo "$out" | grep -q "no corner 'iq'" || { echo "FAIL: unclear message for a row's name as corner: $out"; fail=1; }

# every corner passes the guard; SIGNOFF=true, so that nothing is simulated
for corner in tt ss_cold ss_hot ff_cold ff_hot; do
  out=$(make -s sim CORNER=$corner SIGNOFF=true 2>&1) || { echo "FAIL: make sim CORNER=$corner refused: $out"; fail=1; }
done

out=$(make -s sim PDK=nokit 2>&1) && { echo "FAIL: make sim PDK=nokit succeeded"; fail=1; }
echo "$out" | grep -q "no process kit 'nokit'" || { echo "FAIL: unclear message for a wrong kit: $out"; fail=1; }

[ $fail = 0 ] && echo "names: wrong corner and kit names are refused, the five corners pass"
exit $fail
