#!/usr/bin/env bash
# holdpll_ctrl through the kit's OpenROAD flow
set -euo pipefail

flow_dir="$(cd "$(dirname "$0")" && pwd)"
root="$(dirname "$flow_dir")"
work="${HOLDPLL_FLOW_WORK:-$root/build/flow}"
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"

# Run through detailed routing and the final report, without the flow's own LVS, which fails as installed
mkdir -p "$work"
echo "# flow: $FLOW_HOME, work: $work" >&2
make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$flow_dir/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES=1 \
  finish
