#!/bin/bash
# Trim logic through the stock flow

set -euo pipefail

if [ $# -lt 1 ]; then
  echo "usage: flow/run.sh WORK_FOLDER [TARGET...]" >&2
  exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
shift

# stop at the final report unless targets are given
targets=("$@")
if [ ${#targets[@]} -eq 0 ]; then
  targets=("$work/logs/ihp-sg13g2/trim_search/base/6_report.log")
fi

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES=2 "${targets[@]}"
