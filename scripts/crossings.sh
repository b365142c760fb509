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
# One call a corner, because each call extracts the drawn core again.
for corner in ss_rclow ff_rchigh; do
    run "$corner" ontime step ramp --corner "$corner"
done

# ---- supply against temperature -------------------------------------------------------
for corner in ss_cold_hi18 ff_hot_lo33; do
    run "$corner" stress startup standby hbm ontime ramp step testmode testlive testramp --corner "$corner"
done

# ---- mismatch at the worst corner ----------------------------------------------------
run mismatch startup step testmode --corner ss --samples 20

# ---- mismatch of the powered zap and the stress bench at their worst corners ----------
run mismatch_live hbmlive --corner ff --samples 20 --at rsup=100 --at temp=-40
run mismatch_stress stress --corner ss --samples 20 --at vdd=3.63 --at vdd18=1.98 --at temp=-40

# ---- held supply overshoots ----------------------------------------------------------
for corner in tt ss ff; do
    run "overshoot_$corner" overshoot --corner "$corner" --at dv=0.6,0.8,1.0,1.2,1.4 --at temp=-40,85
done

# ---- power-up ramps of 10 and 30 us ---------------------------------------------------
run fastramp_ss fastramp --corner ss --at tramp=10e-6,30e-6 --at vdd=3.63
run fastramp_ff fastramp --corner ff --at tramp=10e-6,30e-6 --at vdd=3.63

echo "crossings: $failed runs with a failure or a missed row, logs in $OUT"
[ "$failed" -eq 0 ]
