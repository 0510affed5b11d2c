#!/usr/bin/env bash
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

rm -rf "$root/build/flow"
mkdir -p "$root/build/flow"
cd "$root/build/flow"
# Yosys keeps a history and KLayout a settings folder under HOME, and the flow's layout pictures
# start Qt, which wants a runtime folder: all of them go under build/flow, whatever HOME is
mkdir -p home
mkdir -m 700 runtime
export HOME="$root/build/flow/home"
export XDG_RUNTIME_DIR="$root/build/flow/runtime"
if ! make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    finish > flow.log 2>&1; then
  error="$(grep -m 1 -E '^\[ERROR|^Error' flow.log || true)"
  echo "make finish failed${error:+ ($error)}, see build/flow/flow.log" >&2
  exit 1
fi
