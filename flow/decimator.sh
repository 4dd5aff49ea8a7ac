#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=build/decimator_flow
liberty=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() {
  echo "decimator flow: $*" >&2
  exit 1
}

# TOOLS AND KIT
for tool in make openroad yosys python3; do
  command -v "$tool" >/dev/null || fail "missing tool $tool"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
[ -d "$liberty" ] || fail "no sky130_fd_sc_hd Liberty under PDK_ROOT"
export TMPDIR=/tmp

started=$(date +%s)
rm -rf "$work"
mkdir -p "$work"

# STOCK FLOW, RUN FROM ITS BUILD FOLDER
# Tools that write to their working folder then write under build/.
(cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/decimator_config.mk" \
  NUM_CORES=2 finish) > "$work/flow.log" 2>&1 || {
  tail -n 20 "$work/flow.log" >&2
  fail "the flow failed, see $work/flow.log"
}
results=$work/results/sky130hd/decimator/base
for file in 6_final.odb 6_final.spef; do
  [ -s "$results/$file" ] || fail "the flow left no $results/$file"
done

# TIMING, ONE CORNER AT A TIME
for corner in slow fast; do
  case $corner in
    slow) lib=$liberty/sky130_fd_sc_hd__ss_n40C_1v60.lib ;;
    fast) lib=$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  DECIMATOR_CORNER=$corner DECIMATOR_LIB=$lib DECIMATOR_ODB=$results/6_final.odb \
    DECIMATOR_SPEF=$results/6_final.spef DECIMATOR_SDC=flow/decimator.sdc \
    openroad -exit -no_init -threads 2 flow/decimator_sta.tcl > "$work/sta_$corner.log" 2>&1 ||
    fail "OpenROAD timing at the $corner corner failed, see $work/sta_$corner.log"
done

# FIGURES
python3 scripts/decimator_flow_report.py "$work"
echo "decimator flow: wall time $(( $(date +%s) - started )) s"
