#!/bin/sh
# A wrong corner or kit name stops `make sim` with a clear message, before any simulation.
set -u
fail=0

out=$(make -s sim CORNER=nokit 2>&1) && { echo "FAIL: make sim CORNER=nokit succeeded"; fail=1; }
echo "$out" | grep -q "no corner 'nokit'" || { echo "FAIL: unclear message for a wrong corner: $out"; fail=1; }

out=$(make -s sim PDK=nokit 2>&1) && { echo "FAIL: make sim PDK=nokit succeeded"; fail=1; }
echo "$out" | grep -q "no process kit 'nokit'" || { echo "FAIL: unclear message for a wrong kit: $out"; fail=1; }

[ $fail = 0 ] && echo "names: wrong corner and kit names are refused"
exit $fail
