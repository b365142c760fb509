# Cloak-Rail design failures

Each entry is a failure met while designing, with its cause and the fix that
the design now carries. Figures are from `signoff sim` runs on the schematic
unless an entry says otherwise.

## 1. HBM peak of 5.14 V at ss 85 C

The first cut held BLKU and BLKL at VL with 1 MOhm bleeders only. In the zap
the gate capacitance of each 240 um series PMOS pulled BLKL up to 2.7 V,
so the lower output stage was nearly off and GB lagged VMID by 1.7 V. VMID
rose to 3.4 V and the lower half carried most of the rail.

Fix: an NMOS in each driver holds BLK at VL while VH is up (gate VH). In test
mode VH is dead, so it lets go. The peak fell to 3.55 V at ss 85 C.

## 2. Test-mode current of 0.08 mA at ss -40 C

The pull-ups and the VMID-gated switches were W 1 um, L 1 um. At ss -40 C
with VDD18 at 1.62 V their threshold is near 1 V, so the two in series gave
about 2 uA against 3 uA of bleeder current, and GB stayed at 0.58 V.

Fix: L of 0.5 um and more width (pull-ups 16 um, switches 6 um), and
600 kOhm bleeders. The current is now 114 mA at ss.

## 3. Stress of 1.988 V in the VDD18 domain

The TEST inverter and the pull-ups ran rail to rail on VDD18. At VDD18 =
1.98 V that is the stress limit itself, and the TEST edges gave 6 to 9 mV of
overshoot and undershoot on testb.

Fix: TEST reaches the inverter through a 20 kOhm over 400 kOhm divider, and
the inverter runs between diode-dropped rails (phigh, nlow), so no device
spans the whole of VDD18.

## 4. Stress of 1.9796 V across an idle pull-up

With GB and BLKL at VSS, the idle pgb and pbl sit one small junction drop
above VSS. When TEST rose, the pull-up gate coupled them down to 0.4 mV,
which put nearly all of VDD18 across the pull-up (ff 85 C).

Fix: a 0.13 pF MIM from VDD18 to pgb and to pbl, and a weak NMOS in the
inverter so testb falls over about 100 ns. The worst drain-source figure
is now 1.904 V.

## 5. Clamp current of 375 mA after test exit at ss

A long, narrow upper diode (W 0.42 um, L 8 um) was tried to widen the drop
above testb. It starved the inverter, so testb rose over milliseconds after
TEST fell, the pull-ups stayed on and the clamp conducted through the ramp.

Fix: the upper diode is W 2 um, L 0.5 um like the lower one.

## 6. Time step too small in the on-time bench

One on-time run at tt stopped at 1.35 us, where the lower detector times out
with 3.6 A in the clamp. It came with an intermediate test switch and has not
come back since, but the bench is close to ngspice's limits there.

Fix: none yet beyond the change of the test switch. The bench is watched.

## 7. No test-mode current behind a diode-dropped rail

A first repair of the test switch fed the pull-ups from phigh, a
diode-connected pfet_01v8 below VDD18, so that an idle pull-up had its gate
and source on the same node. That PMOS drops 0.9 V at tt and 1.05 V at ss
-40 C at 1 uA, so the pull-ups never turned on and test mode gave 0 mA at
tt and ss (`signoff sim ... testmode`).

Fix: the pull-up current comes from the tester's TEST drive through a PMOS
gated by VMID in each half. With TEST low there is nothing to lift with,
and the 20 kOhm input resistor keeps the lifted gates about 0.4 V below
VDD18.

## 8. GT stalled at 0.75 V in test mode at ss

With VH dead, the upper driver's mid had no defined level and sat at
0.59 V at ss -40 C, so its 80 um output NMOS held GT down and test mode gave
7.6 mA.

Fix: XNM in each driver parks mid at VL while BLK is lifted. BLK sits at VL
in normal operation, so XNM is off there. Test mode now gives 209 mA at ss.

## 9. Gate oxide at 1.98 V on the rail-low PMOS

The VMID-gated PMOS of the TEST path first had its n-well on VDD18. With
VDD33 off, VMID is 0 V and the gate saw the whole VDD18 (1.98 V) to its
well. Its well moved to its own source, tin.

## 10. Pull-up nodes coupled below VSS by TEST's edge

With the well on tin, TEST falling on a powered rail coupled pullu and
pulll to about -0.25 V through the drain junction, and the stress bench
read 2.10 V (XPAU gate-drain, XSGT drain-source at 260 us). The 600 kOhm
resistors were too weak to hold them.

Fix: an NMOS gated by VMID holds each pull-up node at VSS whenever the
rail is up. The worst stress is now 1.889 V, on XPAU as TEST rises.

## 11. Negative zap does not converge at -40 C

The negative zap stalled in the first nanosecond at -40 C. Removing either
of the two diodes from VSS to VMID (the deep n-well and the n-well ring at
its edge) let it run. The ring is the same tub as the deep n-well, so its
junction became the deep n-well diode's sidewall, which let tt and ff
converge at both temperatures. ss -40 C still stalls. Tighter tolerances
(reltol 1e-4, trtol 1, with and without abstol 1e-11 and chgtol 1e-15),
backward Euler, series tap resistance of the well diodes and 1 pF of pad
capacitance did not help (each either stalled or stopped on "timestep too
small" at the VDD33 pin before 0.2 ns).

Fix: none on the schematic core, where the bench is limited to 3 minutes a
run. The sign-off simulates the extracted core, whose wiring capacitance
lets ngspice converge at every corner, ss -40 C included (1.42 V in
`signoff sim signoff/cloak_rail.toml hbmneg --corner ss` on the extracted
core).

## 12. Model peak 5 to 11 % low from the clamp's DC curve alone

The 2 kV peak is not the clamp's voltage at the zap's 1.29 A. At every
corner the rail overshoots in the first nanosecond, before the drivers have
headroom, while each gate sits near half its supply by coupling alone
(3.30 V at 0.74 ns against 3.09 V at 10 ns, tt). A model on the DC curve
read 6 % low at tt and 11 % low at ss -40 C.

Fix: the model carries the rail capacitance, the coupled gate share, the
driver chain's start and the gate's charge time, fitted to two 500 Ohm
pulses at the same corner. Peak errors are now under 2 % at all three
corners.

Runs: `signoff sim signoff/cloak_rail.toml hbm --corner tt` (and ss, ff) on the
extracted core, and model/bench.py on those runs' netlists. The errors after the
fix are those of the model bench in the CI run of commit dffacbc.

## 13. Alpha-power fit of the clamp off by 40 %

A short-channel alpha-power law with a series resistance fitted the DC
sweeps to only 20 to 40 % in current, which is 6 % in voltage at 1.3 A.

Fix: the clamp is held as the swept curve itself, log current over the pin
voltage and the gate share, interpolated between the nine swept shares.

Run: a least-squares fit to the DC sweeps of the model's clamp I-V deck at
tt, extracted core, outside the repository.

## 14. Detector threshold read low with the clamp on

The first threshold sweep held VMID and VDD33 with sources and let the
upper driver turn the clamp on. The clamp current dropped the half supply
across the rail bus, and the threshold share read 0.34 instead of 0.41.

Fix: the upper gate is held on VMID during the sweep, and the share is
taken against the core's own supply.

Run: the model bench at tt (`signoff sim signoff/cloak_rail.toml model
--corner tt`), extracted core.

## 15. RC constant of 12 us at ss -40 C

With the stiff 5 V edge at ss -40 C the clamp fires again about 1 us
after it lets go, because the rail jumps from 4.3 V to 5 V. The RC fit took
both rises and read 11.9 us.

Fix: the fit stops where the RC node first passes 30 % of its supply,
before either half lets go.

Run: the model bench at ss, extracted core.

## 16. Rail-noise threshold off by a factor of 2.5

The first rail-noise formula held the inverter's margin at its share of
the settled half supply. The inverter compares the lagging node with the
raised supply, so the margin grows with the excursion. The model put the
firing excursion for a 10 ns edge at 1.9 V, and transistor steps of 1.5 V
and 2.4 V did not fire.

Fix: the condition is lag > (1 - threshold)(half + split x excursion) at
the end of the edge. A step then needs about 4.7 V at tt.

Run: the first `make map`, model against extracted-core transistor steps at tt.

## 17. Map runs stopped on the time step at -40 C

The transistor ramps at half the false-trigger boundary at tt and ss
-40 C, and two ss -40 C steps, stopped on "timestep too small" at VMID
after the clamp had fired from a 1 Ohm source, and the first map runs lost
the whole corner. Steps ten times shorter and rshunt did not help.

Fix: the map keeps a run that stops on the time step, reads its figure up
to where it stopped, and records that time beside it in doc/model_map.md.

Runs: the first two `make map` runs, extracted core.

## 18. Steps of 1 ns read as fired

The first map read every 1 ns step on a settled rail as fired, with about
3 mA in the SC wire load, while both gates stayed under 0.07 V. The current
was MN_BOT's drain-source displacement current during the edge.

Fix: the step's clamp current is read from 2 ns after the edge. All 28 step
checks then agree with the model.

Run: the second `make map`, extracted core, and a rerun of one tt 27 C step
deck with the gates saved.

## 19. Powered zap: a kick per half fires both halves too late

A 2 kV zap into VDD33 held at 3.3 V through 100 Ohm reaches 10.98 V on the
extracted core at tt (-40 C) and puts 6.66 V on a gate, because only the
upper half fires (hbmlive bench, `signoff sim signoff/cloak_rail.toml
hbmlive --corner tt --at rsup=100`). The first trial gave each half a fast
kick, a 0.45 pF MIM from its VH onto a node held at VL by 43 kOhm, whose
NMOS devices reset the RC node and pulled the driver's mid down. The halves
then balanced (3.98 and 3.92 V) but the rail still reached 7.52 V. The kick
follows the half, so it passes the NMOS threshold only when each half has
risen about 0.8 V, and by then the rail has risen 1.6 V in 0.4 ns.

Fix tried next: sense the whole rail (section 20).

Run: trial decks outside the repository on the schematic core, tt 27 C,
VDD33 3.3 V through 100 Ohm, 3 us after the zap.

## 20. Powered zap: whole-rail sensing is fast but the halves let go apart

The second and third trials sensed the whole rail. The lower kick's MIM
came from VDD33, the upper half got a PMOS kick whose gate is coupled to
VSS, the drivers' output NMOS was cut from 80 to 8 um and their second
pull-up to 4/0.5 um, a one-way cascode link (gates on VMID) let the lower
half pull the upper mid and RC node down, and three 30 x 30 um MIMs coupled
VDD33 onto each clamp gate. The rail then peaked at 4.67 V (tt), 4.44 V
(ss -40 C) and 4.88 V (ff 85 C) through 100 Ohm, and at 4.13 to 4.75 V
through 1 and 10 Ohm, with each half under 2.8 V. The unpowered zap fell to
2.99 V, on_time rose to 2194 ns and step_current stayed at 0.38 uA (ff).

The release failed. The two RC timers start from different levels, so the
upper half let go about 2 us before the lower one. The lower clamp then
held VMID at 0 V with 3.3 V across the upper half for about 5 us, because
its driver has no supply once VMID is low and only the 600 kOhm bleeder
discharges GB. VMID was still 332 mV below half 100 us later, since the
nanoamp bias cannot move the 25 pF divider faster. The 10 us ramp of DR-13
at ss -40 C (0 to 3.63 V through 1 Ohm, VDD18 at 0 V) put 2.10 V on the
upper half and 2.62 V on the lower half, against 1.92 and 1.72 V for the
landed circuit in the same deck.

Fix: none landed. The circuit is not built, and the rows stay in
signoff/pending (section 21).

Runs: trial decks outside the repository on the schematic core, 3 us
after the zap at every corner, 110 us at tt; the 10 us ramp at ss -40 C.

## 21. Powered zap: a master half with a slave link latches the other way

The fourth trial made the upper half the master, with its RC node's
capacitor on VSS so that its timer always charges from VDD33 and expires,
and slaved the lower half to GT through a cascode pair into the lower TRIG.
The link's NMOS has its gate on VMID, so it stops conducting once VMID
falls under its threshold. The lower half let go, the upper half kept
conducting, and VMID stayed at 0 V with 5.5 V across the upper half at tt.

A fifth trial kept the whole-rail kicks without a link or gate coupling
and gave each driver a 0.42/8 um second pull-up, so that its output stage
lets go over microseconds and the rail recovers too slowly to fire a
detector again. The rail still reached 5.26 V through 100 Ohm at tt, the
upper half reached 3.37 V, and 12 us after the zap the clamp still drew
18 mA through 100 Ohm and 0.77 A through 1 Ohm.

Fix: none. A link through cascodes gated by VMID stops as VMID collapses,
a link in both directions holds itself on, and a release that is left to
two separate timers leaves one half on. The decision that fires both halves
and ends their on-time together must come from a node that does not depend
on VMID. This stays open with the powered-zap rows.

Runs: trial decks outside the repository on the schematic core, tt and ff,
VDD33 through 100 Ohm, 3 us after the zap (fourth trial), and tt through 1
and 100 Ohm, 12 us after the zap (fifth trial).

## 22. Negative zap stalls with a tap bus to the pin

With every tap strapped, the top level first took the band's squares and a
further met4 tap bus of 2.4 squares from the core edge to the pin, as the SC
side has. The negative 2 kV zap then stopped on "timestep too small" at
10.4 ns at tt -40 C, at VDD33. Without the further bus it converges at every
corner.

Fix: the tap band is taken as fed along the core's bottom edge by the VSS
pin's metal, and the further bus is left out until the macro is drawn.

Run: `signoff sim signoff/cloak_rail.toml hbmneg --corner tt`, extracted core.

## 23. Test path enabled by VMID latched the macro

With TEST tied to VDD18 and VDD33 ramped from 0 V through 1 Ohm, the test
path lifted GB, MN_BOT held VMID at 0 V, and VMID at 0 V kept the
VMID-gated switches on. The supply peaked at 346 mA (ss -40 C) to 837 mA
(ff 85 C) and the whole 3.30 V rail sat across the upper half. After TEST
fell, VMID was still 1.074 V 100 us later at ss -40 C.

Fix: the test path is enabled by the rail. A separate diode stack with its
own MIM pair gives SENSE at half of VDD33, which the clamp cannot pull, and
a matched PMOS pair in the TEST domain compares it with 7.1 % of TEST.

Runs: scratch decks of the landed circuit and of the fix, extracted core,
tt, ss -40 C and ff 85 C.

## 24. A single NMOS on SENSE let go too late

A single NMOS on SENSE trips at about two thresholds of VDD33 (1.0 to 1.3 V
at ss -40 C). With TEST high the 1 Ohm supply carries the whole test-mode
clamp current, up to 0.74 A at 0.3 V at ff -40 C, so the supply reached 1.0
to 1.5 V with 0.6 to 1 A still flowing.

Fix: the comparator trips at 14 % of TEST (0.26 to 0.33 V of VDD33 on the
ramp), the input resistor is 25 kOhm, and two NMOS diodes on each pull-up
node limit the gate lift, so the clamp current does not grow with TEST.
The first limit stack was switched from tin, starved before the pull-ups
and stalled the trip for 1.5 us, so the diodes sit on the pull-up nodes.

Runs: scratch decks of the testramp bench, extracted core, ff -40 C and
ss -40 C.

## 25. An uneven release left VMID off half

A direct pull-down on GB when the path turned off let MN_BOT go ahead of
MN_TOP, and VMID ended the ramp 0.26 to 0.46 V off half. Equal limit stacks
on both pull-up nodes left it 45 to 59 mV low.

Fix: both gates drain alike, through the switches into the held pull-up
nodes and then the bleeders, and the upper limit stack is narrower (20 um
against 60 um). VMID then ends the ramp within 50 mV of half.

Runs: scratch decks of the testramp bench, extracted core, tt and ss -40 C.

## 26. Comparator tail and input node out of range

A long-L PMOS tail lost its channel charge on a 10 ns TEST edge and its node
fell to -4 V, and a MIM tail sat at -0.28 V after TEST fell. With only the
reference divider on the pin, tin rose to 1.96 V at VDD18 1.98 V.

Fix: a 600 kOhm resistor tail, and a 600 kOhm pull-down on tin, which holds
tin at 96 % of TEST.

Runs: scratch decks of the stress and testmode benches, extracted core, tt
and ff.

## 27. Negative zap stalls at ss -40 C with the rail-sense stack

With the rail-sense stack of the test switch, the negative 2 kV zap
stopped on "timestep too small" at 0.34 ns at ss -40 C, at the stack's top
node. Shunt resistance, gmin, trtol, maxord and iteration limits did not
help. A relative tolerance of 2e-3 does, and at ff -40 C, where both run,
the peak is 1.0473 V either way.

Fix: the hbmneg deck sets reltol to 2e-3.

Runs: `signoff sim` of copies of the deck at every corner, -40 and 85 C,
extracted core (not kept).

## 28. Per-half detection with a one-shot hold rang on a powered rail

The first trigger of this revision kept the per-half RC detectors, gave each
first inverter a weak NMOS load (0.42/8 um, gate on VH) so that a half fires
on its own rise over its RC node, and reset each RC node through a
differentiator when its half fired. Through 100 Ohm at tt -40 C the rail rang
between 1.9 and 4.7 V for 2 us, neither reader's output left the middle of
its supply, and VMID was 0.86 V above half 9 us after the zap. The upper RC
node hangs on VMID, so it moved with VMID and hid the rail's edge, and the
differentiator's kick was too small to reset either node.

Fix: one whole-rail timer T, charged from VDD33 onto MIMs to VSS through a
half tap TH, read by the upper half as VDD33 - T and by the lower half as
VMID - TH (cr_trigger). Neither reference moves with VMID.

Run: `signoff sim` of the hbmlive bench and a debug deck on a copy of the
project, schematic core, tt -40 C through 100 Ohm.

## 29. A two-diode half tap pulled T under the rail

The half tap first had two PMOS diodes from T to VSS. At 3.3 V each carried
1.5 V and the stack drew 280 nA at -40 C, which pulled T 0.23 V under the
rail through the timer resistor and added the same current to standby.

Fix: four diodes, as in the test switch's rail sense, so each carries about
0.8 V and the stack draws nanoamps. T now sits within a millivolt of VDD33.

Run: operating point of the debug deck, tt -40 C.

## 30. Restore timers that remembered VMID

The first restore legs had each timer's MIM on the far rail of its half (the
upper timer to VDD33, the lower to VMID). The switches then kept the drive
that each half had when its gate fell, not the half's present voltage, and a
VMID left high at the release drove the lower leg harder for the whole timer.
VMID went from 0.5 V above half to 0.34 V below it.

Fix: each timer's MIM sits on its half's low rail, so each switch sees its
own half less what its timer has recovered. A VMID left high then drives the
lower leg harder only while it is high.

Run: debug deck, tt -40 C through 100 Ohm.

## 31. A gate held on by a driver without headroom

With both output pull-downs cut to 8 um and then 0.42/4 um, so that they
would not fight the edge coupled onto the gates, the upper driver had only
0.4 V between VDD33 and a high VMID after the zap. Its pull-down could not
turn on, GT stayed 0.5 V over VMID, MN_TOP held VMID at 2.8 V for over 10 us
at ss -40 C (100 Ohm), and at another step MN_BOT, its gate held by the lift's
charge alone, pulled VMID to 0 V with 4.3 V across the upper half.

Fix: the lower gate lets go faster than the upper one (4/0.15 um against
2/2 um), a sink from TH returns GB whatever VMID does, and the lower reader
has a low-threshold input, so it holds VMID near half while the upper gate
decays. A sink on GT gated by T was tried and removed: its drive grows as
VMID falls, and at ff 85 C through 1 Ohm it let GT go first and MN_BOT pulled
VMID to 0.45 V with 3.6 V across the upper half.

Runs: debug deck, ss -40 C through 100 Ohm and ff 85 C through 1 Ohm.

## 32. Restore legs too weak and too short

The legs' switches were standard PMOS. Their threshold is about 1.1 V at
ss -40 C, so from a half of 1.5 V they conducted nanoamps and VMID did not
move after 5 us. With low-threshold switches and 4.4 us timers VMID still
ended about 100 mV off half, because the two timers start at the two gates'
release instants, which differ.

Fix: low-threshold switches and 9 us timers (3.5 MOhm on 2.5 pF). VMID ends
within 72 mV of half 100 us after every powered zap on the schematic.

Runs: debug deck and the hbmlive bench at every corner, schematic core.

## 33. The lift pulled VMID down on a power-up ramp

The first lift coupled the rail straight onto GB. A 100 us ramp pushes
0.5 uA through 14.4 pF of MIM, which lifted GB to 0.28 V before the lower
driver had any headroom. MN_BOT pulled VMID to 0.07 V, and VMID ended the
ramp 346 mV off half (bias_startup, ss 85 C).

Fix: the coupled node reaches GB through an NMOS gated by VMID and is held
near VSS by 100 kOhm, so a slow ramp moves it by 50 mV and a zap, which
lifts VMID with the edge, passes it.

Run: `signoff sim` of the startup bench at every corner and a debug ramp deck
at ss 85 C.

## 34. Low-threshold readers fired at the foot of a ramp

With low-threshold PMOS inputs against standard NMOS loads, both readers'
outputs sat at their top rail while each half was under about 0.5 V, because
the loads were off and the inputs leaked. At ff 85 C both halves then fired
as the ramp passed 1 V, and the ramp row read 10.5 mA (vdd18 1.98 V).

Fix: low-threshold NMOS loads of 0.42/2 um, which hold the outputs low from
a few hundred millivolts of supply. The ramp row reads 0.02 uA.

Run: `signoff sim` of the ramp bench at every corner and a debug ramp deck at
ff 85 C.

## 35. Pull-down resistors on the gates starved test mode

Resistors of 100 and 300 kOhm from GT and GB to their low rails, added as a
default-off path, drew 5 to 15 uA from the test pull-ups. GT reached only
0.47 V at ss -40 C (VDD18 1.62 V) and test_on fell to 3.3 mA. With a
resistor on GT alone, GT let go ahead of GB at test exit and the stress row
read 2.15 V.

Fix: no resistors. The test switch's 600 kOhm bleeders stay the gates'
default-off path when the rail is dead, and the GB sink and the lower reader
cover the powered case. test_on is back to 130 to 167 mA.

Run: `signoff sim` of the testmode and stress benches at every corner.

## 36. Two powered-zap peaks still close to the limit

The peak through 100 Ohm at ff -40 C stayed between 4.96 and 5.05 V over the
driver sizes tried (upper pull-down 0.42/1, 1/2.5, 2/2 and 2/0.15 um, lower
2/0.15 and 4/0.15 um), on the schematic. A 400 um pass switch took 50 mV off
it. The rail's first nanosecond is set by the lift's 14.4 pF and the pass
switch, and the upper half follows MN_BOT by about 0.15 ns.

Fix: none beyond the sizes drawn (pass switch 200 um). The margin on the
extracted core is in the README's results table.

Runs: debug deck at ff -40 C through 100 Ohm, one run a size.

## 37. MN_TOP alone pulled VMID up through 1 Ohm

On the extracted core the powered zap through 1 Ohm at ff -40 C put 3.68 V
on a gate (3.61 V at ff 85 C), against 3.41 V on the schematic. The stiff
supply lets the rail rise only 1.3 V in the zap's 10 ns edge, so the lift,
which follows dV/dt, hardly moves GB, while the upper reader fires on the
1.3 V over T. MN_TOP then pulled VMID to 3.68 V before the lower driver,
which fires on VMID's own rise over TH, took GB up.

Fix: a kick of 4.2 pF from GT onto GB, drawn in the place of the former
lower detector's MIM array, so that the upper gate's rise starts the lower
half. On the schematic it took the 1 Ohm oxide at ff -40 C from 3.50 to
3.34 V and left the peak through 10 and 100 Ohm at 4.95 to 4.96 V, and the
stress, start-up, ramp, step, standby and test-mode rows were unchanged.

Runs: `signoff run signoff/cloak_rail.toml` on the extracted core before
the kick; hbmlive at ff -40 C through 1, 10 and 100 Ohm and the other
benches at every corner on the schematic with it.

## 38. The kick unbalanced the VMID divider

In standby GT rests at VMID and GB at VSS, so the 4.2 pF kick is a capacitor
from VMID to VSS. On the 100 us ramp VMID then followed 43 % of the rail
instead of half and ended the ramp 264 mV low, and stress_oxide read
2.14 V and bias_startup 269 mV on the extracted core (CI-style run of
commit 5c66249).

Fix: an equal array from VDD33 onto GT, drawn in the upper half's free
corner. It balances the divider (VMID within 6 mV of half at the end of
the ramp on the schematic, tt -40 C) and, on an edge, lifts GT with the
rail, which took the powered peak at ss -40 C through 100 Ohm from 4.93 to
4.57 V on the schematic.

Runs: `bash .ci/run` on a fresh clone of commit 5c66249; a debug ramp deck
and hbmlive on the schematic with the array.

## 39. A reader tipped by mismatch at the foot of a ramp

Each reader's output was held at its low rail only by a 0.42/2 um
low-threshold NMOS whose gate drive is the half's own voltage. At the foot
of the 100 us ramp the upper reader's input sees the timer's lag of 57 mV,
so its output rested on a ratio of two subthreshold currents. Over 30
fixed-seed mismatch samples at ff 85 C (VDD18 1.98 V, extracted core) two
samples held TRIGU 0.33 V over VMID from 0.8 to 1.8 V of VDD33. GT
followed, MN_TOP lifted VMID 0.47 V over half, the lower reader fired on
VMID - TH, and the clamp drew 2313 uA (sample 25) and 1860 uA (sample 9)
against 100 uA. The nominal part read 0.062 uA.

Fix: a res_high_po of 330 um (about 300 kOhm) from each reader's output to
its low rail, drawn beside the deep n-well of the readers. It takes the
input's leakage linearly, so the output no longer rests on the load's gate
drive. In a DC study of the upper reader alone (ff 85 C, 40 samples, VMID
held at half, the input at twice the ramp's lag) the NMOS alone let the
output sit near the top of its half up to 0.8 V of VDD33 (0.39 V over VMID
there). A load of twice the width still let it reach 0.37 V, 1 MOhm in
parallel 0.23 V, and 300 kOhm 0.09 V. The firing threshold rose by 30 mV
with 1.0 V on the half and by 20 mV with 1.65 V. On the extracted core the reader outputs stay within 32 mV of
their low rails on the 100 us ramp in 558 runs (tt, ss and ff, -40 and
85 C, VDD18 0, 1.62 and 1.98 V, 30 samples each and nominal), and the clamp
draws at most 0.034 uA. The powered-zap peak at ff -40 C went from 5.04 to
5.08 V (still open), on_time at ff from 3708 to 3624 ns, and at ss -40 C
the lower reader no longer fires on a 1.2 V rail, which the model now
records as a threshold share of 0.

Runs: `signoff sim signoff/cloak_rail.toml ramp --corner ff --at temp=85
--at vdd18=1.98` before the fix; a DC deck of the reader alone; `signoff
sim signoff/cloak_rail.toml ramp --corner tt,ss,ff --at temp=-40,85 --at
vdd18=0,1.62,1.98 --samples 30` and `signoff run
signoff/cloak_rail.toml` with it.
