#!/usr/bin/env bash
# ldo_seq through the kit's stock OpenROAD flow, all outputs under build/flow; prints the flow's figures
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow

fail() { echo "flow: $*" >&2; exit 1; }

[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set (the OpenROAD flow scripts' flow folder)"
[ -f "$FLOW_HOME/Makefile" ] || fail "no flow Makefile under FLOW_HOME ($FLOW_HOME)"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for corner in ss_n40C_1v60 ff_n40C_1v95; do
  [ -f "$lib/sky130_fd_sc_hd__$corner.lib" ] || fail "no sky130_fd_sc_hd Liberty for $corner under PDK_ROOT"
done
for tool in make yosys openroad klayout python3; do
  command -v "$tool" >/dev/null 2>&1 || fail "$tool is not on PATH"
done

# an empty, missing or read-only HOME must not matter; abc hangs on a long TMPDIR
if [ -z "${HOME:-}" ] || [ ! -d "$HOME" ] || [ ! -w "$HOME" ]; then
  export HOME=$work/home
fi
export TMPDIR=/tmp

rm -rf "$work"
mkdir -p "$work" "$HOME"
cd "$work"

start=$SECONDS
status=0
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES="${NUM_CORES:-$(nproc)}" > flow.log 2>&1 || status=$?
echo "flow run time: $(( SECONDS - start )) s" >> flow.log
if [ $status -ne 0 ]; then
  tail -n 30 flow.log >&2
  fail "the flow stopped (exit $status); log in build/flow/flow.log"
fi

base=sky130hd/ldo_seq/base
echo "flow: run time $(( SECONDS - start )) s"
python3 "$root/flow/figures.py" "$work/reports/$base" "$work/logs/$base"
