# Cloak-Rail crossings of the ranges

## 1. Runs

The locked corners pair slow transistors with cold, high R and C and low
VDD33, and fast transistors with hot, low R and C and high VDD33. The runs
below pair the extremes the other way. `make crossings` runs them outside
CI with `scripts/crossings.sh`, which calls `signoff sim` on
`crossings/crossings.toml` (the project's configuration plus the corners of
the table below) and keeps every log in build/crossings/. Each bench runs
at its rows' own supplies and temperatures, as in the sign-off. Every figure
in this document is from one run of `make crossings` on commit 5392346, with
the core simulated from its extraction and the test switch as its schematic,
as in the sign-off.

Sections 2 to 4 describe the previous revision, which had an RC detector
in each half. `make crossings` has not been rerun on the whole-rail
trigger; section 5 lists the few runs made on it, and section 6 the
power-up ramp over mismatch with the readers' resistors. scripts/crossings.sh
now also holds mismatch runs of the powered zap and of the stress bench
on the extracted core, which have not been run (section 5 has a schematic
run of the stress bench with mismatch), and the held-overshoot sweep,
whose figures in section 5 come from the same commands run outside the
script.

The crossing corners are listed in the table below.

| Corner       | Transistors | R and C | Temperature | VDD33  | VDD18  |
|--------------|-------------|---------|-------------|--------|--------|
| ss_rclow     | ss          | low     | -40 C       | 2.97 V | 1.62 V |
| ff_rchigh    | ff          | high    | 85 C        | 3.63 V | 1.98 V |
| ss_cold_hi18 | ss          | high    | -40 C       | 2.97 V | 1.98 V |
| ff_hot_lo33  | ff          | low     | 85 C        | 2.97 V | 1.98 V |

## 2. Results

The worst figure of each bench at each crossing is given in the table
below. The command is `signoff sim crossings/crossings.toml BENCHES --corner
CORNER`, one call a corner.

| Bench     | Row               | Limit     | ss_rclow  | ff_rchigh | ss_cold_hi18 | ff_hot_lo33 |
|-----------|-------------------|-----------|-----------|-----------|--------------|-------------|
| ontime    | on_time           | ≥ 600 ns  | 818 ns    | 1651 ns   | 1392 ns      | 964 ns      |
| step      | step_current      | ≤ 100 uA  | 0.020 uA  | 0.013 uA  | 0.020 uA     | 0.013 uA    |
| ramp      | ramp_current      | ≤ 100 uA  | 0.017 uA  | 0.012 uA  | 0.017 uA     | 0.011 uA    |
| stress    | stress_oxide      | ≤ 1.98 V  |           |           | 1.888 V      | 1.890 V     |
| stress    | stress_ds         | ≤ 1.98 V  |           |           | 1.888 V      | 1.890 V     |
| startup   | bias_startup      | ≤ 165 mV  |           |           | 36.5 mV      | 34.8 mV     |
| standby   | leak_hot          | ≤ 2000 nA |           |           | 94 nA        | 118 nA      |
| hbm       | hbm_peak          | ≤ 5.0 V   |           |           | 3.52 V       | 3.24 V      |
| hbm       | hbm_oxide         | ≤ 3.6 V   |           |           | 2.06 V       | 1.78 V      |
| testmode  | test_on           | ≥ 20 mA   |           |           | 239 mA       | 130 mA      |
| testmode  | test_ds           | ≤ 1.98 V  |           |           | 1.851 V      | 1.795 V     |
| testlive  | test_pin_current  | ≤ 7 uA    |           |           | 4.79 uA      | 5.99 uA     |
| testramp  | test_ramp_current | ≤ 100 uA  |           |           | 0.018 uA     | 0.011 uA    |
| testramp  | test_exit_vmid    | ≤ 165 mV  |           |           | 30.3 mV      | 17.9 mV     |

Every row holds at every crossing. This run followed the test switch that
the rail enables, which changed the stress, testmode, testlive and testramp
benches, and the strapped taps, which changed the tap wire load. With the
core as its schematic, the on-time run at ss_rclow once stopped on
"timestep too small" at 0.98 us, at the lower detector's inverter output
(trigl), as the lower detector timed out with amps in the clamp. The
extracted core converges there and gives 818 ns.

## 3. Mismatch

20 fixed-seed samples at the ss corner, from `signoff sim
crossings/crossings.toml startup step testmode --corner ss --samples 20`,
are listed in the table below.

| Bench    | Figure    | Range over 20 samples | Sigma    |
|----------|-----------|-----------------------|----------|
| startup  | err_mv    | 27.91 to 28.15 mV     | 0.053 mV |
| step     | iclamp_ua | 0.76 to 0.78 pA       | 0.004 pA |
| testmode | i_ma      | 152.1 to 166.3 mA     | 3.5 mA   |

## 4. Power-up ramps of 10 and 30 us

A ramp from 0 to 3.63 V with VDD18 at 0 V, shorter than the 100 us of the
rows, is run by `signoff sim crossings/crossings.toml fastramp --corner
CORNER --at tramp=10e-6,30e-6 --at vdd=3.63` (bench benches/fastramp.sp).
Each half's largest voltage and the peak current in the SC wire load (which
holds displacement current as well as the clamp's) are given in the table
below.

| Corner    | Ramp  | SC wire load | Upper half | Lower half |
|-----------|-------|--------------|------------|------------|
| ss -40 C  | 10 us | 38.1 uA      | 2.179 V    | 1.542 V    |
| ss -40 C  | 30 us | 0.21 uA      | 1.847 V    | 1.785 V    |
| ff 85 C   | 10 us | 12.8 uA      | 1.916 V    | 1.813 V    |
| ff 85 C   | 30 us | 0.16 uA      | 1.847 V    | 1.813 V    |

The clamp does not fire on either ramp. On a 10 us ramp at ss -40 C the
halves do not share the rail: VMID lags and the upper half reaches 2.18 V
(2.19 V before the taps were strapped and the test switch changed),
above the 1.98 V of the invariant, which the specification states for a
100 us ramp. With the core as its schematic the same case gave 1.84 V, so the
extracted wiring capacitance on VMID (and the well capacitance that the
top-level diodes count a second time) sets it. Faster ramps, down to 1 us,
belong to the model's false-trigger map.

## 5. Runs on the whole-rail trigger

Two schematic runs (the core as its SPICE netlist, not extracted) and one
run on the extracted core were made on the whole-rail trigger outside
`make crossings`:

| Bench    | Case                                        | Figure                                      |
|----------|---------------------------------------------|---------------------------------------------|
| stress   | ss -40 C, 20 fixed-seed mismatch samples    | largest stress voltage 1.8868 to 1.8897 V (≤ 1.98 V) |
| fastramp | ss -40 C, VDD18 at 0 V, 10 us ramp to 3.63 V | upper half 1.81 V, lower half 2.47 V, clamp 182 mA |

The 10 us ramp fires the clamp, as the previous revision's false-trigger
map expects for a ramp that short, and the lower half then goes above the
invariant; the specification states its rows for ramps of 100 us or
slower. The 30 us ramp, the ff corner, the fast ramp on the extracted core
and the crossing corners of section 2 were not run on this revision.

The held supply overshoot was run on commit 344b09f on the extracted
core, as in the sign-off, with `signoff sim crossings/crossings.toml overshoot --corner
CORNER --at dv=0.6,0.8,1.0,1.2,1.4 --at temp=-40,85` at tt (3.3 V), ss
(2.97 V) and ff (3.63 V): VDD33 steps by dv in 1 ns and is held. The
table gives the supply current 1 us after the step (mA).

| dv    | tt -40 C | tt 85 C | ss -40 C | ss 85 C | ff -40 C | ff 85 C |
|-------|----------|---------|----------|---------|----------|---------|
| 0.6 V | 0.0005   | 0.0037  | 0.0004   | 0.0015  | 0.0006   | 0.0077  |
| 0.8 V | 0.0009   | 0.047   | 0.0007   | 0.038   | 0.0020   | 0.058   |
| 1.0 V | 0.0045   | 166.6   | 0.0017   | 142.0   | 0.046    | 9.8     |
| 1.2 V | 0.063    | 210.6   | 0.056    | 401.0   | 0.068    | 174.7   |
| 1.4 V | 353.1    | 466.7   | 176.9    | 544.7   | 0.153    | 347.8   |

In every case the supply current 39 us after the step is at most 3.4 uA,
so the clamp lets go while the overshoot is held.

## 6. Power-up ramp over mismatch

The readers hold their outputs at their low rails through a 300 kOhm
resistor each (doc/failures.md, section 39). The ramp bench was run on the
extracted core of commit 7dbfade with 30 fixed-seed mismatch samples and
the nominal part at every case below, with these two commands:

```
signoff sim signoff/cloak_rail.toml ramp --corner tt,ss,ff --at temp=-40,85 \
    --at vdd18=0,1.62,1.98 --samples 30 -j 5 --out build/ramp_mm
signoff sim crossings/crossings.toml ramp --corner ss_rclow,ff_rchigh,ss_cold_hi18,ff_hot_lo33 \
    --at vdd18=0,1.62,1.98 --samples 30 -j 6 --out build/ramp_x
```

The largest clamp channel current and the largest reader outputs over
their low rails (trigu_mv over VMID, trigl_mv over VSS) are given in the
table below. VDD18 at 0 V is the order in which VDD33 comes up alone.

| Cases                                                        | Runs | Clamp current | trigu_mv | trigl_mv |
|--------------------------------------------------------------|------|---------------|----------|----------|
| tt, ss, ff at -40 and 85 C, VDD18 0, 1.62 and 1.98 V         | 558  | 0.034 uA      | 31.4 mV  | 17.7 mV  |
| the four crossing corners, VDD18 0, 1.62 and 1.98 V, samples at 85 C | 384  | 0.044 uA      | 76.9 mV  | 38.0 mV  |

The largest reader outputs are at ff 85 C in the first set and at
ff_rchigh 85 C in the second, where high R and C lengthen the timer's lag.
Every run stays under 100 uA.
