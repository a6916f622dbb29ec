#!/usr/bin/env bash
# By-hand static timing of poise_logic at the slow corner: yosys to the kit's cells, then OpenSTA.
#
#   tools/logic_sta.sh [OUT]        (default build/logic_sta)
#   FLAT=1 tools/logic_sta.sh OUT   flattens before abc, as the flow does
#
# It leaves out what the flow adds: placement, wires (no wire load, no parasitics), the clock
# trees (ideal clocks with a fixed transition), the reset trees (not timed, see the .tcl), and the
# flow's buffering of flop outputs and its resizing. abc's own buffering and sizing are kept.
set -euo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
OUT=$(realpath -m "${1:-$ROOT/build/logic_sta}")
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
LIB=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
mkdir -p "$OUT"

SOURCES=$(grep -v -e '^\s*$' -e '^\s*#' -e '^\s*//' "$ROOT/rtl/poise_logic.f" | sed "s|^|$ROOT/|" | tr '\n' ' ')
DONT_USE="-dont_use sg13g2_sighold -dont_use sg13g2_antennanp -dont_use sg13g2_lgcp_1 -dont_use sg13g2_slgcp_1 -dont_use sg13g2_dlygate4sd1_1 -dont_use sg13g2_dlygate4sd2_1 -dont_use sg13g2_dlygate4sd3_1"

# The flow's own synthesis steps: Kogge-Stone carry look-ahead for yosys's adders, then abc with
# the flow's speed script (delay-oriented balancing, buffering and sizing). Unlike the flow, the
# modules stay apart until abc has mapped them: on one flat netlist abc relaxes every path to the
# depth of the CLK_REF logic and maps CLK_DIV's adders as ripple chains.
LCU_MAP=${ORFS_ROOT:-/opt/orfs}/flow/platforms/common/lcu_kogge_stone.v
ROUND="&st;&syn2;&if,-g,-K,6;&synch2;&nf"
ABC_SCRIPT="+&get,-n;&st;&dch;&nf;$ROUND;$ROUND;$ROUND;$ROUND;$ROUND;&put;buffer,-c;topo;stime,-c;upsize,-c;dnsize,-c"

FLATTEN=$([ "${FLAT:-0}" = 1 ] && echo -flatten || true)

yosys -q -l "$OUT/yosys.log" -p "
    read_slang --keep-hierarchy $SOURCES
    synth -top poise_logic $FLATTEN -extra-map $LCU_MAP
    dfflibmap -liberty $LIB $DONT_USE
    abc -D 4000 -liberty $LIB $DONT_USE -script $ABC_SCRIPT
    flatten
    opt_clean
    hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
    setundef -zero
    opt_clean -purge
    tee -o $OUT/stat.txt stat -liberty $LIB
    write_verilog -noattr -noexpr $OUT/poise_logic.v
"

# timing
LIB=$LIB NETLIST=$OUT/poise_logic.v OUT=$OUT sta -no_splash -exit "$ROOT/tools/logic_sta.tcl" \
    | tee "$OUT/sta.log"
