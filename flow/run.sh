#!/usr/bin/env bash
# Isspra self-test counter through the flow
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
out=$(realpath -m "${1:-${SIGNOFF_DIR:-build/flow}}")

# Check the tools
for tool in make yosys openroad klayout python3; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "missing flow: FLOW_HOME holds no Makefile" >&2; exit 1; }
[ -d "${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] || { echo "missing PDK: no sky130_fd_sc_hd Liberty under PDK_ROOT" >&2; exit 1; }

# Clear an earlier run
for folder in logs objects reports results; do
  rm -rf "$out/$folder/sky130hd/isspra_selftest"
done
mkdir -p "$out"

# Run from RTL to a checked layout
# Yosys's ABC can hang under a long TMPDIR, so the flow gets /tmp.
log=$out/flow.log
echo "flow: running on 2 cores, log in $log" >&2
start=$(date +%s)
if ! TMPDIR=/tmp make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" \
     NUM_CORES=2 finish drc >"$log" 2>&1; then
  tail -n 40 "$log" >&2
  echo "flow: failed" >&2
  exit 1
fi
echo "flow: done in $(( $(date +%s) - start )) s" >&2

# Read the figures
exec python3 "$root/flow/flow_figures.py" "$out"
