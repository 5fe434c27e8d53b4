#!/usr/bin/env bash
# Loop bench at every gm code and capacitor code, at tt, slow and fast
set -euo pipefail

cd "$(git -C "$(dirname "$0")" rev-parse --show-toplevel)"
out=${CODES_OUT:-build/codes}
corners="tt slow fast"
codes="0 1 2 3"
mkdir -p "$out"

figure() {
  # value of NAME on a bench line, empty when the line lacks it
  sed -n "s/.*[:,] $1=\([-+0-9.eE]*\)\(,.*\)\{0,1\}$/\1/p" <<<"$2"
}

rows=""
for corner in $corners; do
  for sweep in gm_code cap_code; do
    log="$out/${sweep}_$corner.log"
    list=$(tr ' ' ',' <<<"$codes")

    # The suppression row misses at the lowest codes at slow, and signoff then exits 1.
    # That is a result, so only a status that a missed row explains is let through.
    status=0
    signoff sim signoff/isaro.toml loop --corner "$corner" --samples 0 -j 2 \
      --at "$sweep=$list" --out "$out/${sweep}_$corner" >"$log" 2>&1 || status=$?
    if [ "$status" -ne 0 ] && ! { [ "$status" -eq 1 ] && grep -q '^row loop_suppression, missed' "$log"; }; then
      echo "loop $corner $sweep: signoff exited $status, see $log" >&2
      exit 1
    fi

    for code in $codes; do
      line=$(grep -E "^loop $corner $sweep=$code(\.0)?: " "$log" || true)
      suppression=$(figure suppression_db "$line")
      loop_gain=$(figure loop_gain_80 "$line")
      inband=$(figure inband_change_db "$line")
      if [ -z "$suppression" ] || [ -z "$loop_gain" ] || [ -z "$inband" ]; then
        echo "loop $corner $sweep=$code: no figures, see $log" >&2
        exit 1
      fi
      rows+="$sweep=$code $corner $suppression $loop_gain $inband"$'\n'
    done
  done
done

# gm sweep first, then the capacitor sweep
{
  echo "code corner suppression_db loop_gain_80 inband_change_db"
  for sweep in gm_code cap_code; do
    for corner in $corners; do
      for code in $codes; do
        grep "^$sweep=$code $corner " <<<"$rows"
      done
    done
  done
} | column -t
