* ==========================================================================
* cr_driver.spice     Two-stage clamp gate driver for one half
* ==========================================================================

.subckt cr_driver VH VL IN OUT BLK
.param wn3=4 ln3=0.15

* ---- second inverter ----------------------------------------------------------
XP2   mid  IN   VH  VH  sky130_fd_pr__pfet_01v8  w=24.0  l=0.25  ad=6.96  as=6.96  pd=48.58  ps=48.58
XN2   mid  IN   VL  VL  sky130_fd_pr__nfet_01v8  w=12.0  l=0.15  ad=3.48  as=3.48  pd=24.58  ps=24.58

* ---- test-mode park ----------------------------------------------------------------
* In test mode VH is dead and mid would float, so the output NMOS could hold
* the lifted gate down. A lifted BLK parks mid at VL.
XNM   mid  BLK  VL  VL  sky130_fd_pr__nfet_01v8  w=1.0   l=0.5   ad=0.29  as=0.29  pd=2.58   ps=2.58

* ---- output stage -------------------------------------------------------------
* sized for the 4.8 mm clamp gate, about 9 pF
XP3   pull  mid  VH    well  sky130_fd_pr__pfet_01v8  w=240  l=0.25  nf=16  ad=34.8  as=34.8  pd=76.6  ps=76.6
* Series device with its gate on BLK. In test mode BLK rises to VDD18, so the
* output stage can't conduct from the lifted gate back into a dead VH.
XPS   OUT   BLK  pull  well  sky130_fd_pr__pfet_01v8  w=240  l=0.25  nf=16  ad=34.8  as=34.8  pd=76.6  ps=76.6
* Small, so that it does not fight the rail's edge coupled onto the gate in
* the first nanosecond of a zap, and sized per half by the core. The 80 um
* device of the per-half detectors held GT within 0.1 V of VMID for 0.5 ns
* on a powered rail.
XN3   OUT   mid  VL    VL    sky130_fd_pr__nfet_01v8  w={wn3}  l={ln3}  ad=1.16  as=1.16  pd=8.58  ps=8.58

* ---- BLK hold ---------------------------------------------------------------------
* Holds BLK at VL whenever VH is up, against the series gate's coupling in a
* zap. With VH dead in test mode it lets go, so the test switch can lift BLK.
XNB   BLK   VH   VL    VL    sky130_fd_pr__nfet_01v8  w=4.0  l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58

* ---- output well at max(VH, OUT) ----------------------------------------------
* Wide ties, about 0.2 kOhm on, so substrate current that the well collects in
* a zap or a supply step cannot lift it a junction drop above XP3's source.
XPW1  well  OUT  VH    well  sky130_fd_pr__pfet_01v8  w=20.0  l=0.25  nf=2  ad=2.9  as=5.8  pd=20.58  ps=41.16
XPW2  well  VH   OUT   well  sky130_fd_pr__pfet_01v8  w=20.0  l=0.25  nf=2  ad=2.9  as=5.8  pd=20.58  ps=41.16
* The cell has no substrate port, so this well's junction to the substrate
* (about 400 um2, 40 fF, never forward biased) is not modelled.

* ---- coupling -------------------------------------------------------------------
* Lifts OUT with VH on a fast edge, so the clamp conducts before the
* inverters have headroom.
XCC   VH   OUT  sky130_fd_pr__cap_mim_m3_1  w=30  l=30

.ends cr_driver
