#!/usr/bin/env bash
# The sequencer through the kit's OpenROAD flow, its figures, and its SPICE netlist typed out from the run
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="${1:-build/sequencer_flow}"
mkdir -p "$work"
work="$(cd "$work" && pwd)"

for tool in openroad yosys; do
  command -v "$tool" >/dev/null || { echo "sequencer_flow: $tool is not installed"; exit 1; }
done
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
[ -f "$FLOW_HOME/Makefile" ] || { echo "sequencer_flow: no OpenROAD flow in $FLOW_HOME"; exit 1; }
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"

# a fresh run every time, so that no figure comes from an older one
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/plumwell_sequencer.sp"
export TMPDIR=/tmp
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
     NUM_CORES=2 > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log"
  echo "sequencer_flow: the flow failed, see $work/flow.log"
  exit 1
fi

PYTHONPATH="$root/python" python3 -m plumwell.flowreport "$work"

python3 "$root/scripts/sequencer_routed.py" "$work/results/sky130hd/plumwell_sequencer/base" \
  "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" \
  "$root/rtl/plumwell_sequencer.sv" "$work/plumwell_sequencer.sp"
