# Cloak-Rail

Cloak-Rail is a power-rail ESD clamp macro for the 3.3 V laser-driver supply
(VDD33) of an optical-link transceiver in SKY130. It is built only of 1.8 V
devices. The rail is split into two halves around a centre node (VMID) held
at half the rail, and an active clamp of two stacked nfet_01v8 devices,
4.8 mm wide each, is turned on by one whole-rail trigger that both halves
read. No device spans more than one half, so no gate oxide and no
drain-source sees more than half the rail in normal operation. The macro
sinks current and has no other output.

The trigger's timer node (T) is charged from VDD33 through about 840 kOhm
onto a MIM pair whose middle node (TH) a diode stack holds at half of T. T
lags the rail's edge and does not move with VMID, so a zap that strikes a
powered rail fires both halves as it fires them on a dead one. The upper
reader fires on VDD33 - T, the lower one on VMID - TH. A 300 kOhm resistor
from each reader's output to its low rail holds the output there at the
foot of a power-up ramp, where the NMOS load has little gate drive, so
mismatch cannot tip a reader on the timer's lag. In the first
nanosecond, before either reader switches, 14.4 pF of MIM couple the rail's
edge onto the lower clamp gate (GB) through a switch that only a live VMID
opens, and the upper half, which then sees most of the rise, follows. A
4.2 pF kick from the upper gate (GT) onto GB starts the lower half with the
upper one where the edge is too slow for the lift (a supply of 1 Ohm), and
an equal capacitor from VDD33 onto GT keeps the VMID divider balanced. The
lower gate lets go faster than the upper one, so MN_BOT never holds VMID
down alone, and after any event two matched legs to the two rails, timed
for about 10 us, pull VMID back to half.

A production tester turns the clamp on by forcing 0.2 V on VDD33 and
raising TEST. The current that lifts the clamp gates in test mode is drawn
from the tester's TEST drive. The test path is enabled only while VDD33 is
below 14 % of TEST, which a comparator in the TEST domain decides against a
half-rail node of its own (SENSE) that the clamp cannot pull, so a clamp
turned on by the test path cannot hold its own enable. With TEST high
through a power-up ramp the clamp lets go at 0.26 to 0.32 V of VDD33
(vrelease of the testramp bench, extracted core, in the CI run of section 3). With
TEST low the test path has nothing to lift a gate with, and on a powered
rail its nodes are held at VSS. VDD18 supplies no device in this revision,
and it carries only junction leakage.

The structure follows the 2xVDD-tolerant clamp built only of low-voltage
devices ("High-Voltage-Tolerant ESD Clamp Circuit With Low Standby Leakage
in Nanoscale CMOS Process", IEEE Transactions on Electron Devices, vol. 57,
no. 7, July 2010), with its SCR replaced by the stacked nfet_01v8 pair so
that every margin can be simulated. The kit's models have no snapback, so
the clamp is a plain MOS clamp in ngspice.

## 1. Block diagram

```
                 bus + strap
 VDD33 pin ───────/\/\/─────┬──────────────┬──────────────────┬────────────────────────┐
                            │              │                  │                        │
                         cr_bias      cr_trigger        cr_driver ── GT ───────────┤ MN_TOP (deep n-well,
                      (PMOS diodes,  (timer T, half     VH = VDD33, VL = VMID        │         p-well at VMID)
                       divider MIM)   tap TH, readers)        │                      │
 VMID ──────────────────────┼─────────── trigu, trigl ───────┼───────────────────────┤
                            │              │            cr_driver ── GB ───────────┤ MN_BOT
                            │              │            VH = VMID, VL = VSS    ▲      │
                            │              TH ──► cr_lift (rail edge onto GB) ─┘      │
                            │                   cr_restore (legs to VDD33 and VSS)    │ SC
 VSS taps ──────────────────┴───────────────────────────────┐                        │ strap + bus
 VSS pin ───────────────────────────────────────────────────┴────────────────────────┘

 TEST ──► cr_testsw ──► pull-ups on GT, GB, BLKU, BLKL, only while VDD33 is low
```

The core (cr_core) holds the bias, the trigger, both drivers, the lift, the
restore legs and the clamp array, and is drawn. layout/cr_core.tcl places the
cells that layout/cr_trigger.tcl, cr_lift.tcl and cr_restore.tcl draw in a
strip above the control area, and the core measures 375.4 x 230.0 um
(0.086 mm2) as `make layout` prints. The strip raised it from 0.048 mm2,
because its MIMs sit beside the devices, not over them, and the spaces that
the per-half detectors' resistors left in the control area are still empty.
The top level (cloak_rail) adds the test switch, the rail bus and core
straps as kit metal resistors, and the well and deep n-well junction diodes
with the areas and perimeters that the layout scripts print. Every guard
ring and tap of the core is strapped on metal to its net, and `make layout`
traces each ring to its port on metal alone (scripts/ring_ties.py), because
LVS joins the substrate to VSS.

## 2. Ports

The macro has four ports, listed in the table below.

| Port  | Direction | Range          | Function                                        |
|-------|-----------|----------------|-------------------------------------------------|
| VDD33 | supply    | 2.97 to 3.63 V | protected rail, laser-driver supply             |
| VSS   | ground    | 0 V            | clamp return and substrate, joined at the pin   |
| VDD18 | supply    | 1.62 to 1.98 V | in either order with VDD33, supplies no device  |
| TEST  | input     | 0 or VDD18     | raised by the tester, supplies the test path    |

## 3. Results

The table below gives the worst figure of each row of the specification and
of the project's own rows, from `signoff run signoff/cloak_rail.toml` in the
CI run of commit 7dbfade (fresh clone with an empty HOME, `bash .ci/run`,
14 min 25 s on eight cores). Corners are tt
27 C at 3.3 V, ss -40 C at 2.97 V with high R and C, and ff 85 C at 3.63 V
with low R and C. Rows with temperatures, supplies or supply resistances of
their own add those at every corner. Every run simulates the extracted core
(Magic, capacitance only, parallel fingers merged into the schematic's
units) with the test switch, which is not drawn, as its schematic. signoff
labels these runs "schematic" because of that undrawn block.

| Row                   | Limit      | Extracted core | Where                              |
|-----------------------|------------|----------------|------------------------------------|
| stress_oxide          | ≤ 1.98 V   | 1.904 V        | tt -40 C, 3.63 V, VDD18 1.98 V     |
| stress_ds             | ≤ 1.98 V   | 1.904 V        | tt -40 C, 3.63 V, VDD18 1.98 V     |
| bias_startup          | ≤ 165 mV   | 59.5 mV        | tt -40 C, 3.63 V, VDD18 0 V        |
| idd_typ               | ≤ 200 nA   | 5.75 nA        | tt 27 C, 3.3 V                     |
| leak_hot              | ≤ 2000 nA  | 239 nA         | ff 85 C, 3.63 V                    |
| leak_hot_stretch      | ≤ 500 nA   | 239 nA         | ff 85 C, 3.63 V                    |
| hbm_peak_tt           | ≤ 5.0 V    | 3.094 V        | tt                                 |
| hbm_peak              | ≤ 5.0 V    | 3.428 V        | ss 85 C                            |
| hbm_oxide             | ≤ 3.6 V    | 2.364 V        | ss -40 C                           |
| hbm4k_peak (stretch)  | ≤ 6.0 V    | 4.458 V        | tt                                 |
| on_time               | ≥ 600 ns   | 3624 ns        | ff                                 |
| ramp_current          | ≤ 100 uA   | 0.034 uA       | ss 85 C, 3.63 V, VDD18 1.98 V      |
| step_current          | ≤ 100 uA   | 2.76 uA        | ff 85 C, 3.3 V, VDD18 1.62 V       |
| test_on               | ≥ 20 mA    | 130 mA         | ff (VDD18 1.98 V)                  |
| bias_error            | ≤ 165 mV   | 35.7 mV        | ss 85 C, 2.97 V, 20 samples        |
| model_peak            | ≤ 10 %     | 0.971 %        | ff                                 |
| test_oxide            | ≤ 1.98 V   | 1.814 V        | ss, VDD18 1.98 V                   |
| test_ds               | ≤ 1.98 V   | 1.851 V        | ss, VDD18 1.98 V                   |
| test_pin_current      | ≤ 7 uA     | 5.99 uA        | ff -40 C, 3.63 V, VDD18 1.98 V     |
| test_ramp_current     | ≤ 100 uA   | 0.018 uA       | ss 85 C, VDD18 1.98 V              |
| test_exit_vmid        | ≤ 165 mV   | 25.5 mV        | ss -40 C, VDD18 1.62 V             |
| ramp_current_mismatch | ≤ 100 uA   | 0.013 uA       | ff 85 C, 3.63 V, VDD18 1.98 V, 30 samples |
| hbmneg_peak           | ≤ 5.0 V    | 1.051 V        | ss -40 C                           |
| hbmneg_oxide          | ≤ 3.6 V    | 0.892 V        | ss -40 C                           |
| live_peak             | ≤ 5.0 V    | 5.075 V, open  | ff -40 C, 10 Ohm                   |
| live_oxide            | ≤ 3.6 V    | 3.403 V        | ff -40 C, 1 Ohm                    |
| live_vmid             | ≤ 165 mV   | 141 mV         | ff -40 C, 1 Ohm                    |
| live_supply           | ≤ 1 uA     | 0.0023 uA      | ff -40 C, 1 Ohm                    |
| live_vmid_step        | ≤ 10 mV    | 9.67 mV        | ff -40 C, 100 Ohm                  |
| core_clamp_voltage    | ≤ 3.6 V    | 2.858 V        | ss, core alone at 1.33 A           |

The rows below model_peak are the project's own. test_oxide and test_ds hold
test mode to the stress limit at the top of the VDD18 range.
test_pin_current bounds the TEST pin's current with TEST raised on a
powered rail, where only the input dividers and the comparator draw, so a
forward junction or a pull-up left on fails it. test_ramp_current holds the
clamp's channel current to 100 uA once VDD33 has passed 1.0 V with TEST tied
to VDD18 through the ramp, and test_exit_vmid holds VMID within 165 mV of
half 100 us after TEST falls on a powered rail. ramp_current_mismatch runs
the ramp of ramp_current at ff 85 C over 30 fixed-seed samples of the kit's
local mismatch, where the upper reader's input leaks most against its
loads. The hbmneg rows hold the
2 kV zap of VSS against VDD33. The live rows hold a 2 kV zap into VDD33
powered at the corner's supply through 1, 10 and 100 Ohm, at -40 and 85 C,
and live_vmid_step is the change of live_vmid when the recovery run's
maximum time step is halved from 10 to 5 ns. live_peak is open in
signoff/pending with its figures, and the attempts on it are recorded in
doc/failures.md. The last row is from `signoff run
signoff/cr_core.toml`, on the extracted core alone with 1.33 A driven into
VDD33. The ramp and step figures are the channel current of MN_BOT. Every
open item is in `signoff/pending`, which `make check` prints. The crossings
of the ranges are recorded in doc/crossings.md and the review findings in
doc/design_review.rst. The datasheet, with the tester's test-mode
procedure, is doc/datasheet.md.

## 4. Model

The Python model in model/ describes the macro by its equations and fits
their parameters to block simulations of the run's own netlist at the run's
corner. The model bench of signoff/cloak_rail.toml makes those runs afresh
at every corner, predicts the 2 kV peak and holds it to a transistor zap at
the same corner (row model_peak). Its blocks are listed in the table below.

| Block           | Held as                                                        | Fitted to                                   |
|-----------------|----------------------------------------------------------------|---------------------------------------------|
| clamp I-V       | log current over pin voltage and gate share, both halves       | DC sweeps with each gate held at 0.2 to 1 of its half |
| turn-on         | rail capacitance, coupled gate share, driver-chain start and gate charge time | two 500 Ohm pulses of 250 V and 1 kV, 5 ns rise |
| HBM network     | 100 pF, 1.5 kOhm and the 10 ns edge, solved against the two above | none                                      |
| timer           | RC of T, the floor T starts from, each reader's threshold share of the rail | a stiff 5 V edge and a DC sweep of T |
| bias error      | net current into VMID held at half, times the stacks' resistance | VMID held at half and 10 mV above, 85 C    |
| leakage         | activation energy and a supply slope that follows 1/T          | standby at 27 and 85 C, 2.97 and 3.63 V, checked at 3.3 V |
| rail noise      | the excursion and rise time that take the first reader past its threshold | from the timer's figures            |

`make map` runs the model outside CI at tt (-40, 27 and 85 C), ss and ff
(-40 and 85 C). It maps the false-trigger boundary over power-up ramps from
1 us to 10 ms and the excursion that fires a reader on a settled rail, and
sweeps the 2 kV zap from 0.5 to 4 kV. Each map is checked by transistor
ramps at half and twice the boundary, steps at 0.8 and 1.25 times the
excursion and zaps at five voltages. The record, misses included, is
doc/model_map.md, written by model/plots.py with the curves in doc/. It was
made for the per-half detectors and has not been rerun for the whole-rail
trigger, so its figures describe the previous revision.

## 5. Tools and set-up

The project needs the machine's sign-off command `signoff` (`signoff help`),
ngspice, Magic, Netgen and KLayout, the sky130A kit under `$PDK_ROOT`, GNU
Make and Python 3 with numpy, scipy, matplotlib, pytest and klayout (the
ring check reads the GDS with it). Only a last line of SIGNOFF PASS from
`signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list, and it is not a sign-off.

Two commands do the whole set-up and check on a fresh machine:

```
python3 -m pip install -r requirements.txt
make check
```

`make check` runs the unit tests, draws the core and checks its tap rings
(`make layout`), prints the pending list and runs `signoff run` on signoff/cloak_rail.toml and
signoff/cr_core.toml. It fails unless each verdict is PASS or OPEN. One
bench at one corner runs with `make sim BENCH=hbm CORNER=tt`.
`make crossings` and `make map` run the records of doc/crossings.md and
doc/model_map.md outside CI. In the CI run of commit 7dbfade, `make check`
ended SIGNOFF OPEN for signoff/cloak_rail.toml (live_peak, in
signoff/pending) and SIGNOFF PASS for signoff/cr_core.toml.

## 6. Files

The sources are laid out as in the table below.

| Folder     | Contents                                                           |
|------------|--------------------------------------------------------------------|
| cells/     | one SPICE subcircuit a block, and cr_core and cloak_rail above them |
| layout/    | Magic scripts: cr_core.tcl draws the core and places the cells of cr_trigger.tcl, cr_lift.tcl and cr_restore.tcl; common.tcl holds their shared helpers |
| benches/   | ngspice decks, one for each bench of the configurations            |
| scripts/   | stress.py, clamp_current.py (measurements), ring_ties.py (tap rings on metal), merge_fingers.py, the layout picture, the crossings and map runs |
| model/     | the model's equations, its block runs and fits, the model bench, the map and its plots |
| signoff/   | configurations, locked limits and the pending list                 |
| crossings/ | the configuration of the crossing corners, used outside CI         |
| tests/     | unit tests, cases in tests/cases/, fixtures in tests/fixtures/, planted faults in tests/faults/ |
| doc/       | review results, design failures, crossings and the layout picture  |
