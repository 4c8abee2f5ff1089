#!/usr/bin/env bash
# run.sh: the stock OpenROAD flow on qc_logic (flow/config.mk), platform ihp-sg13g2.
#   flow/run.sh [RUN_FOLDER]
# RUN_FOLDER (default build/flow, from the project's root) becomes the flow's
# WORK_HOME: results/, logs/, reports/ and objects/ land under it. The flow runs
# to the end (make finish: synthesis to 6_final.odb and 6_final.gds). It stops
# with a non-zero exit at the first failed step; the make output is kept in
# RUN_FOLDER/flow.log.
set -euo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=${1:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME is not set: OpenROAD-flow-scripts is needed}"
: "${PDK_ROOT:?PDK_ROOT is not set: the IHP SG13G2 kit is needed}"
[ -f "$FLOW_HOME/Makefile" ] || { echo "no Makefile in FLOW_HOME=$FLOW_HOME" >&2; exit 2; }
for t in yosys openroad make; do
  command -v "$t" >/dev/null || { echo "missing tool: $t" >&2; exit 2; }
done
mkdir -p "$run"
run=$(cd "$run" && pwd)
# OpenROAD's OpenMP threads spin while they wait for work by default: global
# placement with NUM_CORES=2 then burned 87 CPU s (241 %, more than two cores)
# where the same step with waiting threads asleep took 55 CPU s (148 %) and wrote
# the same database (md5sum of 3_3_place_gp.odb). Detailed routing keeps its
# threads busy: its first pass took 674 CPU s so against 635 and 695 without.
export OMP_WAIT_POLICY=PASSIVE
echo "flow: qc_logic on ihp-sg13g2 in $run (log: $run/flow.log)"
make -f "$FLOW_HOME/Makefile" -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" NUM_CORES=2 finish \
  >"$run/flow.log" 2>&1 || {
  rc=$?
  tail -n 40 "$run/flow.log" >&2
  echo "flow: make stopped with exit $rc (see $run/flow.log)" >&2
  exit "$rc"
}
echo "flow: done"
