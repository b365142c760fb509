* ==========================================================================
* cr_detector.spice     RC transient detector with first inverter
* ==========================================================================

.subckt cr_detector VH VL TRIG

* ---- RC timer ---------------------------------------------------------------
* 425 kOhm and 4 pF give RC near 1.7 us, so the clamp stays on about 1.2 us.
* No MOS capacitor: its gate leakage would load the RC node.
* Drawn as a 20-segment snake, which extraction reads as one body of the
* length below, so the schematic carries that length.
XR    VH   rc   VL   sky130_fd_pr__res_high_po  w=0.35  l=458.76
* 2x2 array of the generator's largest unit, top plate on the RC node
XC1   rc   VL        sky130_fd_pr__cap_mim_m3_1  w=22.25  l=22.25
XC2   rc   VL        sky130_fd_pr__cap_mim_m3_1  w=22.25  l=22.25
XC3   rc   VL        sky130_fd_pr__cap_mim_m3_1  w=22.25  l=22.25
XC4   rc   VL        sky130_fd_pr__cap_mim_m3_1  w=22.25  l=22.25

* ---- first inverter -----------------------------------------------------------
* L of 0.25 on the PMOS keeps its hot off current near 1 pA
XP1   TRIG  rc  VH  VH  sky130_fd_pr__pfet_01v8  w=4.0  l=0.25  ad=1.16  as=1.16  pd=8.58  ps=8.58
XN1   TRIG  rc  VL  VL  sky130_fd_pr__nfet_01v8  w=2.0  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58

.ends cr_detector
