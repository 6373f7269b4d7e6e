#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh  stock OpenROAD flow of kelstack_ctrl
# ----------------------------------------------------------------------------
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${1:-$root/build/flow}"
mkdir -p "$work"
work="$(cd "$work" && pwd)"

export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export KELSTACK_ROOT="$root"

# Yosys's abc can hang under a long TMPDIR.
export TMPDIR=/tmp

rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
