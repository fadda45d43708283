#!/bin/bash
# wake_seq through the stock OpenROAD flow, then OpenSTA one corner at a time
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
mkdir -p "$work"
export ROMTIA_ROOT=$root

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" FLOW_HOME="$FLOW_HOME" \
  WORK_HOME="$work" NUM_CORES=2 finish > "$work/flow.log" 2>&1 \
  || { tail -20 "$work/flow.log"; echo "flow failed, see $work/flow.log"; exit 1; }
echo "flow wall time: ${SECONDS} s"
times > "$work/times.txt"
tail -1 "$work/times.txt" | awk '{print "flow CPU time: user " $1 ", system " $2}'

cd "$root"
python3 -m romtia_measure.flow "$work"
