#!/usr/bin/env bash
# ============================================================================
# run_flow.sh  -  SAR through the kit's OpenROAD flow
# ============================================================================

set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: $0 WORK_DIR" >&2
  exit 2
fi
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "FLOW_HOME does not hold the OpenROAD flow" >&2
  exit 2
fi

flow_dir=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)

# The flow skips stages whose results exist, so a rerun starts empty.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2
export TMPDIR=/tmp

make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$flow_dir/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES=2 \
  finish
