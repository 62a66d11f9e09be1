#!/usr/bin/env bash
# Sequencer through the OpenROAD flow

set -euo pipefail
cd "$(dirname "$0")/.."

fail() { echo "flow: $*" >&2; exit 1; }

# check the kit, the flow and the tools
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set; it must name OpenROAD-flow-scripts' flow folder"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set; it must name the folder that holds sky130A"
[ -f "$FLOW_HOME/Makefile" ] || fail "no Makefile in FLOW_HOME ($FLOW_HOME)"
[ -d "$FLOW_HOME/platforms/sky130hd" ] || fail "no sky130hd platform in $FLOW_HOME/platforms"
[ -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] || fail "no sky130_fd_sc_hd Liberty under $PDK_ROOT/sky130A"
for tool in make yosys openroad klayout python3; do
    command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done

# start from an empty work folder
work="$PWD/build/flow"
rm -rf "$work"
mkdir -p "$work"
export TMPDIR=/tmp

# keep the caller's make options and variables out of the flow's own make
unset MAKEFLAGS MFLAGS MAKEOVERRIDES MAKELEVEL
cores=$(nproc)
[ "$cores" -le 2 ] || cores=2

# run the stock flow from synthesis to the final layout
echo "flow: running the flow on $cores cores into $work (log in flow.log)"
start=$SECONDS
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores" finish \
    > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log"; fail "the flow failed; see $work/flow.log"; }
echo "flow: finished in $((SECONDS - start)) s"

# hand the routed netlist to the logic bench
results="$work/results/sky130hd/sequencer/base"
[ -s "$results/6_final.v" ] || fail "the flow left no $results/6_final.v"
cp "$results/6_final.v" "$work/sequencer.routed.v"
echo "flow: wrote $work/sequencer.routed.v"
