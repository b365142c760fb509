==============================
Cloak-Rail plan review results
==============================

1. Findings
===========

The plan was reviewed before any circuit existed, by reading and hand
calculation against the specification. A second set of cases was raised
later against the same plan. Each finding below names the case that failed,
the fix that the design carries, and the bench and row that cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - ID
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - DR-1
     - A VMID-gated test PMOS with its n-well on VDD18 is forward biased from
       GT while VDD33 is up and VDD18 is at 0 V. VMID falls to about 0.7 V
       and the upper half sees about 2.9 V. In a zap the same junction pins
       GT and GB one diode above VDD18.
     - high
     - Each VMID-gated switch in cr_testsw has its n-well on the net that it
       drives (GT, GB, BLKU, BLKL), W of 6 um and L of 0.5 um. No p+ on GT
       or GB faces a well that VDD18 can hold low.
     - stress (order A holds VDD33 up with VDD18 at 0 V): stress_oxide,
       stress_ds. hbm (VDD18 on 1 nF): hbm_peak, hbm_oxide.
   * - DR-2
     - In test mode the driver output PMOS conducts from the lifted gate back
       into its dead VH, and GT and GB stall near 0.9 V.
     - high
     - A series PMOS with gate BLK next to OUT in each driver, in the well at
       max(VH, OUT). BLK is held at VL by an NMOS gated by VH and lifted to
       VDD18 by the test switch while VMID is low.
     - testmode at every corner (GT, GB, BLKU, BLKL printed; ss is -40 C with
       VDD18 at 1.62 V): test_on.
   * - DR-3
     - The 2 kV source ramps at 0.133 A/ns into about 10 pF of rail. A
       driver that needs 5 ns lets the rail pass 5 V near 0.9 ns.
     - high
     - A 1.8 pF MIM from VH to OUT in each driver lifts GT and GB with the
       rail before the inverters have headroom. The hbm bench prints the
       peak within the first 10 ns beside the overall peak.
     - hbm at every corner, -40 C and 85 C: hbm_peak_tt, hbm_peak
       (vpeak_10ns printed beside it).
   * - DR-4
     - Scaling 27 C currents by 10 to 85 C ff 3.63 V gives at least 4.8 uA
       against the 2 uA limit.
     - high
     - Budgeted from the hot column. PMOS devices that are off in standby
       use L of 0.25 um or more. A DC sweep of single kit devices at ff
       85 C, run while sizing and not kept, gave about 1 pA/um there against
       30 nA/um at 0.15 um. The bias stacks set the standby current.
     - standby at ff 85 C 3.63 V: leak_hot, leak_hot_stretch.
   * - DR-5
     - The clamp's VSS segment also carries the drain-junction displacement
       current of MN_BOT, about 100 uA on the 1 ns step with the channel off.
     - high
     - MN_BOT sources are on SC, the taps on VSS, joined only at the pin
       through their own kit metal resistors. Benches read the current of
       the SC wire load.
     - step, ramp: step_current, ramp_current. The unit test of the clamp
       current reading, with gates off and with a known channel current.
   * - DR-6
     - The metal that carries 1.33 A inside the core is invisible to a
       capacitance-only extraction. At 0.125 Ohm/sq it uses the margin.
     - medium
     - The rail bus (0.11 Ohm a side) and the core straps (0.05 Ohm a side)
       are kit met4 resistors at the top level, 0.32 Ohm in all.
     - hbm with the wire loads: hbm_peak. The squares of the drawn straps
       come with the layout.
   * - DR-7
     - The width set for 2 kV does not close 4 kV at ss -40 C.
     - medium
     - The clamp is sized for the 4 kV split, 4.8 mm a device.
     - hbm4k at every corner: hbm4k_peak (stretch).
   * - DR-8
     - An on-time bench through 1.5 Ohm measures its own re-trigger tail.
     - medium
     - A stiff 5 V edge through 0.1 Ohm, held, with the on-time taken from
       the gate drive (GT - VMID, GB) falling below half its peak.
     - ontime at every corner: on_time.
   * - R2-1
     - Leaving test mode strands charge on GT and GB. The output NMOS are
       dead, so the next power-up starts with the clamp conducting.
     - high
     - 600 kOhm res_high_po bleeders from GT to VMID and from GB to VSS,
       which carry no current in standby. The tester waits 20 us after TEST
       falls before ramping VDD33.
     - ramp, second instance (TEST high on a 0.2 V rail, TEST low, ramp
       20 us later): ramp_current (iexit_ua printed).
   * - R2-2
     - TEST raised on a powered rail lifts BLKU to VDD18, so the upper series
       PMOS in its VDD33 well sees 2.01 V at VDD18 = 1.62 V, or 2.7 V while
       TEST follows VDD18 up.
     - high
     - The BLKU and BLKL lifts go through VMID-gated switches like GT and
       GB, and BLK is held at VL by an NMOS gated by VH.
     - stress (order A has TEST tied to VDD18, order B raises TEST on the
       powered rail): stress_oxide, stress_ds, and the project's rows
       stress_oxide_vdd18_low, stress_ds_vdd18_low at VDD18 = 1.62 V.
   * - DR-9
     - Power-up at -40 C with VDD18 settled and TEST low: the pull-ups
       leaked (their gate reached only a diode drop below VDD18), the BLK
       nets floated about 1 V above their VL, only MN_TOP conducted on the
       ramp and VMID ran up (1786 uA at tt).
     - high
     - The pull-up current now comes from the tester's TEST drive through
       a PMOS gated by VMID in each half (XPAU, XPAL), so with TEST low
       nothing can lift a gate. Every test-switch net has a DC path:
       pullu and pulll 600 kOhm to VSS and an NMOS on VMID, GT and BLKU
       600 kOhm to VMID, GB and BLKL 600 kOhm to VSS. The stress and
       startup benches start from the operating point of the supply that
       is up first.
     - ramp_current and step_current at VDD18 1.62 and 1.98 V and -40 and
       85 C, stress_oxide and stress_ds at both ends of VDD18,
       bias_startup with VDD18 at 0, 1.62 and 1.98 V.
   * - DR-10
     - VDD18 falling with VDD33 up dragged pgb and pbl to -1.4 V through
       their MIMs, and the VMID-gated switches saw up to 3.61 V.
     - high
     - The MIMs are gone and no test-switch net rests on a capacitor. A
       TEST edge coupled the pull-up nodes below VSS through the source-tied
       well (2.10 V on a first try), so an NMOS on VMID now holds each of
       them at VSS whenever the rail is up.
     - stress (both power-down orders, TEST pulse on the powered rail):
       stress_oxide, stress_ds.
   * - DR-11
     - Test mode lifted GB and BLKL to nearly VDD18, the stress limit
       itself at VDD18 = 1.98 V.
     - medium
     - The gates are lifted from tin, which sits at 95 % of TEST less the
       drop of the 20 kOhm input resistor, about 0.4 V below VDD18 in test
       mode. A lifted BLK also parks each driver's mid at VL (XNM), so a
       dead output NMOS cannot hold its gate down.
     - testmode: test_on at every corner, and the project's rows
       test_oxide and test_ds at VDD18 1.98 V.
   * - DR-12
     - TEST raised on a powered rail forward biased the p+ sources of the
       GB and BLKL switches into wells held at 0 V (1.72 mA at ff 85 C).
     - high
     - The pull-up nodes are lifted only through the VMID-gated PMOS of
       the TEST path, whose well is its own source, and are held at VSS
       while VMID is up. A p+ ring on VSS around the test switch belongs to
       its layout, which is not drawn.
     - testlive (TEST raised on a powered rail, VDD33 2.97 and 3.63 V,
       VDD18 1.98 V, -40 and 85 C): the project's row test_live_i18, at most
       1 uA.
   * - DR-13
     - A 10 us ramp at ss -40 C fires the clamp, and the halves do not
       share the rail.
     - medium
     - Recorded outside CI by ``make crossings`` and mapped by ``make map``:
       the model fires the clamp up to a ramp of 4.3 to 13.4 us, with the
       upper half at 0.503 to 0.510 of the rail where it fires in the
       transistor checks. No change to the detectors, because the rows'
       100 us ramp has a margin of more than 7.
     - doc/crossings.md, doc/model_map.md (section 1).
   * - DR-14
     - The negative zap had no bench and stopped on "timestep too small".
     - low
     - Bench hbmneg. The n-well ring at each deep n-well edge is the same
       tub as the deep n-well, so its junction is the deep n-well diode's
       sidewall rather than a second diode in parallel, which had stalled
       ngspice at -40 C. On the extracted core the bench converges at every
       corner and temperature. On the schematic core ss -40 C still stalls
       (doc/failures.md section 11), so the bench is limited to 3 minutes a
       run.
     - hbmneg: the project's rows hbmneg_peak and hbmneg_oxide.
   * - DR-15
     - On the drawn core the SC wire load also carries the displacement
       current of the VMID-to-SC wiring capacitance.
     - high
     - The ramp and step benches save every device current and
       scripts/clamp_current.py sums the channel currents of the MN_BOT
       devices that it finds through the run's netlist, with each device's
       direction from its drain and source nodes. In ``signoff sim
       signoff/cloak_rail.toml step --corner tt`` on the extracted core the
       1 ns step puts 188 to 204 uA into the SC wire load (isc_ua, with
       1.02 pF of extracted VMID-to-SC capacitance) while the channel
       carries at most 18 nA (iclamp_ua). The unit test repeats the gates-held-off check on a netlist
       with that capacitance.
     - step_current and ramp_current on the extracted core,
       tests/test_clamp_current_sum.py.
   * - DR-16
     - The divider was lopsided by the well capacitance from VMID to VSS, and
       on the extracted core that capacitance is counted twice.
     - medium
     - The top-level diodes take the drawn well and deep n-well figures that
       layout/cr_core.tcl prints, and XCU is 4 x 29.5 um against 4 x 25 um
       for XCL. The diodes must stay at the top level because they carry the
       leakage and the negative zap's forward current, and the kit's diode
       models cannot drop their capacitance, so the extracted runs count the
       well capacitance twice. In ``signoff sim`` runs of the startup bench
       at tt on the extracted core, with its signed error printed (copies
       of the deck, not kept), VMID ends the ramp 36 mV low with the
       capacitance counted twice and 34 mV high with the top-level diodes
       shrunk to 1 um2 (counted once), so XCU sits between the two cases.
     - startup: bias_startup (39.7 mV worst on the extracted core).
   * - DR-17
     - Bias well diodes on inner nets and MIMs above the generator's size
       would fail LVS.
     - medium
     - UPPER and LOWER are core ports with their diodes at the top level,
       and every MIM is written as the 2 x 2 array that is drawn.
     - signoff/cr_core.toml (LVS).
   * - DR-18
     - Each output-stage well reached VH through a 1/0.25 um PMOS.
     - medium
     - XPW1 and XPW2 are 20/0.25 um (two fingers). The drawn core has an
       n-well ring on VDD33 around the control area and p+ rings on VSS
       around the drivers and detectors.
     - signoff/cr_core.toml (DRC, LVS), doc/cr_core_layout.png.

2. Review of the drawn core
===========================

The landed design was reviewed after every row had been met on the extracted
core. The findings below came from reading the cells, the layout script and
the benches, and from benches run on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - ID
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - DR-19
     - A 2 kV zap into VDD33 powered through 100 Ohm fires only the upper
       half. The lower RC node starts at the powered VMID, so its first
       NMOS is on when VMID jumps. In the CI run of commit 4b6278a
       (extracted core) the rail reaches 11.72 V at tt -40 C and 12.78 V
       at ff -40 C, and a gate sees 6.76 V. The waveform of the tt run
       shows the halves firing in turn for about 500 ns, with VMID
       swinging between 1.4 and 6.3 V, and the clamp off by 2.5 us after
       the zap. Through 1 Ohm no detector fires and the supply takes the
       zap (4.92 V at ff 85 C).
     - high
     - Fixed by the whole-rail trigger (section 4, DR-23). The trial
       circuits before it are recorded in doc/failures.md sections 19 to
       21 and 28 to 36, and the scheme of the third was reviewed before it
       was built (section 3 below) and not built.
     - hbmlive: the project's rows live_peak, live_oxide, live_vmid,
       live_supply and live_vmid_step.
   * - DR-20
     - TEST held high while VDD33 ramps latches the macro. The test path,
       enabled by VMID being low, lifts GB, MN_BOT holds VMID at 0 V, and
       the whole rail (3.30 V) sits across the upper half with 670 mA
       drawn at tt. Lowering TEST does not release it for milliseconds at
       ss -40 C.
     - high
     - The test path is enabled by the rail. SENSE is half of VDD33 from a
       diode stack of its own with a MIM pair, which the clamp cannot pull,
       and a matched PMOS pair in the TEST domain disables the pull-ups
       once VDD33 passes 14 % of TEST (0.26 to 0.33 V on the ramp). Two
       NMOS diodes on each pull-up node limit the gate lift, and both gates
       drain alike when the path turns off, so VMID stays near half
       (doc/failures.md sections 23 to 26).
     - testramp: the project's rows test_ramp_current and test_exit_vmid;
       stress with TEST tied to VDD18 through the ramps and TEST falling
       halfway up one.
   * - DR-21
     - Seven of the eight MN_BOT guard rings had no metal tie to VSS. LVS
       passed because the substrate joins them.
     - high
     - Every guard ring and tap of both clamp rows and the control area is
       strapped on metal. The VSS taps meet a met1 and met2 band under the
       XB row (7056 via1), a riser at the row's end (2204 via1, 1440 via2)
       and a met3 plate, sized for 1.33 A by heating of at most 100 K over
       the pulse. scripts/ring_ties.py traces each ring to its port on
       metal with the substrate left out, prints one line a ring and fails
       ``make layout`` on a floating one. It found XB1 to XB7 floating
       before the change and all 48 rings tied after it. The top level
       takes the band's squares (RTAP1, RTAP2) and a tap bus estimated as
       the SC bus.
     - ``make layout`` (ring lines), tests/test_ring_ties.py, the fault
       layout_no_dnw_rings, hbmneg on the drawn tap load.
   * - DR-22
     - test_live_i18 could not fail, because VDD18 supplies no device.
     - medium
     - The row is replaced by one on the TEST pin current with TEST high on
       a powered rail. The pin then feeds only its dividers and the
       comparator's tail (4.7 to 6.0 uA over the corners), and the bound of
       7 uA catches a forward junction or a pull-up left on, which add tens
       of microamps. The VDD18 current stays printed.
     - testlive: the project's row test_pin_current.

3. Review of the proposed trigger
=================================

The third powered-zap trial (doc/failures.md section 20) changed the
architecture, so its scheme was reviewed before it was built, by a review
that had no part in it and had only the requirements, the plan and the
trial cells. The review ran its own ngspice decks on the trial cells (kit
models, schematic core) and reported the faults below. The scheme was not
built, and the powered-zap rows stay open.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - ID
     - Failing case
     - Severity
     - Outcome
     - Covered by
   * - RV-1
     - The clamp holds itself on after a powered zap. Behind 1 Ohm at tt
       the supply still draws 0.56 A from 102 to 112 us after the zap,
       and at ff 85 C behind 100 Ohm an operating point seeded from the
       late state converges at 22.6 mA with the rail at 1.37 V. The rail
       stays too low for the inverters to decide, the one-way link holds
       the upper RC node down, and each partial release re-fires the
       80 ns kick.
     - high
     - Scheme not built. A trigger must not be able to hold the rail low.
     - live_supply, live_vmid (pending)
   * - RV-2
     - After the on-time the lower half stays on with VMID at 0 V. At tt
       behind 100 Ohm the upper half carries 3.30 V from 3.2 to 101.5 us
       and VMID is 329 mV low at 102 us. The lower RC node recharges from
       the collapsing VMID, so the lower detector never lets go, and GB
       bleeds only through 600 kOhm.
     - high
     - Scheme not built. doc/failures.md section 20.
     - live_vmid (pending)
   * - RV-3
     - Three MIMs from VDD33 to GT add 5.4 pF beside XCU, so a 100 us
       ramp ends with VMID 279 mV high at ss -40 C and the lower half at
       2.09 V.
     - high
     - Scheme not built. Any coupling onto a gate must be balanced in the
       divider, as XCU is against the well capacitance (DR-16).
     - stress, bias_startup
   * - RV-4
     - The cascode link pairs do not share the voltage: in the powered zap
       the link PMOS sees 3.05 to 3.53 V, and in standby the link NMOS
       drains put n+ at VDD33 into the substrate.
     - medium
     - Scheme not built.
     - (none, the scheme is not built)

The review found sound, on the trial cells: standby (107 nA at ff 85 C),
the unpowered 2 kV zap (2.99 to 3.10 V), the negative zap, the powered-zap
peaks (4.31 to 4.88 V), the 1 ns step (0.41 uA) and test mode (211 to
225 mA). It did not check the layout, mismatch, the 4 kV row, a voltage
rating of the MIMs that carry the whole rail, the power-down orders or
the TEST-pin current.

4. Review of the whole-rail trigger
==================================

The review of the rail-enabled test path and of the trigger studies asked
for a trigger that does the plan's five duties (DR-23), and found two faults
of the powered-zap bench (DR-24, DR-25). The trigger built for them (a
whole-rail timer read by both halves, a gated lift of GB, a lower gate that
lets go first and matched restore legs, README section 1) was reviewed
before it was drawn, by a review that had no part in it. That review ran
benches of its own on the schematic core: the powered zap at 1, 10 and
100 Ohm at corners and supplies the rows do not pair, the unpowered zap, a
second zap, steps and overshoots in both directions, and every supply
order. Its faults are RV-a to RV-f below. Test mode, start-up, the ramp and
standby benches, hbm4k and hbmneg were not run by that review; the project's
own rows cover them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - ID
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - DR-23
     - A 2 kV zap into a powered rail is taken by one half (12.78 V rail,
       6.76 V on a gate, extracted core, CI run of commit 4b6278a).
     - high
     - Whole-rail timer T read by both halves, lift of GB from the rail's
       edge through a switch that only a live VMID opens, lower gate
       released first, GB sink from TH, and restore legs timed for about
       10 us (cr_trigger, cr_lift, cr_restore, cr_driver). Duties of the
       plan: both halves fire (hbmlive), the lift leaves the divider
       balanced (bias_startup, ramp), the decision rests on T, which does
       not depend on VMID, and the split release is repaired within
       microseconds by the legs, each gate is off by default (GB sink, the
       test switch's bleeders), and VMID returns by itself (live_vmid).
       The planted fault balance_missing leaves out the array that balances
       the kick.
     - live_peak, live_oxide, live_vmid, live_supply at every corner,
       -40 and 85 C, 1, 10 and 100 Ohm; bias_startup (balance_missing).
   * - DR-24
     - The recovery figures of hbmlive moved by 40 mV with the time step
       (205.3 mV at 20 ns, 165.7 mV at 1 ns).
     - medium
     - The deck runs the whole event twice, at a maximum step of 10 ns and
       of 5 ns, takes live_vmid from the 5 ns run and prints the
       difference.
     - live_vmid_step (the project's row, at most 10 mV).
   * - DR-25
     - The ontime deck ended at 4 us and printed no figure for a longer
       on-time.
     - low
     - The window runs to 12 us, and a gate still on at its end leaves the
       row unmeasured, which fails it. The datasheet gives the longest
       on-time and the supply current after a held overshoot.
     - on_time; the overshoot bench of crossings/crossings.toml (outside
       CI).
   * - RV-a
     - Powered zap with VDD33 at 3.63 V on tt or ss process, which no row
       pairs: 5.09 V (tt -40 C, 100 Ohm), 5.21 V (ss -40 C, 100 Ohm),
       5.08 V (ss -40 C, 10 Ohm), schematic.
     - high
     - Not fixed. The peak is set in the first nanosecond by the lift and
       its pass switch (doc/failures.md section 36).
     - Review runs only; listed in signoff/pending (live_zap_crossing).
   * - RV-b
     - Same zap, ss -40 C, 3.63 V, 1 Ohm: 3.66 V of gate oxide, with
       VMID at 3.66 V 10 ns into the zap.
     - high
     - Not fixed; listed with RV-a.
     - Review runs only; signoff/pending (live_zap_crossing).
   * - RV-c
     - Through 100 Ohm the rail swings 0.5 to 1 V with a period of about
       3 ns through the zap, and the lower reader's output never reaches
       VMID. The swing does not change with the time step.
     - medium
     - Not changed. Both halves stay on through it, and the rows hold.
     - live_peak, live_oxide.
   * - RV-d
     - VDD33 falling 300 mV in 1 ns inside its range (ff 85 C, 3.63 to
       3.33 V): T does not follow the rail down, and the upper reader's
       input sees 2.05 V gate to drain (2.35 V for a fall to 2.97 V).
     - high
     - Not fixed. A MIM from VDD33 onto T, so that T follows a third of
       any edge, is the proposed repair; it costs the readers a third of
       their sensitivity.
     - Review runs only; signoff/pending (falling_step_stress).
   * - RV-e
     - A second zap 1 us after the first, ff -40 C, 3.63 V, 100 Ohm:
       5.16 V, because T still sits above the rail. With 2 us between the
       zaps it is 4.98 V.
     - medium
     - Not fixed; two zaps 1 us apart are outside the HBM test's
       conditions.
     - Review runs only.
   * - RV-f
     - Supply stepped from 3.3 to 4.5 V and held (above the supply's
       range): the clamp draws 1.21 A for about 2 us and lets go without
       cycling, VMID ends within 0.4 mV of half.
     - low
     - None needed; the datasheet states the supply current after a held
       overshoot.
     - overshoot bench (outside CI).
   * - DR-29
     - 100 us ramp, ff 85 C, 30 mismatch samples: the upper reader's
       output tips high in two, and the clamp draws 2313 uA.
     - high
     - 300 kOhm from each reader's output to its low rail.
     - ramp_current_mismatch.

Held by the review's runs: the unpowered zap (3.01 to 3.42 V, oxide at most
3.06 V), the powered-zap recovery (VMID within 70 mV of half 100 us later,
supply current back within 0.0003 uA), the stress bench at ss and ff, the
300 mV step up, and rising overshoots from 3.3 to 4.0 V in 0.5 to 4 us,
which do not fire the clamp.

5. Findings not yet answered
============================

The review of the test path, the review of the Cloak-Rx plan and the
review of the documents for integration raised the findings below. They
belong to work that has not started, and each stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 8 10 62 20

   * - ID
     - Severity
     - Finding
     - Pending item
   * - RX-1
     - high
     - The zap rows could not fail an undersized diode; the units need
       the kit's ESD series resistance.
     - rx_pad_protection (a zap row that an undersized diode fails)
   * - RX-2
     - medium
     - The 3.6 V split had no margin and left out the metal of the VSS
       return and the RXIN run.
     - rx_pad_protection (wire loads on the zap path)
   * - RX-3
     - medium
     - rx_overdrive measured the kit's sidewall emission coefficient
       rather than the design; a pad leakage row replaces it.
     - rx_pad_protection (pad leakage row)
   * - RX-4
     - low
     - The VDD18 step case from 1.8 V takes VDD18 to 2.1 V, above 1.98 V;
       the step runs from 1.68 to 1.98 V.
     - rx_pad_protection (clamp18_step)
   * - INT-1
     - high
     - The test switch and the macro's top level are not drawn, and there
       is no pin map or abstract.
     - macro_layout
   * - DR-26
     - high
     - Test mode holds the rail through the supply's resistance: through
       100 Ohm the rail never reaches the release level while TEST is
       high.
     - test_path_review (testramp through 10 and 100 Ohm)
   * - DR-27
     - high
     - A part brought down from a powered rail does not enter test mode:
       SENSE keeps its inner nodes' charge.
     - test_path_review (test_on entered from a powered rail, with mismatch)
   * - DR-28
     - medium
     - A rail held low (0.4 to 0.8 V) with TEST high turns test mode on
       by leakage at ff 85 C.
     - test_path_review (rail held at 0.4 and 0.8 V, clamp current at most 100 uA)
   * - INT-2
     - medium
     - TEST and VDD18 have no connection rules.
     - datasheet_integration
   * - INT-3
     - medium
     - The tester's pass window is set for one stated wiring only.
     - datasheet_integration
   * - INT-4
     - medium
     - The wiring budget is given three ways, and whether SC and the taps
       may be merged before the VSS pad is not stated.
     - datasheet_integration
   * - INT-5
     - medium
     - The ramp ratings disagree between the table and the text.
     - datasheet_integration
   * - INT-6
     - low
     - Figures disagree between documents or lack their run and
       conditions.
     - datasheet_integration
