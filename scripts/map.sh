#!/usr/bin/env bash
# ==========================================================================
# map.sh     Model map at every corner and temperature
# ==========================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

CONFIG=model/map.toml
OUT=build/map
rm -rf "$OUT"
mkdir -p "$OUT"

# One call a corner, each in the background, because every call extracts
# the drawn core again and the cases of a call run one after another.
run() {
    local corner=$1 temps=$2
    echo "\$ signoff sim $CONFIG map --corner $corner --at temp=$temps" > "$OUT/$corner.log"
    signoff sim "$CONFIG" map --corner "$corner" --at "temp=$temps" --out "$OUT/$corner" >> "$OUT/$corner.log" 2>&1
}
run tt -40,27,85 & tt=$!
run ss -40,85 & ss=$!
run ff -40,85 & ff=$!

failed=0
for job in $tt $ss $ff; do
    wait "$job" || failed=$((failed + 1))
done
cat "$OUT"/*.log

python3 model/plots.py "$OUT" --command "make map"
echo "map: $failed corners with a failed run, logs in $OUT"
[ "$failed" -eq 0 ]
