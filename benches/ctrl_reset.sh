#!/usr/bin/env bash
# Icarus reset test of the configuration register
set -euo pipefail

out="${SIGNOFF_DIR:-build/ctrl}"
mkdir -p "$out"

for tool in iverilog vvp; do
  if ! command -v "$tool" > /dev/null; then
    echo "ctrl_reset: $tool not found" >&2
    exit 1
  fi
done

# compile and run
if ! iverilog -g2012 -Wall -Wno-timescale -Ibenches -s ctrl_reset -o "$out/ctrl_reset.vvp" \
    benches/ctrl_reset.sv rtl/isaro_ctrl.sv > "$out/ctrl_reset_compile.log" 2>&1; then
  cat "$out/ctrl_reset_compile.log" >&2
  echo "ctrl_reset: iverilog failed" >&2
  exit 1
fi

if ! vvp -n "$out/ctrl_reset.vvp" > "$out/ctrl_reset.log" 2>&1; then
  cat "$out/ctrl_reset.log" >&2
  echo "ctrl_reset: vvp failed" >&2
  exit 1
fi

# Each figure must be printed exactly once, as a whole number.
for figure in reset_unknowns reset_default_errors; do
  if [ "$(grep -c -E "^$figure = [0-9]+$" "$out/ctrl_reset.log" || true)" != 1 ]; then
    cat "$out/ctrl_reset.log" >&2
    echo "ctrl_reset: no single $figure line in the simulation log" >&2
    exit 1
  fi
done

cat "$out/ctrl_reset.log"
