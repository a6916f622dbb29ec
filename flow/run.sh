#!/usr/bin/env bash
# poise_logic through the kit's stock OpenROAD flow, then a picture of the routed GDS.
#   flow/run.sh [WORK]        (default build/flow)
set -euo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK=$(realpath -m "${1:-$ROOT/build/flow}")
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
CORES=${POISE_FLOW_CORES:-2}
# OpenROAD's OpenMP parts ignore -threads
export OMP_NUM_THREADS=$CORES
mkdir -p "$WORK"

start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" \
    NUM_CORES="$CORES" FLOW_VARIANT=base 2>&1 | tee "$WORK/flow.log" > /dev/null
test "${PIPESTATUS[0]}" -eq 0 || { echo "error: the flow failed ($WORK/flow.log)" >&2; exit 1; }
echo "flow_seconds = $(( $(date +%s) - start ))"

RESULTS=$WORK/results/ihp-sg13g2/poise_logic/base
test -s "$RESULTS/6_final.gds" || { echo "error: no routed GDS in $RESULTS" >&2; exit 1; }

# picture of the routed layout
klayout -zz -r "$ROOT/flow/layout_png.py" -rd gds="$RESULTS/6_final.gds" \
    -rd png="$WORK/logic_layout.png" -rd lyp="$FLOW_HOME/platforms/ihp-sg13g2/sg13g2.lyp" \
    -rd width=600 > "$WORK/layout_png.log" 2>&1 || { echo "error: no layout picture ($WORK/layout_png.log)" >&2; exit 1; }
