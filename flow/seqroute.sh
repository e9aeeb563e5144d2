#!/usr/bin/env bash
# seqroute: the sequencer (rtl/seq.sv) through OpenROAD-flow-scripts on ihp-sg13g2 to its routed,
# filled result (make ... finish, with flow/config.mk; ORFS at $FLOW_HOME, used where it lies),
# with no check beyond the flow's own. The one place where the flow is invoked: flow/seqflow.sh
# calls it before its RTL bench, DRC and STA, and lirsam/seqenergy.py routes its own copy with it.
#   usage: flow/seqroute.sh FOLDER
# Leaves FOLDER/results/ihp-sg13g2/seq/base/6_final.{v,spef,odb,gds}; log FOLDER/flow.log.
# Exits non-zero (the log's tail printed) if the flow fails or leaves any of those files empty.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
[ $# -eq 1 ] || { echo "usage: flow/seqroute.sh FOLDER" >&2; exit 2; }
out=$1
mkdir -p "$out"
out=$(cd "$out" && pwd)
: "${FLOW_HOME:?FLOW_HOME (OpenROAD-flow-scripts) is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

res=$out/results/ihp-sg13g2/seq/base
# every run starts clean: no result of an earlier run can stand in for this one's
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"

( cd "$out" && make --no-print-directory -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" NUM_CORES=1 finish ) > "$out/flow.log" 2>&1 \
  || { tail -n 40 "$out/flow.log"; echo "seqroute: the flow failed (see $out/flow.log)" >&2; exit 1; }
for f in 6_final.odb 6_final.gds 6_final.spef 6_final.v; do
  [ -s "$res/$f" ] || { echo "seqroute: the flow left no $f" >&2; exit 1; }
done
