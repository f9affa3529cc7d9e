#!/usr/bin/env bash
# Self-test counter benches in Icarus
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
benches=$root/benches/selftest
work=${SIGNOFF_DIR:?SIGNOFF_DIR must name the folder to work in}
sources=("$root/model/isspra_model.sv" "$root/rtl/isspra_selftest.sv")

mkdir -p "$work"
cd "$work"

# Compile and run one bench, keeping its figure for the end
simulate() {
  local top=$1 figure=$2 line

  echo "compiling $top"
  if ! iverilog -g2012 -I "$benches" -o "$top.vvp" -s "$top" "${sources[@]}" "$benches/$top.sv" >"$top.compile.log" 2>&1; then
    cat "$top.compile.log"
    echo "$top: compile failed"
    return 1
  fi

  echo "running $top"
  if ! vvp -n "$top.vvp" >"$top.log" 2>&1; then
    grep -v "^$figure = " "$top.log" || true
    echo "$top: simulation failed"
    return 1
  fi
  grep -v "^$figure = " "$top.log" || true

  # Take the figure from a bench that printed it exactly once
  line=$(grep -E "^$figure = [0-9]+$" "$top.log" || true)
  if [ "$(printf '%s' "$line" | grep -c .)" -ne 1 ]; then
    echo "$top: no single '$figure' line in its log"
    return 1
  fi
  figures+=("$line")
}

figures=()
simulate selftest_tb failures
simulate reset_tb reset_unknowns

printf '%s\n' "${figures[@]}"
