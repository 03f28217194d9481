#!/usr/bin/env bash
# addqfe_tpseq through the platform's stock flow, then timed at each corner alone
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
work=$root/build/flow
results=$work/results/ihp-sg13g2/addqfe_tpseq/base
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib

rm -rf "$work"
mkdir -p "$work"

# one core, the machine is shared
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 \
  > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: the stock flow failed, see $work/flow.log" >&2
  exit 1
fi

# the flow's own timing mixes both corners in one session
for corner in slow_1p08V_125C fast_1p32V_m40C; do
  if ! ADDQFE_LIB=$lib/sg13g2_stdcell_$corner.lib ADDQFE_ODB=$results/6_final.odb \
    ADDQFE_SPEF=$results/6_final.spef ADDQFE_SDC=$root/flow/constraint.sdc \
    openroad -no_init -no_splash -exit "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1; then
    tail -n 30 "$work/sta_$corner.log" >&2
    echo "flow: timing at $corner failed" >&2
    exit 1
  fi
done

cd "$root"
"$root/.venv/bin/python" -m addqfe.flowreport \
  --drc "$work/reports/ihp-sg13g2/addqfe_tpseq/base/5_route_drc.rpt" \
  --route-log "$work/logs/ihp-sg13g2/addqfe_tpseq/base/5_2_route.log" \
  "$work/sta_slow_1p08V_125C.log" "$work/sta_fast_1p32V_m40C.log"
