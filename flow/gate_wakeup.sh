#!/usr/bin/env bash
# wake-up at tt with the routed sequencer on the kit's transistor-level cells, beside the d_cosim run
set -euo pipefail
cd "$(dirname "$0")/.."
out=build/gate_wakeup
routed=build/flow/results/sky130hd/ldo_seq/base
jobs=${JOBS:-2}

fail() { echo "gate-wakeup: $*" >&2; exit 1; }

[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
[ -f "$cells" ] || fail "no sky130_fd_sc_hd SPICE under PDK_ROOT"
for view in 6_final.v 6_final.spef; do
  [ -f "$routed/$view" ] || fail "no routed $view under $routed (make flow)"
done

rm -rf "$out"
mkdir -p "$out"
python3 flow/gate_logic.py "$routed/6_final.v" "$routed/6_final.spef" "$cells" "$out/ldo_logic.spice"

# the wake-up deck and configuration, with the gate-level ldo_logic in place of d_cosim's
sed -e '/d_cosim/d' -e "s|\$ROOT/cells/ldo_logic.spice|\$ROOT/$out/ldo_logic.spice|" \
  benches/wakeup.sp > "$out/wakeup.sp"
sed -e "s|^deck = \"benches/wakeup.sp\"|deck = \"$out/wakeup.sp\"|" signoff/ldo.toml > "$out/ldo.toml"
grep -q "$out/ldo_logic.spice" "$out/wakeup.sp" || fail "the wake-up deck no longer includes cells/ldo_logic.spice"
! grep -q d_cosim "$out/wakeup.sp" || fail "d_cosim left in the wake-up deck"
grep -q "^deck = \"$out/wakeup.sp\"" "$out/ldo.toml" || fail "no wakeup bench in signoff/ldo.toml"

echo "== gates (routed netlist, transistor level)"
signoff sim "$out/ldo.toml" wakeup --corner tt --samples 0 --out "$out/gates" -j "$jobs"
echo "== d_cosim"
signoff sim signoff/ldo.toml wakeup --corner tt --samples 0 --out "$out/dcosim" -j "$jobs"
