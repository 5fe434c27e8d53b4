#!/usr/bin/env bash
# Model testbenches, built into build/model and run from the project root
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
OUT=$ROOT/build/model

usage() {
    echo "usage: model/build.sh blocker PARAMS | sweep PARAMS CSV | ctrl PARAMS | build" >&2
    exit 2
}

sources() {
    case $1 in
        blocker) echo "model/isaro_model.sv model/blocker_bench.sv" ;;
        sweep) echo "model/isaro_model.sv model/sweep_bench.sv" ;;
        ctrl) echo "model/isaro_model.sv rtl/isaro_ctrl.sv model/ctrl_bench.sv" ;;
    esac
}

# Rebuild only when a source or this script is newer than the binary. Benches at several
# corners can start side by side, so the build holds a lock.
build() {
    local bench=$1 binary=$OUT/$1/$1_bench
    local files
    files=$(sources "$bench")
    mkdir -p "$OUT"
    (
        cd "$ROOT"
        for file in $files model/two_tone.svh benches/lo_mon.svh; do
            [ -f "$file" ] || { echo "model/build.sh: $file is missing" >&2; exit 1; }
        done
        mkdir -p "$OUT"
        flock 9
        if [ -x "$binary" ] && [ -z "$(find $files model/two_tone.svh benches/lo_mon.svh model/build.sh -newer "$binary")" ]; then
            exit 0
        fi
        command -v verilator > /dev/null || { echo "model/build.sh: verilator not found" >&2; exit 1; }
        rm -rf "$OUT/$bench"
        verilator --binary --timing -j 2 -CFLAGS -O2 --top-module "${bench}_bench" -Imodel -Ibenches \
            --Mdir "$OUT/$bench" -o "${bench}_bench" $files > "$OUT/$bench.build.log" 2>&1 || {
            tail -n 30 "$OUT/$bench.build.log" >&2
            echo "model/build.sh: the $bench bench did not build, see $OUT/$bench.build.log" >&2
            exit 1
        }
    ) 9> "$OUT/build.lock"
}

absolute() {
    realpath -m -- "$1"
}

# Run a bench and check that each named figure was printed
run() {
    local bench=$1 names=$2
    shift 2
    local log status=0
    log=$(mktemp)
    (cd "$ROOT" && "$OUT/$bench/${bench}_bench" +verilator+quiet "$@") > "$log" 2>&1 || status=$?
    grep -v 'Verilog \$finish$' "$log" || true
    if [ "$status" -ne 0 ]; then
        rm -f "$log"
        echo "model/build.sh: the $bench bench stopped with exit $status" >&2
        return 1
    fi
    for name in $names; do
        grep -Eq "^$name = -?[0-9]" "$log" || {
            rm -f "$log"
            echo "model/build.sh: the $bench bench printed no line '$name = ...'" >&2
            return 1
        }
    done
    rm -f "$log"
}

[ $# -ge 1 ] || usage
case $1 in
    build)
        [ $# -eq 1 ] || usage
        mkdir -p "$OUT"
        for bench in blocker sweep ctrl; do build $bench; done
        ;;
    blocker)
        [ $# -eq 2 ] || usage
        params=$(absolute "$2")
        mkdir -p "$OUT"
        build blocker
        run blocker "model_gain_db model_blocker_on_db model_blocker_off_db model_improvement_db" \
            "+params=$params"
        ;;
    sweep)
        [ $# -eq 3 ] || usage
        params=$(absolute "$2")
        csv=$(absolute "$3")
        mkdir -p "$OUT" "$(dirname "$csv")"
        rm -f "$csv"
        build sweep
        run sweep "" "+params=$params" "+csv=$csv"
        [ "$(grep -c '^[0-9]' "$csv" 2> /dev/null || true)" -ge 30 ] || {
            echo "model/build.sh: $csv was not written in full" >&2
            exit 1
        }
        ;;
    ctrl)
        [ $# -eq 2 ] || usage
        params=$(absolute "$2")
        mkdir -p "$OUT"
        build ctrl
        run ctrl failures "+params=$params"
        ;;
    *)
        usage
        ;;
esac
