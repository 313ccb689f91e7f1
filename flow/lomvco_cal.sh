#!/usr/bin/env bash
# ============================================================================
#  lomvco_cal.sh  stock OpenROAD flow run of lomvco_cal
# ============================================================================
# Every output lands under build/flow/; nothing is written under $FLOW_HOME.
# Arguments are make targets of the flow (default: all of it).
set -euo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

mkdir -p "$root/build/flow"
make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$root/build/flow" \
  NUM_CORES="${NUM_CORES:-2}" \
  "$@"
