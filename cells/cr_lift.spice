* ==========================================================================
* cr_lift.spice     Rail edge coupled onto the lower clamp gate
* ==========================================================================

.subckt cr_lift VDD33 VMID GB TH VSS

* ---- coupling ----------------------------------------------------------------
* About 10 pF of rail rises 1.7 V in the first 0.5 ns of a zap, before any
* reader switches. Eight units (14.4 pF) against about 10 pF on GB give
* MN_BOT half the edge, and the upper half, which then sees most of the rise,
* follows. In standby this is a rail-to-ground capacitor and leaves the VMID
* divider balanced. Eight units instead of six took 50 to 80 mV off the
* peak at ff -40 C.
XL1   VDD33  lift  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XL2   VDD33  lift  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XL3   VDD33  lift  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XL4   VDD33  lift  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XL5   VDD33  lift  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XL6   VDD33  lift  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XL7   VDD33  lift  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XL8   VDD33  lift  sky130_fd_pr__cap_mim_m3_1  w=30  l=30

* ---- pass switch -------------------------------------------------------------
* A 100 us ramp pushes 0.5 uA through the MIMs. Fed straight to GB it lifted
* GB to 0.28 V before the lower driver had headroom, MN_BOT pulled VMID to
* 0.07 V and VMID ended the ramp 346 mV low (startup, ss 85 C). The switch
* is off until VMID passes a threshold, and 100 kOhm keeps the coupled node
* within 50 mV of VSS on a ramp. On a zap VMID rises with the edge, so the
* switch conducts; 200 um keeps it near 20 Ohm against 14.4 pF.
XRL   lift   VSS   VSS   sky130_fd_pr__res_high_po  w=0.35  l=108
XNP   GB     VMID  lift  VSS  sky130_fd_pr__nfet_01v8  w=200  l=0.15  nf=20  ad=29.0  as=31.9  pd=63.8  ps=70.2

* ---- gate sink ---------------------------------------------------------------
* Returns GB to VSS within tens of nanoseconds once the lower driver lets go,
* from TH, which holds half the rail whatever VMID does. With VMID dragged low
* the lower driver has no headroom, and GB left on its coupled charge pulled
* VMID to 0.45 V with 3.6 V across the upper half (hbmlive, ff 85 C, 1 Ohm).
* In test mode TH is near 0 V and the sink is off. About 0.5 mA, far below
* what the coupling carries on a zap's edge.
XNK   GB     TH    VSS   VSS  sky130_fd_pr__nfet_01v8  w=4.0  l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58

.ends cr_lift
