* ==========================================================================
* cr_clamp.spice     Stacked nfet_01v8 clamp array
* ==========================================================================

.subckt cr_clamp VDD33 GT VMID GB SC VSS

* Eight units a row, 600 um each (80 fingers of 7.5 um), 4.8 mm a device.
* The width is set by the 4 kV split, 2.67 A with under 2.35 V a device
* at ss 85 C. Off current is about 3 pA/um at ff 85 C, so L stays at 0.15.
* Shared diffusions: ad, as are 40 strips of 7.5 x 0.29 um.

* ---- upper row, deep n-well with p-well at VMID ---------------------------------
XT1  VDD33  GT  VMID  VMID  sky130_fd_pr__nfet_01v8  w=600  l=0.15  nf=80  ad=87  as=87  pd=24  ps=24
XT2  VDD33  GT  VMID  VMID  sky130_fd_pr__nfet_01v8  w=600  l=0.15  nf=80  ad=87  as=87  pd=24  ps=24
XT3  VDD33  GT  VMID  VMID  sky130_fd_pr__nfet_01v8  w=600  l=0.15  nf=80  ad=87  as=87  pd=24  ps=24
XT4  VDD33  GT  VMID  VMID  sky130_fd_pr__nfet_01v8  w=600  l=0.15  nf=80  ad=87  as=87  pd=24  ps=24
XT5  VDD33  GT  VMID  VMID  sky130_fd_pr__nfet_01v8  w=600  l=0.15  nf=80  ad=87  as=87  pd=24  ps=24
XT6  VDD33  GT  VMID  VMID  sky130_fd_pr__nfet_01v8  w=600  l=0.15  nf=80  ad=87  as=87  pd=24  ps=24
XT7  VDD33  GT  VMID  VMID  sky130_fd_pr__nfet_01v8  w=600  l=0.15  nf=80  ad=87  as=87  pd=24  ps=24
XT8  VDD33  GT  VMID  VMID  sky130_fd_pr__nfet_01v8  w=600  l=0.15  nf=80  ad=87  as=87  pd=24  ps=24

* ---- lower row, substrate; sources on SC and taps on VSS ------------------------
XB1  VMID   GB  SC    VSS   sky130_fd_pr__nfet_01v8  w=600  l=0.15  nf=80  ad=87  as=87  pd=24  ps=24
XB2  VMID   GB  SC    VSS   sky130_fd_pr__nfet_01v8  w=600  l=0.15  nf=80  ad=87  as=87  pd=24  ps=24
XB3  VMID   GB  SC    VSS   sky130_fd_pr__nfet_01v8  w=600  l=0.15  nf=80  ad=87  as=87  pd=24  ps=24
XB4  VMID   GB  SC    VSS   sky130_fd_pr__nfet_01v8  w=600  l=0.15  nf=80  ad=87  as=87  pd=24  ps=24
XB5  VMID   GB  SC    VSS   sky130_fd_pr__nfet_01v8  w=600  l=0.15  nf=80  ad=87  as=87  pd=24  ps=24
XB6  VMID   GB  SC    VSS   sky130_fd_pr__nfet_01v8  w=600  l=0.15  nf=80  ad=87  as=87  pd=24  ps=24
XB7  VMID   GB  SC    VSS   sky130_fd_pr__nfet_01v8  w=600  l=0.15  nf=80  ad=87  as=87  pd=24  ps=24
XB8  VMID   GB  SC    VSS   sky130_fd_pr__nfet_01v8  w=600  l=0.15  nf=80  ad=87  as=87  pd=24  ps=24

.ends cr_clamp
