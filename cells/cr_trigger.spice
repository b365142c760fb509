* ==========================================================================
* cr_trigger.spice     Whole-rail timer and the readers of both halves
* ==========================================================================

.subckt cr_trigger VDD33 VMID VSS TH TRIGU TRIGL

* ---- timer -------------------------------------------------------------------
* T lags VDD33 by the rail's edge and does not move with VMID, so one
* decision serves both halves. About 840 kOhm on 2 pF seen at T (the two
* MIM groups in series) gives an RC near 1.7 us.
XR    VDD33  t    VSS  sky130_fd_pr__res_high_po  w=0.35  l=917.52
XCA1  t      TH        sky130_fd_pr__cap_mim_m3_1  w=22.25  l=22.25
XCA2  t      TH        sky130_fd_pr__cap_mim_m3_1  w=22.25  l=22.25
XCA3  t      TH        sky130_fd_pr__cap_mim_m3_1  w=22.25  l=22.25
XCA4  t      TH        sky130_fd_pr__cap_mim_m3_1  w=22.25  l=22.25
XCB1  TH     VSS       sky130_fd_pr__cap_mim_m3_1  w=22.25  l=22.25
XCB2  TH     VSS       sky130_fd_pr__cap_mim_m3_1  w=22.25  l=22.25
XCB3  TH     VSS       sky130_fd_pr__cap_mim_m3_1  w=22.25  l=22.25
XCB4  TH     VSS       sky130_fd_pr__cap_mim_m3_1  w=22.25  l=22.25

* ---- half tap ----------------------------------------------------------------
* Four diodes, as in the test switch's rail sense, so each carries about a
* quarter of the rail and the stack draws nanoamps. Two diodes drew 280 nA
* at -40 C and pulled T 0.23 V under the rail. Each PMOS sits in its own
* n-well at its source.
XD1   tq3    tq3  t     t     sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.12  as=0.12  pd=1.42  ps=1.42
XD2   TH     TH   tq3   tq3   sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.12  as=0.12  pd=1.42  ps=1.42
XD3   tq1    tq1  TH    TH    sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.12  as=0.12  pd=1.42  ps=1.42
XD4   VSS    VSS  tq1   tq1   sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.12  as=0.12  pd=1.42  ps=1.42

* ---- floor of T --------------------------------------------------------------
* In an unpowered zap T starts at 0 V, and the upper reader's gate would see
* the whole rail. This diode holds T no lower than a threshold under VMID.
* Upper-half device, deep n-well with its p-well on VMID.
XNF   VMID   VMID t     VMID  sky130_fd_pr__nfet_01v8  w=1.0   l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ==========================================================================
* Readers
* ==========================================================================

* A half fires when its top rail rises a threshold over the timer: the upper
* half on VDD33 - T, the lower half on VMID - TH. Low-threshold PMOS inputs
* let the lower half fire and hold VMID near half with about 0.5 V less
* excursion than the standard device. The low-threshold NMOS load sets the
* threshold once the half has a volt or more. At the foot of a power-up
* ramp its gate drive is only a few hundred millivolts while the input sees
* the timer's lag of about 60 mV, and mismatch can tip that ratio of two
* subthreshold currents. A resistor of about 300 kOhm beside each load
* takes the input's leakage linearly and holds the output within 0.1 V of
* its low rail at twice that lag (ff 85 C, over mismatch). It raises the
* threshold by 20 to 30 mV with a volt or more on the half.

* ---- upper half, VDD33 over T ----------------------------------------------------
* XNU is an upper-half device, in the deep n-well with its p-well on VMID.
XPU   TRIGU  t      VDD33  VDD33  sky130_fd_pr__pfet_01v8_lvt  w=4.0   l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
XNU   TRIGU  VDD33  VMID   VMID   sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
XRU   TRIGU  VMID   VSS    sky130_fd_pr__res_high_po  w=0.35  l=330.31

* ---- lower half, VMID over TH ----------------------------------------------------
XPL   TRIGL  TH     VMID   VMID   sky130_fd_pr__pfet_01v8_lvt  w=4.0   l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
XNL   TRIGL  VMID   VSS    VSS    sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
XRL   TRIGL  VSS    VSS    sky130_fd_pr__res_high_po  w=0.35  l=330.31

.ends cr_trigger
