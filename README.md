# Cloak-Rail

Cloak-Rail is a power-rail ESD clamp macro for the 3.3 V laser-driver supply
(VDD33) of an optical-link transceiver in SKY130. It is built only of 1.8 V
devices. The rail is split into two halves around a centre node (VMID) held
at half the rail, and an active clamp of two stacked nfet_01v8 devices,
4.8 mm wide each, is turned on by an RC transient detector and a driver in
each half. No device spans more than one half, so no gate oxide and no
drain-source sees more than half the rail in normal operation. The macro
sinks current and has no other output.

The structure follows the 2xVDD-tolerant clamp built only of low-voltage
devices ("High-Voltage-Tolerant ESD Clamp Circuit With Low Standby Leakage
in Nanoscale CMOS Process", IEEE Transactions on Electron Devices, vol. 57,
no. 7, July 2010), with its SCR replaced by the stacked nfet_01v8 pair so
that every margin can be simulated. The kit's models have no snapback, so
the clamp is a plain MOS clamp in ngspice.

## 1. Block diagram

```
                 bus + strap
 VDD33 pin ───────/\/\/─────┬──────────────┬──────────────────────────────┐
                            │              │                              │
                         cr_bias      cr_detector ──► cr_driver ── GT ──┤ MN_TOP (deep n-well,
                      (PMOS diodes,   VH = VDD33, VL = VMID     BLKU      │         p-well at VMID)
                       divider MIM)        │                              │
 VMID ──────────────────────┼──────────────┼──────────────────────────────┤
                            │         cr_detector ──► cr_driver ── GB ──┤ MN_BOT
                            │         VH = VMID,  VL = VSS      BLKL      │
 VSS taps ──────────────────┴──────────────┴───────┐                      │ SC
                                                   │ tap load             │ strap + bus
 VSS pin ──────────────────────────────────────────┴──────────────────────┘

 VDD18, TEST ──► cr_testsw ──► pull-ups on GT, GB, BLKU, BLKL, only while VMID is low
```

The core (cr_core) holds the bias, both detectors, both drivers and the
clamp array. The top level (cloak_rail) adds the test switch, the rail bus
and core straps as kit metal resistors, and the well and deep n-well
junction diodes with drawn-area estimates.

## 2. Ports

The macro has four ports, listed in the table below.

| Port  | Direction | Range          | Function                                        |
|-------|-----------|----------------|-------------------------------------------------|
| VDD33 | supply    | 2.97 to 3.63 V | protected rail, laser-driver supply             |
| VSS   | ground    | 0 V            | clamp return and substrate, joined at the pin   |
| VDD18 | supply    | 1.62 to 1.98 V | test path only, in either order with VDD33      |
| TEST  | input     | 0 or VDD18     | raised by the production tester, floats low     |

## 3. Results

The table below is the worst figure of each row of the specification, and
of the project's own rows, from `signoff run signoff/cloak_rail.toml` on the
schematic netlists (no layout is drawn yet). Corners are tt 27 C at 3.3 V,
ss -40 C at 2.97 V with high R and C, and ff 85 C at 3.63 V with low R and
C. Rows with temperatures or supplies of their own add those at every corner.

| Row                    | Limit        | Worst      | Where                          | Netlist   |
|------------------------|--------------|------------|--------------------------------|-----------|
| stress_oxide           | ≤ 1.98 V     | 1.891 V    | ss 85 C, 3.63 V, VDD18 1.98 V  | schematic |
| stress_ds              | ≤ 1.98 V     | 1.904 V    | ss 85 C, 3.63 V, VDD18 1.98 V  | schematic |
| idd_typ                | ≤ 200 nA     | 3.76 nA    | tt 27 C, 3.3 V                 | schematic |
| leak_hot               | ≤ 2000 nA    | 105 nA     | ff 85 C, 3.63 V                | schematic |
| leak_hot_stretch       | ≤ 500 nA     | 105 nA     | ff 85 C, 3.63 V                | schematic |
| hbm_peak_tt            | ≤ 5.0 V      | 3.19 V     | tt                             | schematic |
| hbm_peak               | ≤ 5.0 V      | 3.56 V     | ss 85 C                        | schematic |
| hbm_oxide              | ≤ 3.6 V      | 1.80 V     | ss 85 C                        | schematic |
| hbm4k_peak (stretch)   | ≤ 6.0 V      | 4.65 V     | tt                             | schematic |
| on_time                | ≥ 600 ns     | 907 ns     | ff                             | schematic |
| ramp_current           | ≤ 100 uA     | 0.35 uA    | tt, 3.63 V                     | schematic |
| step_current           | ≤ 100 uA     | 43.9 uA    | ff, 3.3 V                      | schematic |
| test_on                | ≥ 20 mA      | 114 mA     | ss (VDD18 1.62 V)              | schematic |
| bias_error             | ≤ 165 mV     | 18.8 mV    | ss 85 C, 2.97 V, 20 samples    | schematic |
| model_peak             | ≤ 10 %       | not built  |                                | pending   |
| stress_oxide_vdd18_low | ≤ 1.98 V     | 1.862 V    | ss -40 C, 3.63 V, VDD18 1.62 V | schematic |
| stress_ds_vdd18_low    | ≤ 1.98 V     | 1.862 V    | ss -40 C, 3.63 V, VDD18 1.62 V | schematic |

The last two rows are the project's own. They hold the stress bench, which
raises TEST on a powered rail and lets TEST follow VDD18 up, to VDD18 at
1.62 V. Every open item is in `signoff/pending`, which `make check` prints.

## 4. Tools and set-up

The project needs the machine's sign-off command `signoff` (`signoff help`),
ngspice, the sky130A kit under `$PDK_ROOT`, GNU Make and Python 3 with numpy,
scipy and pytest. Only a last line of SIGNOFF PASS from `signoff run` is
signed off. SIGNOFF OPEN means that everything that failed is on the pending
list, and it is not a sign-off.

Two commands do the whole set-up and check on a fresh machine:

```
python3 -m pip install -r requirements.txt
make check
```

`make check` runs the unit tests, prints the pending list and runs
`signoff run signoff/cloak_rail.toml`. It fails unless the verdict is PASS or
OPEN. One bench at one corner runs with `make sim BENCH=hbm CORNER=tt`.

## 5. Files

The sources are laid out as in the table below.

| Folder     | Contents                                                           |
|------------|--------------------------------------------------------------------|
| cells/     | one SPICE subcircuit a block, and cr_core and cloak_rail above them |
| benches/   | ngspice decks, one for each bench of the limits file               |
| scripts/   | stress.py, clamp_current.py (measurements) and merge_fingers.py    |
| signoff/   | configuration, locked limits and the pending list                  |
| tests/     | unit tests, cases in tests/cases/, fixtures in tests/fixtures/     |
| doc/       | plan review results and design failures                            |
