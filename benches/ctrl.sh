#!/usr/bin/env bash
# Configuration register: Verilator bench around the register and the model, then the Icarus reset test
set -euo pipefail

out="${SIGNOFF_DIR:-build/ctrl}"
mkdir -p "$out"

# The register's bench runs the model on the parameters kept with the model's tests.
bash model/build.sh ctrl tests/cases/model_tt.params > "$out/ctrl_bench.log" 2>&1 || {
  cat "$out/ctrl_bench.log" >&2
  echo "ctrl: the register's Verilator bench did not run" >&2
  exit 1
}
cat "$out/ctrl_bench.log"

bash benches/ctrl_reset.sh
