* ==========================================================================
* cr_bias.spice     Mid-rail bias of diode-connected PMOS stacks
* ==========================================================================

.subckt cr_bias VDD33 VMID VSS UPPER LOWER

* ---- upper stack ------------------------------------------------------------
* Two diodes a half put each near 0.83 V, about 4 nA at tt 27 C and
* 0.1 uA at ff 85 C. Long L keeps the mismatch of VMID near 1 mV sigma.
XPU1  UPPER  UPPER  VDD33  VDD33  sky130_fd_pr__pfet_01v8  w=3.0  l=4.0  ad=0.87  as=0.87  pd=6.58  ps=6.58
XPU2  VMID   VMID   UPPER  UPPER  sky130_fd_pr__pfet_01v8  w=3.0  l=4.0  ad=0.87  as=0.87  pd=6.58  ps=6.58

* ---- lower stack ------------------------------------------------------------
XPL1  LOWER  LOWER  VMID   VMID   sky130_fd_pr__pfet_01v8  w=3.0  l=4.0  ad=0.87  as=0.87  pd=6.58  ps=6.58
XPL2  VSS    VSS    LOWER  LOWER  sky130_fd_pr__pfet_01v8  w=3.0  l=4.0  ad=0.87  as=0.87  pd=6.58  ps=6.58

* ---- capacitive divider -----------------------------------------------------
* The stacks carry only nanoamps, so VMID follows the capacitive divider on
* any edge. Arrays of 2x2 units, top plate first, because the generator draws
* at most 30 um a side. XCU is larger than XCL by the well and deep n-well
* capacitance that hangs from VMID to VSS, so VMID ends a ramp at half.
XCU1  VDD33  VMID  sky130_fd_pr__cap_mim_m3_1  w=29.5  l=29.5
XCU2  VDD33  VMID  sky130_fd_pr__cap_mim_m3_1  w=29.5  l=29.5
XCU3  VDD33  VMID  sky130_fd_pr__cap_mim_m3_1  w=29.5  l=29.5
XCU4  VDD33  VMID  sky130_fd_pr__cap_mim_m3_1  w=29.5  l=29.5
XCL1  VMID   VSS   sky130_fd_pr__cap_mim_m3_1  w=25    l=25
XCL2  VMID   VSS   sky130_fd_pr__cap_mim_m3_1  w=25    l=25
XCL3  VMID   VSS   sky130_fd_pr__cap_mim_m3_1  w=25    l=25
XCL4  VMID   VSS   sky130_fd_pr__cap_mim_m3_1  w=25    l=25

* UPPER and LOWER are ports because their wells' junction diodes sit at the
* top level, where extraction does not drop them.

.ends cr_bias
