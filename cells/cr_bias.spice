* ==========================================================================
* cr_bias.spice     Mid-rail bias of diode-connected PMOS stacks
* ==========================================================================

.subckt cr_bias VDD33 VMID VSS

* ---- upper stack ------------------------------------------------------------
* Two diodes a half put each near 0.83 V, about 4 nA at tt 27 C and
* 0.1 uA at ff 85 C. Long L keeps the mismatch of VMID near 1 mV sigma.
XPU1  upper  upper  VDD33  VDD33  sky130_fd_pr__pfet_01v8  w=3.0  l=4.0  ad=0.87  as=0.87  pd=6.58  ps=6.58
XPU2  VMID   VMID   upper  upper  sky130_fd_pr__pfet_01v8  w=3.0  l=4.0  ad=0.87  as=0.87  pd=6.58  ps=6.58

* ---- lower stack ------------------------------------------------------------
XPL1  lower  lower  VMID   VMID   sky130_fd_pr__pfet_01v8  w=3.0  l=4.0  ad=0.87  as=0.87  pd=6.58  ps=6.58
XPL2  VSS    VSS    lower  lower  sky130_fd_pr__pfet_01v8  w=3.0  l=4.0  ad=0.87  as=0.87  pd=6.58  ps=6.58

* ---- capacitive divider -----------------------------------------------------
* The stacks carry only nanoamps, so VMID follows the capacitive divider on
* any edge. Equal MIMs dominate the junction capacitance on either side.
XCU   VDD33  VMID  sky130_fd_pr__cap_mim_m3_1  w=50  l=50
XCL   VMID   VSS   sky130_fd_pr__cap_mim_m3_1  w=50  l=50

* ---- source-tied wells --------------------------------------------------------
* each stack device sits in its own n-well at its source
XDWU  VSS  upper  sky130_fd_pr__model__parasitic__diode_pd2nw  area=30  perim=22
XDWL  VSS  lower  sky130_fd_pr__model__parasitic__diode_pd2nw  area=30  perim=22

.ends cr_bias
