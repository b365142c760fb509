#!/usr/bin/env bash
# ==========================================================================
# crossings.sh     Benches at the crossings of the ranges
# ==========================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

CONFIG=crossings/crossings.toml
OUT=build/crossings
mkdir -p "$OUT"

# A failed run is recorded and the rest still run; the exit status counts them.
failed=0
run() {
    local tag=$1; shift
    echo "\$ signoff sim $CONFIG $*" | tee "$OUT/$tag.log"
    signoff sim "$CONFIG" "$@" --out "$OUT/$tag" 2>&1 | tee -a "$OUT/$tag.log" || failed=$((failed + 1))
}

# ---- passives against transistors -----------------------------------------------------
for corner in ss_rclow ff_rchigh; do
    for bench in ontime step ramp; do
        run "${bench}_${corner}" "$bench" --corner "$corner"
    done
done

# ---- supply against temperature -------------------------------------------------------
for corner in ss_cold_hi18 ff_hot_lo33; do
    for bench in stress startup standby hbm ontime ramp step testmode testlive; do
        run "${bench}_${corner}" "$bench" --corner "$corner"
    done
done

# ---- mismatch at the worst corner ----------------------------------------------------
run startup_mismatch  startup  --corner ss --samples 20
run step_mismatch     step     --corner ss --samples 20
run testmode_mismatch testmode --corner ss --samples 20

# ---- power-up ramps of 10 and 30 us ---------------------------------------------------
for corner in ss ff; do
    run "fastramp_${corner}" fastramp --corner "$corner" --at tramp=10e-6,30e-6 --at vdd=3.63
done

echo "crossings: $failed runs with a failure or a missed row, logs in $OUT"
[ "$failed" -eq 0 ]
