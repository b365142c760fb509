* ==========================================================================
* cr_testsw.spice     Level-shifting test switch from TEST
* ==========================================================================

.subckt cr_testsw VDD18 TEST VMID GT GB BLKU BLKL VSS

* No device here may span the full VDD18. At VDD18 = 1.98 V that is the
* stress limit itself, and the smallest edge overshoot would pass it.

* ---- TEST input ---------------------------------------------------------------------
* 20 kOhm over 400 kOhm: the divider holds TEST low when the pin floats and
* keeps the input gates at 95 % of the tester's level.
XRS   TEST   tin    VSS    sky130_fd_pr__res_high_po  w=0.35  l=21
XRPD  tin    VSS    VSS    sky130_fd_pr__res_high_po  w=0.35  l=431

* ---- rail-low decision ---------------------------------------------------------------
* Each pull-up node is fed from tin through a PMOS gated by VMID. It conducts
* only while VMID sits near the 0.2 V test rail, never on a powered rail. Its
* n-well is its own source, because a well on VDD18 would put the whole VDD18
* across the gate while VDD33 is off. The pull-up current comes from the
* tester's TEST drive, so with TEST low there is nothing to lift with, and
* the 20 kOhm input resistor keeps the lifted gates below VDD18.
XPAU  pullu  VMID   tin    tin    sky130_fd_pr__pfet_01v8  w=16.0  l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
XPAL  pulll  VMID   tin    tin    sky130_fd_pr__pfet_01v8  w=16.0  l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
* The nodes are held at VSS by an NMOS on VMID whenever the rail is up, so a
* TEST edge can't couple them through the source-tied well, and by 600 kOhm
* while VDD33 is off.
XHPU  pullu  VMID   VSS    VSS    sky130_fd_pr__nfet_01v8  w=4.0   l=0.5  ad=1.16  as=1.16  pd=8.58   ps=8.58
XHPL  pulll  VMID   VSS    VSS    sky130_fd_pr__nfet_01v8  w=4.0   l=0.5  ad=1.16  as=1.16  pd=8.58   ps=8.58
XRPU  pullu  VSS    VSS    sky130_fd_pr__res_high_po  w=0.35  l=646
XRPL  pulll  VSS    VSS    sky130_fd_pr__res_high_po  w=0.35  l=646

* ---- VMID-gated switches ----------------------------------------------------------
* Each n-well is the net it drives, because a well on VDD18 would be forward
* biased from GT, GB or BLK while VDD18 is off. Weak, because in a zap the
* GT switch feeds its pull-up's junction into the dead VDD18 well.
XSGT  GT     VMID   pullu  GT     sky130_fd_pr__pfet_01v8  w=6.0  l=0.5  ad=1.74  as=1.74  pd=12.58  ps=12.58
XSBU  BLKU   VMID   pullu  BLKU   sky130_fd_pr__pfet_01v8  w=6.0  l=0.5  ad=1.74  as=1.74  pd=12.58  ps=12.58
XSGB  GB     VMID   pulll  GB     sky130_fd_pr__pfet_01v8  w=6.0  l=0.5  ad=1.74  as=1.74  pd=12.58  ps=12.58
XSBL  BLKL   VMID   pulll  BLKL   sky130_fd_pr__pfet_01v8  w=6.0  l=0.5  ad=1.74  as=1.74  pd=12.58  ps=12.58

* ---- bleeders ---------------------------------------------------------------------
* 600 kOhm each to the net's own VL. They define GT, GB, BLKU and BLKL while
* VDD33 is off, and return the gates to rest within about 20 us of TEST
* falling. No current flows in them in standby.
XRGT  GT     VMID   VSS    sky130_fd_pr__res_high_po  w=0.35  l=646
XRBU  BLKU   VMID   VSS    sky130_fd_pr__res_high_po  w=0.35  l=646
XRGB  GB     VSS    VSS    sky130_fd_pr__res_high_po  w=0.35  l=646
XRBL  BLKL   VSS    VSS    sky130_fd_pr__res_high_po  w=0.35  l=646

.ends cr_testsw
