#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$(realpath -m "${1:-$root/build/sinc_flow}")

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in make yosys openroad klayout; do
  command -v "$tool" >/dev/null || { echo "flow/run.sh: $tool not found" >&2; exit 1; }
done
case "$out/" in
  /opt/*|"$FLOW_HOME"/*) echo "flow/run.sh: refusing to run in $out" >&2; exit 1 ;;
esac

# a fresh run, so that a changed RTL or configuration is never half applied
mkdir -p "$out"
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"

cd "$out"
make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" NUM_CORES=2 \
  finish
