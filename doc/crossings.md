# Cloak-Rail crossings of the ranges

## 1. Runs

The locked corners pair slow transistors with cold, high R and C and low
VDD33, and fast transistors with hot, low R and C and high VDD33. The runs
below pair the extremes the other way. `make crossings` runs them outside
CI with `scripts/crossings.sh`, which calls `signoff sim` on
`crossings/crossings.toml` (the project's configuration plus the corners of
the table below) and keeps every log in build/crossings/. Each bench runs
at its rows' own supplies and temperatures, as in the sign-off. Every figure
in this document is from the schematic netlists, from one run of
`make crossings` on the cells of this revision.

The crossing corners are listed in the table below.

| Corner       | Transistors | R and C | Temperature | VDD33  | VDD18  |
|--------------|-------------|---------|-------------|--------|--------|
| ss_rclow     | ss          | low     | -40 C       | 2.97 V | 1.62 V |
| ff_rchigh    | ff          | high    | 85 C        | 3.63 V | 1.98 V |
| ss_cold_hi18 | ss          | high    | -40 C       | 2.97 V | 1.98 V |
| ff_hot_lo33  | ff          | low     | 85 C        | 2.97 V | 1.98 V |

## 2. Results

The worst figure of each bench at each crossing is given in the table
below. The command of each is `signoff sim crossings/crossings.toml BENCH
--corner CORNER`.

| Bench     | Row            | Limit     | ss_rclow   | ff_rchigh | ss_cold_hi18 | ff_hot_lo33 |
|-----------|----------------|-----------|------------|-----------|--------------|-------------|
| ontime    | on_time        | ≥ 600 ns  | no figure  | 1572 ns   | 1250 ns      | 909 ns      |
| step      | step_current   | ≤ 100 uA  | 50.7 uA    | 56.8 uA   | 60.7 uA      | 47.9 uA     |
| ramp      | ramp_current   | ≤ 100 uA  | 0.018 uA   | 0.017 uA  | 0.018 uA     | 0.013 uA    |
| stress    | stress_oxide   | ≤ 1.98 V  |            |           | 1.833 V      | 1.845 V     |
| stress    | stress_ds      | ≤ 1.98 V  |            |           | 1.889 V      | 1.889 V     |
| startup   | bias_startup   | ≤ 165 mV  |            |           | 15.9 mV      | 19.4 mV     |
| standby   | leak_hot       | ≤ 2000 nA |            |           | 86 nA        | 106 nA      |
| hbm       | hbm_peak       | ≤ 5.0 V   |            |           | 3.56 V       | 3.15 V      |
| hbm       | hbm_oxide      | ≤ 3.6 V   |            |           | 1.80 V       | 1.58 V      |
| testmode  | test_on        | ≥ 20 mA   |            |           | 270 mA       | 232 mA      |
| testmode  | test_ds        | ≤ 1.98 V  |            |           | 1.581 V      | 1.582 V     |
| testlive  | test_live_i18  | ≤ 1 uA    |            |           | 3.3 pA       | 3.3 pA      |

The on-time run at ss_rclow stops on "timestep too small" at 0.98 us, at the
lower detector's inverter output (trigl), as the lower detector times out
with amps in the clamp. The detector has timed out by then, so the on-time
there is near 0.98 us, but the run gives no figure. It is listed in
signoff/pending. At ss_cold_hi18 the testlive row first read "not measured"
because VDD18 carries only picoamps. The bench now declares that figure as
printed.

## 3. Mismatch

20 fixed-seed samples at the ss corner, from `signoff sim
crossings/crossings.toml BENCH --corner ss --samples 20`, are listed in the
table below.

| Bench    | Figure    | Range over 20 samples | Sigma    |
|----------|-----------|-----------------------|----------|
| startup  | err_mv    | 5.36 to 5.55 mV       | 0.057 mV |
| step     | iclamp_ua | 48.04 to 48.16 uA     | 0.033 uA |
| testmode | i_ma      | 207.7 to 210.3 mA     | 0.83 mA  |

## 4. Power-up ramps of 10 and 30 us

A ramp from 0 to 3.63 V with VDD18 at 0 V, shorter than the 100 us of the
rows, is run by `signoff sim crossings/crossings.toml fastramp --corner
CORNER --at tramp=10e-6,30e-6 --at vdd=3.63` (bench benches/fastramp.sp).
Each half's largest voltage and the peak clamp current are given in the
table below.

| Corner    | Ramp  | Clamp current | Upper half | Lower half |
|-----------|-------|---------------|------------|------------|
| ss -40 C  | 10 us | 43.7 uA       | 1.840 V    | 1.791 V    |
| ss -40 C  | 30 us | 0.19 uA       | 1.807 V    | 1.824 V    |
| ff 85 C   | 10 us | 1.8 uA        | 1.816 V    | 1.828 V    |
| ff 85 C   | 30 us | 0.04 uA       | 1.816 V    | 1.827 V    |

The clamp does not fire on a 10 us ramp at either corner, and the halves
share the rail within 50 mV. Faster ramps, down to 1 us, belong to the
model's false-trigger map.
