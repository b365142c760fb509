# Cloak-Rail datasheet

## 1. Description

Cloak-Rail is a power-rail ESD clamp for the 3.3 V laser-driver supply
(VDD33) of an optical-link transceiver in SKY130. It is built only of 1.8 V
devices. The clamp is a stacked pair of nfet_01v8 devices, 4.8 mm wide each,
between VDD33 and VSS. The rail is split into two halves around a centre
node (VMID), which a mid-rail bias of diode-connected pfet_01v8 stacks and a
MIM divider hold at half the rail. One whole-rail trigger decides for both
halves, and each half has a stacked inverter driver. Every device lies
inside one half, so no gate oxide and no drain-source sees more than half
the rail plus the centre-node error.

The trigger's timer node (T) is charged from VDD33 through about 840 kOhm
of res_high_po onto a pair of cap_mim_m3_1 arrays whose middle node (TH) a
diode stack holds at half of T. A fast edge on VDD33 leaves T behind, and
the upper reader fires on VDD33 - T and the lower one on VMID - TH, so a
zap that strikes a powered rail fires both halves as one on a dead rail
does. Each reader's output has a low-threshold NMOS load and a 300 kOhm
resistor to its low rail. The resistor holds the output low at the foot of
a power-up ramp, where the NMOS has little gate drive and the input sees
the timer's lag of about 60 mV. The upper driver then holds GT at VDD33 and the lower driver holds GB
at VMID, for 2.5 to 4 us on a stiff 5 V edge. In the first nanosecond,
before either reader switches, eight 30 um MIMs couple the rail's edge onto
GB through a switch that only a live VMID opens, and a 4.2 pF kick from GT
onto GB starts the lower half with the upper one on a slower edge (an equal
capacitor from VDD33 onto GT keeps the VMID divider balanced). The lower
gate lets go faster than the upper one, and after any event two matched
legs, timed for about 10 us, pull VMID back to half. The upper clamp device
(MN_TOP) sits in a deep n-well whose p-well and DNW are tied to VMID.

A level-shifting test switch, driven from TEST, lets a production tester
turn the clamp on with 0.2 V forced on VDD33. The current that lifts the
gates comes from the tester's TEST drive. A comparator in the TEST domain
enables the path only while VDD33 is below 14 % of TEST. It compares a
half-rail node of its own (SENSE, a diode stack with a MIM pair) with a tap
of the TEST divider, so the clamp, which pulls VMID down, cannot hold its
own enable. The macro has
no output except the current that it sinks, and no trim, so every figure is
untrimmed.

```
                 bus and strap
 VDD33 pin ────────/\/\/─────┬──────────────┬──────────────┬─────────────────────┐
                             │              │              │                     │
                          cr_bias      cr_trigger     cr_driver ── GT ──────► MN_TOP   deep n-well,
                          PMOS         timer T,       VH = VDD33     │   ▲          │      p-well on VMID
                          diodes,      half tap TH,                  │   │ BLKU     │
                          MIM divider  readers             kick ─────┘   │          │
 VMID ───────────────────────┼──────── trigu, trigl ───────┼─────────────┼──────────┤
                             │              │         cr_driver ── GB ──────► MN_BOT
                             │              │         VH = VMID     ▲    ▲          │
                             │              TH ──► cr_lift ─────────┘    │ BLKL     │ SC
                             │                     cr_restore (legs)     │          │
 VSS taps ───────────────────┴───────────────────────────────────────────┼──┐       │
                                                                         │  │ tap   │ strap
 VSS pin ────────────────────────────────────────────────────────────────┼──┴───────┘ and bus
                                                                         │
 VDD18, TEST ──► cr_testsw ──────────────────────────────────────────────┘
                 lifts GT, GB, BLKU and BLKL only while VDD33 is low
```

The core (cr_core) holds the bias, the trigger, both drivers, the lift, the
restore legs and the clamp array, and is drawn (375.4 x 230.0 um as `make
layout` prints, doc/cr_core_layout.png). The trigger, the lift and the
restore legs are cells of their own in a strip above the control area. The
test switch (cr_testsw) is not drawn in this revision and is simulated as
its schematic. The rail bus and the core straps are kit metal resistors at
the top level (cloak_rail), with the well and deep n-well junction diodes
that extraction drops.

## 2. Ports and pin functions

The macro has the four ports listed below.

| Port  | Type   | Level          | Function                                                                 |
|-------|--------|----------------|--------------------------------------------------------------------------|
| VDD33 | supply | 2.97 to 3.63 V | protected rail, clamp drain and top of the bias stacks                   |
| VSS   | ground | 0 V            | clamp return (SC) and substrate taps, joined only at the pin             |
| VDD18 | supply | 1.62 to 1.98 V | supplies no device in this revision, carries only its well's junction leakage |
| TEST  | input  | 0 or VDD18     | 1.8 V logic, raised by the tester to turn the clamp on                   |

TEST enters through a 25 kOhm res_high_po over a 600 kOhm pull-down to VSS,
beside a 1.2 MOhm reference divider, so an open pin reads low. In test mode
the pin sinks 15.3 to 38.5 uA from the tester (itest_ua, section 6). With
TEST high on a powered rail the pin draws 4.7 to 6.0 uA (test_pin_current,
section 5) and the VDD18 pin 2 to 3.3 pA.

## 3. Absolute maximum ratings and operating conditions

The operating conditions are given in the table below.

| Parameter                        | Min     | Typ    | Max     | Unit |
|----------------------------------|---------|--------|---------|------|
| VDD33                            | 2.97    | 3.3    | 3.63    | V    |
| VDD18                            | 1.62    | 1.8    | 1.98    | V    |
| TEST high level                  | 1.62    | VDD18  | VDD18   | V    |
| TEST low level                   | 0       | 0      | 0       | V    |
| Temperature                      | -40     | 27     | 85      | C    |
| VDD33 power-up ramp, 0 to 3.63 V | 100     |        |         | us   |
| VDD33 forced in test mode        |         | 0.2    | 0.2     | V    |

The macro's absolute limit is the specification's invariant: no gate oxide
and no drain-source of any MOS sees more than 1.98 V, over the whole supply
range, -40 to 85 C, every corner, a 100 us power-up and either order of
VDD33 and VDD18. The centre node may sit up to 165 mV from half the rail,
so 3.63 V is also the highest VDD33 at which the invariant holds. VDD33
therefore has no DC rating above its operating maximum. The transients that
are covered above it are the 300 mV step from 3.3 V with a 1 ns edge
(step_current) and the zaps of section 5. A fast fall of VDD33 is not
covered: the trigger's timer node does not follow the rail down, and a fall
of 300 mV in 1 ns from 3.63 V puts 2.05 V on the upper reader's input (ff
85 C, schematic, review finding RV-d, open in signoff/pending as
falling_step_stress). TEST must never be driven above
VDD18 or above 1.98 V. Reverse-biased n-well and deep n-well junctions to
the substrate are rated well above 3.63 V and are exempt from the invariant.

The absolute maximum ratings are listed below.

| Parameter                                          | Rating                           |
|----------------------------------------------------|----------------------------------|
| Gate oxide or drain-source of any MOS              | 1.98 V                           |
| VDD33, DC                                          | 3.63 V                           |
| VDD18, DC                                          | 1.98 V                           |
| TEST                                               | VDD18, and at most 1.98 V        |
| HBM zap, VDD33 against VSS, either polarity        | 2 kV (100 pF, 1.5 kOhm, 10 ns edge) |

The kit's 1.8 V NMOS and PMOS models are stated valid for drain-source and
gate-source voltages up to 1.95 V (SkyWater SKY130 PDK documentation,
"Device Details", sections "1.8V NMOS FET" and "1.8V PMOS FET"). The worst
normal-operation figure (1.890 V) lies inside that range, and the 1.98 V
invariant lies 30 mV above it. The ESD rows drive the clamp with amperes
and put up to 4.46 V (4 kV zap) and 5 V (on-time edge) across the stack,
beyond the conditions that the models were fitted to, so every ESD figure
extrapolates them. The kit's models have no snapback and no parasitic
bipolar.

## 4. Power sequencing

VDD33 and VDD18 can come up in either order, each as a ramp of 100 us, and
either supply may stay up alone for any time before the other moves. Both
can also go down in either order. The stress bench covers every one of
these cases, starting each order from the settled state of the supply that
is up first, and adds a TEST pulse on the powered rail, TEST tied to VDD18
through both ramps, and TEST falling halfway up one. The worst figures are
1.904 V of gate oxide and 1.904 V of drain-source (stress_oxide and
stress_ds, section 5). After the ramp the centre node is back within
59.5 mV of half the rail with VDD18 at 0, 1.62 or 1.98 V (bias_startup).

On a 100 us ramp the readers' inputs see the timer's lag of about 60 mV,
and each reader's resistor holds its output at its low rail. The ramp
bench was run outside CI on the circuit of commit 7dbfade over 30
fixed-seed mismatch samples and the nominal part at tt, ss and ff, -40 and
85 C, with VDD18 at 0, 1.62 and 1.98 V (558 runs, extracted core). The clamp drew at most
0.034 uA, and both reader outputs stayed within 32 mV of their low rails
(trigu_mv and trigl_mv of the ramp bench). The ff 85 C case is
ramp_current_mismatch in section 5.

Every row assumes a VDD33 ramp from 0 to 3.63 V in 100 us or slower. A
faster ramp leaves VMID behind the rail. `make crossings` on the extracted
core (doc/crossings.md, section 4) was last run on the previous revision,
with an RC detector in each half, and has not been rerun for the whole-rail
trigger. On the whole-rail trigger, before the readers had their
resistors, only a schematic run of its fast-ramp bench was made, at ss
-40 C with VDD18 at 0 V: a 10 us ramp put 1.81 V across the
upper half and 2.47 V across the lower, above the invariant, while the
clamp drew 182 mA. The model's false-trigger map of the previous revision
(doc/model_map.md) put the longest 0 to 3.63 V ramp that fires the clamp
at 4.3 to 13.4 us over the corners and temperatures, and the schematic run
above agrees with it at 10 us. On this revision the model bench of the CI
run puts that ramp at 11.5 to 38.7 us at the three corners (section 9), so
a ramp of 100 us has a margin of at least 2.6 in the model, and the ramp
rows hold it on the transistors. Ramps faster than 100 us are outside the
operating conditions.

Once fired, the clamp holds its gates for 3.6 to 3.8 us: the on_time row's
figures in the CI run of section 5 are 3773 ns at tt, 3766 ns at ss and
3624 ns at ff, and 3773 ns is the longest. The overshoot bench
(doc/crossings.md, section 5) reads the supply current 1 us after a held
step in 1 ns. At 85 C a step of 0.8 V fires the clamp within that first
microsecond, and the clamp has let go by the reading. In every case the
supply current 39 us after the step, with the overshoot still held, was at
most 3.4 uA.

TEST raised on a powered rail (VDD33 at 2.97 or 3.63 V) turns nothing on.
The comparator holds the pull-ups off, their nodes sit at VSS, and the pin
draws only its dividers and the comparator's tail (test_pin_current).

TEST may be high while VDD33 ramps. The test path then lifts the clamp
gates at the foot of the ramp, the clamp draws 110 to 378 mA from a 1 Ohm
supply, and the comparator lets go once VDD33 passes 0.26 to 0.33 V. From
1.0 V of VDD33 on, the clamp's channel current is at most 0.018 uA
(test_ramp_current), and VMID ends the ramp within 80.3 mV of half. TEST
falling on a powered rail leaves VMID within 25.8 mV of half 100 us later
(test_exit_vmid). These figures are ipeak_ma, vrelease, ramp_mv and exit_mv
of the testramp bench in the CI run of section 5. The stress bench covers
TEST tied to VDD18 through both ramps and TEST falling halfway up one. If
VDD33 falls with TEST high, test mode turns on again near 0.2 V and draws
current from the supply until TEST falls or VDD33 ramps again. That case
was run only in decks outside the sign-off.

The tester must still:

- Force VDD33 to 0.2 V and no higher while reading the test current,
  because test mode is verified only there.
- Never drive TEST above VDD18 or above 1.98 V.

## 5. Electrical characteristics

Every figure below comes from the CI run of commit 7dbfade (`bash .ci/run`
on a fresh clone, which runs `signoff run signoff/cloak_rail.toml`, ending
SIGNOFF OPEN with live_peak open, and `signoff run
signoff/cr_core.toml`, ending SIGNOFF PASS). The typical column is the worse
of a row's figures at the tt corner of the same run.

The corners are tt (27 C, VDD33 3.3 V, VDD18 1.8 V), ss (-40 C, 2.97 V,
1.62 V, high R and C) and ff (85 C, 3.63 V, 1.98 V, low R and C). A row
with supplies, temperatures or supply resistances of its own runs at each
of them at every corner. Every transistor figure is simulated on the
extracted core (Magic, capacitance only, parallel fingers merged into the
schematic's units) with the test switch as its schematic and the top-level
wire loads and junction diodes. This source is written "extracted" below.
signoff labels these runs "schematic" because of the undrawn test switch.
Stretch rows gate nothing.

The specification's rows and the project's own rows are given in the table
below.

| Row                | Condition                                                          | Limit      | Worst     | Corner of the worst            | Typical (tt) | Source    |
|--------------------|--------------------------------------------------------------------|------------|-----------|--------------------------------|--------------|-----------|
| stress_oxide       | gate oxide, both power orders up and down, TEST high through a ramp and falling halfway up one, 3.63 V, VDD18 1.62 and 1.98 V, -40 and 85 C | ≤ 1.98 V   | 1.904 V   | tt -40 C, 3.63 V, VDD18 1.98 V | 1.904 V      | extracted |
| stress_ds          | drain-source, as stress_oxide                                      | ≤ 1.98 V   | 1.904 V   | tt -40 C, 3.63 V, VDD18 1.98 V | 1.904 V      | extracted |
| bias_startup       | VMID error after the 100 us ramp, 2.97 and 3.63 V, VDD18 0, 1.62, 1.98 V | ≤ 165 mV   | 59.5 mV   | tt -40 C, 3.63 V, VDD18 0 V    | 59.5 mV      | extracted |
| idd_typ            | VDD33 plus VDD18, 3.3 V, 27 C, TEST low                            | ≤ 200 nA   | 5.75 nA   | tt 27 C, 3.3 V                 | 5.75 nA      | extracted |
| leak_hot           | VDD33 plus VDD18, 3.63 V, 85 C, TEST low                           | ≤ 2000 nA  | 239 nA    | ff 85 C, 3.63 V                | (ff only)    | extracted |
| leak_hot_stretch   | as leak_hot, stretch                                               | ≤ 500 nA   | 239 nA    | ff 85 C, 3.63 V                | (ff only)    | extracted |
| hbm_peak_tt        | 2 kV HBM, peak VDD33 pin voltage                                   | ≤ 5.0 V    | 3.094 V   | tt                             | 3.094 V      | extracted |
| hbm_peak           | 2 kV HBM, -40 and 85 C                                             | ≤ 5.0 V    | 3.428 V   | ss 85 C                        | 3.222 V      | extracted |
| hbm_oxide          | largest gate oxide in the 2 kV zap                                 | ≤ 3.6 V    | 2.364 V   | ss -40 C                       | 2.265 V      | extracted |
| hbm4k_peak         | 4 kV HBM, stretch                                                  | ≤ 6.0 V    | 4.458 V   | tt                             | 4.458 V      | extracted |
| on_time            | gate drive above half its peak after a 5 V, 10 ns edge             | ≥ 600 ns   | 3624 ns   | ff                             | 3773 ns      | extracted |
| ramp_current       | clamp channel current, 0 to 3.63 V in 100 us, and 20 us after test exit | ≤ 100 uA   | 0.034 uA  | ss 85 C, 3.63 V, VDD18 1.98 V  | 0.023 uA     | extracted |
| step_current       | clamp channel current, 3.3 to 3.6 V in 1 ns                        | ≤ 100 uA   | 2.76 uA   | ff 85 C, 3.3 V, VDD18 1.62 V   | 2.48 uA      | extracted |
| test_on            | clamp current, TEST high, 0.2 V forced on VDD33                    | ≥ 20 mA    | 130 mA    | ff                             | 167 mA       | extracted |
| bias_error         | VMID error at 85 C, 2.97 and 3.63 V, 20 mismatch samples           | ≤ 165 mV   | 35.7 mV   | ss 85 C, 2.97 V, 20 samples    | 18.2 mV      | extracted |
| model_peak         | model against transistors, 2 kV peak rail voltage                  | ≤ 10 %     | 0.971 %   | ff                             | 0.775 %      | model and extracted |
| test_oxide         | gate oxide in test mode, VDD18 1.98 V                              | ≤ 1.98 V   | 1.814 V   | ss, VDD18 1.98 V               | 1.784 V      | extracted |
| test_ds            | drain-source in test mode, VDD18 1.98 V                            | ≤ 1.98 V   | 1.851 V   | ss, VDD18 1.98 V               | 1.821 V      | extracted |
| test_pin_current   | TEST pin current, TEST high on VDD33 at 2.97 and 3.63 V, VDD18 1.98 V, -40 and 85 C | ≤ 7 uA     | 5.99 uA   | ff -40 C, 3.63 V, VDD18 1.98 V | 5.28 uA      | extracted |
| test_ramp_current  | clamp channel current once VDD33 passes 1.0 V, TEST tied to VDD18 through the 100 us ramp | ≤ 100 uA   | 0.018 uA  | ss 85 C, VDD18 1.98 V          | 0.016 uA     | extracted |
| test_exit_vmid     | VMID error 100 us after TEST falls on a powered rail               | ≤ 165 mV   | 25.5 mV   | ss -40 C, VDD18 1.62 V         | 3.38 mV      | extracted |
| ramp_current_mismatch | clamp channel current, 0 to 3.63 V in 100 us, VDD18 1.98 V, 85 C, 30 mismatch samples | ≤ 100 uA   | 0.013 uA  | ff 85 C, 30 samples            | (ff only)    | extracted |
| hbmneg_peak        | 2 kV HBM of VSS against VDD33, peak magnitude                      | ≤ 5.0 V    | 1.051 V   | ss -40 C                       | 1.049 V      | extracted |
| hbmneg_oxide       | largest gate oxide in the negative zap                             | ≤ 3.6 V    | 0.892 V   | ss -40 C                       | 0.885 V      | extracted |
| live_peak          | 2 kV HBM into VDD33 powered through 1, 10 and 100 Ohm, -40 and 85 C | ≤ 5.0 V    | 5.075 V, open | ff -40 C, 10 Ohm               | 4.799 V      | extracted |
| live_oxide         | largest gate oxide in that zap                                     | ≤ 3.6 V    | 3.403 V   | ff -40 C, 1 Ohm                | 3.148 V      | extracted |
| live_vmid          | VMID error 100 to 110 us after that zap                            | ≤ 165 mV   | 141 mV    | ff -40 C, 1 Ohm                | 98.5 mV      | extracted |
| live_supply        | change of the VDD33 current from before that zap to 100 us after it | ≤ 1 uA     | 0.0023 uA | ff -40 C, 1 Ohm                | 0.0009 uA    | extracted |
| live_vmid_step     | change of live_vmid when the recovery's maximum time step is halved | ≤ 10 mV    | 9.67 mV   | ff -40 C, 100 Ohm              | 5.92 mV      | extracted |
| core_clamp_voltage | core alone, 1.33 A into VDD33                                      | ≤ 3.6 V    | 2.858 V   | ss                             | 2.783 V      | extracted |

The rows from test_oxide down are the project's own. core_clamp_voltage is
from signoff/cr_core.toml, and the others from signoff/cloak_rail.toml. The
clamp current of ramp_current, step_current and test_ramp_current is the
channel current of the MN_BOT devices, summed through the run's netlist, so
displacement current in the SC wiring does not count. ramp_current_mismatch
runs the ramp of ramp_current at ff 85 C over 30 fixed-seed samples of the
kit's local mismatch. The live row marked open is listed in
signoff/pending. The whole-rail trigger fires both halves in every powered
zap of the run: the gate oxide, the return of VMID and the supply's return
are met at every corner, temperature and supply resistance. The rail peaks
at 4.22 to 4.98 V in 16 of the 18 powered zaps and at 5.07 to 5.08 V at ff
-40 C through 10 and 100 Ohm, set in the first nanosecond by the lift's
pass switch and the gates' coupling (doc/failures.md, sections 36 to 38).
The hbmlive bench runs each event at maximum time steps of 10 and 5 ns,
and the end states of the two runs differ by at most 9.67 mV (ff -40 C
through 100 Ohm), within the project's 10 mV for a figure that does not
depend on the step (live_vmid_step).

## 6. Test-mode procedure

In test mode the tester holds VDD33 at 0.2 V, so VMID sits near 80 mV
(vmid_v of the testmode bench) and the comparator of the test switch, which
sees VDD33 below 14 % of TEST, enables the pull-ups. TEST then lifts GT,
GB, BLKU and BLKL to 0.95 to 1.31 V (gt_v), which two NMOS diodes on each
pull-up node limit, and the clamp, in its linear region, draws over a
hundred milliamps from the forced rail. One
reading checks both halves of the clamp, both drivers' test-mode park and
the whole test path, because the two clamp devices are in series.

The tester follows these steps:

1. With TEST low, bring VDD18 up to 1.62 to 1.98 V.
2. Force 0.2 V on VDD33 against VSS. The testmode bench forces it through
   0.1 Ohm.
3. Raise TEST to the VDD18 level. The testmode bench drives it through
   50 Ohm with a 10 ns edge.
4. Wait at least 20 us, then read the VDD33 current and the TEST current.
   The clamp current is within 1 % of its final value 9.8 us after TEST
   rises (settle_us of the testrelease runs below, worst at ss -40 C), and the testmode bench averages both currents from 40
   to 50 us after TEST rises.
5. Compare the VDD33 current with the pass window below.
6. Lower TEST and keep VDD33 at 0.2 V for at least 20 us before it ramps.

The pass window comes from the testmode bench on the extracted core at
every corner, at -40 and 85 C and at both ends of VDD18, in these runs on
commit 5392346:

```
signoff sim signoff/cloak_rail.toml testmode --corner C --at temp=-40,85 --at vdd18=1.62,1.98 \
    -j 1 --out build/sheet_tm_C          (C = tt, ss, ff)
```

The readings of those runs are given in the table below. The lowest
current is at 85 C with VDD18 at 1.62 V and the highest at -40 C with VDD18
at 1.98 V, at every corner.

| Corner | Clamp current (i_ma) | TEST current (itest_ua) |
|--------|----------------------|-------------------------|
| tt     | 111.5 to 259.4 mA    | 17.7 to 32.6 uA         |
| ss     | 113.5 to 238.7 mA    | 15.3 to 28.0 uA         |
| ff     | 97.6 to 292.5 mA     | 21.0 to 38.5 uA         |
| all    | 97.6 to 292.5 mA     | 15.3 to 38.5 uA         |

The pass window is a floor of 20 mA, the specification's limit. The
highest simulated reading, 292.5 mA, is nominal, and mismatch was not run
for it, so it is no fault limit. Every simulated reading lies between 97.6
and 292.5 mA. Readings outside that range are interpreted as listed
below.

| Reading                                   | Meaning                                                                 |
|-------------------------------------------|-------------------------------------------------------------------------|
| below 20 mA, TEST current in range        | a clamp gate is not lifted or a clamp half is open (a driver's park, the gate switch of one half, a clamp strap) |
| below 20 mA, TEST current about 5 uA      | the test path is off: VDD33 is not below 14 % of TEST (not forced) or the comparator or a switch does not conduct |
| below 20 mA, TEST current near zero       | TEST does not reach the macro                                           |
| TEST current well above 39 uA             | a leak from the lifted nets to VSS, for example a damaged clamp gate oxide |
| well above 293 mA                         | a path on VDD33 in parallel with the clamp, or a resistive short of the rail |
| 20 to 97 mA                               | a pass, below every simulated corner (a weak part)                      |

With the test path off, the TEST pin draws only its dividers and the
comparator's tail, 4.7 to 6.0 uA at 1.98 V (itest_ua of the testlive bench
in the CI run of section 5, TEST raised on a powered rail). With TEST low the rail draws only leakage
at 0.2 V, at most 0.014 uA between 18 and 20 us after TEST falls (ioff_ua
of the runs below). A TEST-low reading far above that points to a leaky
rail rather than to the test path.

After TEST falls, the 600 kOhm bleeders return GT to VMID and GB to VSS.
The wait before VDD33 may ramp comes from benches/testrelease.sp, a deck
outside CI in which VDD18 is up, VDD33 is forced to 0.2 V, TEST is raised
and lowered with 10 ns edges, and VDD33 ramps from 0.2 to 3.63 V in 100 us
after a wait. It prints the time from TEST falling until each gate drive
(GT - VMID, and GB) last falls below 0.3 V (release_us), and the peak
channel current of MN_BOT during the ramp (iramp_ua). It was run on commit
5392346 from a scratch configuration that adds it as a bench to
signoff/cloak_rail.toml:

```
signoff sim build/sheet_release.toml testrelease --corner C --at wait=0,1e-6,2e-6,5e-6,10e-6,20e-6 \
    --at vdd=3.63 --at temp=-40,85 --at vdd18=1.62,1.98 -j 1 --out build/sheet_rel_C      (C = ss, tt, ff)
```

The longest release and the peak ramp current for each wait, the worst
over both temperatures and both ends of VDD18, are given in the table below.

| Figure                           | ss        | tt        | ff        |
|----------------------------------|-----------|-----------|-----------|
| release_us, longest              | 6.5 us    | 5.6 us    | 4.4 us    |
| iramp_ua after a 1 us wait       | 19178 uA  | 14265 uA  | 4154 uA   |
| iramp_ua after a 2 us wait       | 813 uA    | 573 uA    | 107 uA    |
| iramp_ua after a 5 us wait       | 0.24 uA   | 0.12 uA   | 0.040 uA  |
| iramp_ua after a 10 us wait      | 0.017 uA  | 0.016 uA  | 0.011 uA  |
| iramp_ua after a 20 us wait      | 0.017 uA  | 0.016 uA  | 0.011 uA  |

The longest release is 6.5 us, at ss -40 C. From
10 us on, the ramp current is that of a plain power-up. The tester must
wait at least 20 us after TEST falls before VDD33 ramps, which is about
three times the longest release. The ramp bench holds the same 20 us wait
at every corner in CI (ramp_current).

The deck was run again on commit 5ed7d7c, with the readers' resistors, at
waits of 0, 1 and 20 us, -40 and 85 C and VDD18 at 1.98 V (`signoff sim
build/sheet_release.toml testrelease --corner tt,ss,ff`). The longest
release was 8.5 us (ss -40 C, TEST falling as the ramp starts) and 7.6 us
after a 20 us wait, and after a 20 us wait the ramp drew at most 0.026 uA
(ss 85 C). The 20 us wait still holds, with a margin of 2.6 over that
release.

## 7. Curves

The curves of the macro are listed in the table below.

| File                          | Content                                                               | Source                  |
|-------------------------------|-----------------------------------------------------------------------|-------------------------|
| doc/zap_2kv.png               | 2 kV zap at tt, VDD33 pin, GT, VMID and GB over 200 ns and over the first 5 ns | extracted, `make zap-png` |
| doc/cr_core_layout.png        | drawn core                                                            | layout, `make layout-png` |
| doc/model_clamp_iv.png        | clamp I-V, transistors against the model                              | model and extracted, previous revision |
| doc/model_kv_sweep.png        | peak rail voltage for zaps from 0.5 to 4 kV                           | model and extracted, previous revision |
| doc/model_false_trigger.png   | false-trigger boundary over ramps from 1 us to 10 ms, and the excursion that fires on a settled rail | model and extracted, previous revision |
| doc/model_leakage.png         | standby leakage against temperature                                   | model and extracted, previous revision |
| doc/model_ontime.png          | clamp on-time over the corners                                        | model and extracted, previous revision |

`make zap-png` runs `signoff sim signoff/cloak_rail.toml hbm --corner tt -j 1
--out build/zap_png` and draws doc/zap_2kv.png from its zap.raw with
scripts/plot_zap.py. In that run, on commit 5ed7d7c, the pin rises to
2.44 V in the first 0.85 ns, peaks at 3.09 V at the end of the 10 ns edge,
and from 1 ns on GT - VMID and GB stay above 0.8 V to the end of the
200 ns. The model curves are drawn by `make map` (section 9), each with the
transistor runs that check it, and are of the previous revision.

## 8. Integration notes

The macro is placed beside the VDD33 pad, with the VSS pad within the bus
length below. The HBM rows include the rail bus and core straps that
cloak_rail carries as kit metal resistors, because the core's extraction
holds no resistance. The integrator's wiring from each pad to
the macro must not exceed them. At the kit's typical sheet resistance
(0.047 Ohm per square on met4, 0.0285 Ohm on met5) they are listed below.

| Element         | Layer              | Size                        | Resistance |
|-----------------|--------------------|-----------------------------|------------|
| RBUSV           | met4               | w 50 um, l 120 um (2.4 sq)  | 0.113 Ohm  |
| RFEEDV          | met5               | 1.032 sq, VDD33 feed strap  | 0.029 Ohm  |
| RBANDV3/4/5     | met3, met4, met5   | 0.0389 sq each, in parallel | 0.5 mOhm   |
| RBANDS3/4       | met3, met4         | 0.0188 sq each, in parallel | 0.4 mOhm   |
| RBUSS           | met4               | w 50 um, l 120 um (2.4 sq)  | 0.113 Ohm  |
| RTAP1/2         | met1, met2         | 0.0107 sq each, tap band    | 0.5 mOhm   |

The clamp path from pad to pad is thus about 0.26 Ohm, which drops about
0.34 V at the 1.33 A peak of a 2 kV zap. Each further 0.1 Ohm adds about
0.13 V to the peak. In cloak_rail the clamp sources (SC) and the substrate
taps meet only at the VSS pin, so the integrator's wiring must keep them
apart up to the VSS pad for the figures to hold. The tap band runs under
the whole lower clamp row (7056 via1) and is taken as fed along the core's
bottom edge by the VSS pin's own metal, so the VSS pin must run along that
edge.

The macro protects VDD33 against VSS, in both polarities (hbm rows and
hbmneg rows). It does not protect:

- The I/O pads and the receiver's input pad, which the low-capacitance
  protection that follows this macro covers.
- The VDD18 pin, whose only device is its n-well junction.
- The TEST pin, which reaches only a 25 kOhm res_high_po and a 1.2 MOhm
  divider, and needs the pad ring's own input protection.

The upper clamp row and the upper-half NMOS devices of the drivers sit in
one deep n-well on VMID (5,987 um2, perimeter 830 um, with n-well edge rings
of 1,179 um2), and the upper-half NMOS devices of the trigger and of the
restore legs in two small ones (71 and 46 um2). The upper-half PMOS n-wells
stay outside them. An n-well guard ring on VDD33 surrounds the control area,
and p+ rings on VSS surround the drivers and every device of the trigger's
cells. Every guard ring and tap is strapped on metal to its net, and
`make layout` traces each of the 65 rings to its port on metal with the
substrate left out (scripts/ring_ties.py). The test switch is not drawn in
this revision, so the p+ ring on VSS around it is a requirement on the
layout that places it. The kit's models have no parasitic bipolar, so
latch-up is not simulated.

## 9. Model

The Python model (model/) holds the clamp I-V curve, the trigger's
on-time, the bias error, leakage against temperature and supply, and the
readers' response to rail noise. The model bench of
signoff/cloak_rail.toml fits its parameters to block simulations of the
extracted core at the run's corner, integrates the HBM network (100 pF,
1.5 kOhm, 10 ns edge) against the clamp for the 2 kV peak, and holds that
peak to a transistor zap at the same corner (model_peak, at most 10 %). The
rail overshoots in the first nanosecond of a zap, before the drivers have
headroom, so the model carries the rail capacitance, the gate share that
coupling alone gives, and the driver chain's start and charge time, fitted
to two 500 Ohm pulses. The clamp curve is held as swept, because no compact
law fitted it within 6 % in voltage (doc/failures.md, section 13). The
on-time is that of T charging through R and C from the level that its floor
holds it at after the edge, until the upper reader's threshold share of the
rail, which a DC sweep of T gives with the rail held.

The model bench's figures at each corner, from the CI run of section 5, are
given in the table below.

| Figure                          | tt 27 C   | ss -40 C  | ff 85 C   |
|---------------------------------|-----------|-----------|-----------|
| peak, transistors               | 3.094 V   | 3.130 V   | 3.015 V   |
| peak, model                     | 3.118 V   | 3.146 V   | 3.044 V   |
| model_peak (error)              | 0.78 %    | 0.53 %    | 0.97 %    |
| rail capacitance                | 12.4 pF   | 13.2 pF   | 11.7 pF   |
| coupled gate share              | 0.458     | 0.472     | 0.442     |
| R of the timer                  | 914 kOhm  | 978 kOhm  | 833 kOhm  |
| RC of the timer                 | 2.18 us   | 2.57 us   | 1.79 us   |
| upper reader's threshold share  | 0.806     | 0.770     | 0.837     |
| lower reader's threshold share  | 0.613     | 0.541     | 0.675     |
| on-time, model and transistors  | 3431 and 3773 ns | 3419 and 3766 ns | 3305 and 3624 ns |
| longest ramp that fires (model) | 21.3 us   | 11.5 us   | 38.7 us   |

The model's on-time reads 9 % short, because it ends when the upper
reader's output falls through half, and the driver chain holds the gate
for a few hundred nanoseconds more. The longest ramp that fires is the
model's false-trigger boundary for a 0 to 3.63 V ramp, whose model turns a
gate fully on as soon as a reader's threshold is crossed. A reader that
cannot fire on a rail at all enters the threshold sweep with a share of 0
(the lower reader on a 1.2 V rail at ss -40 C).

The model bench also prints the bias error (model against transistors at
85 C) and the leakage fit and its error at 3.3 V.

`make map` runs the model outside CI over temperatures and corners and
checks each map with transistor runs. Its record, doc/model_map.md, and the
model curves of section 7 were made for the previous revision, which had an
RC detector in each half, and have not been rerun for the whole-rail
trigger, so their figures are not repeated here.
