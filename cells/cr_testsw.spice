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

* ---- inverter between dropped rails -------------------------------------------------
* Diode drops at the inverter's leakage keep testb inside VDD18 and VSS,
* so the pull-up gates never see the whole supply.
XDP   phigh  phigh  VDD18  VDD18  sky130_fd_pr__pfet_01v8  w=2.0   l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
XDN   nlow   nlow   VSS    VSS    sky130_fd_pr__nfet_01v8  w=2.0   l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
* PMOS in its own n-well at phigh
XPI   testb  tin    phigh  phigh  sky130_fd_pr__pfet_01v8  w=2.0   l=0.25 ad=0.58  as=0.58  pd=4.58  ps=4.58
* weak, so testb falls over about 100 ns and the pull-ups turn on before
* their gate coupling can pull pgb or pbl below VSS
XNI   testb  tin    nlow   VSS    sky130_fd_pr__nfet_01v8  w=0.42  l=4.0  ad=0.12  as=0.12  pd=1.42  ps=1.42

* ---- pull-ups from VDD18 ----------------------------------------------------------
* W of 16 and L of 0.5 give tens of microamps at ss -40 C from a 1.62 V
* VDD18, with testb only down to the NMOS diode drop.
XPUT  pgt    testb  VDD18  VDD18  sky130_fd_pr__pfet_01v8  w=16.0  l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
XPUB  pgb    testb  VDD18  VDD18  sky130_fd_pr__pfet_01v8  w=16.0  l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
XPUU  pbu    testb  VDD18  VDD18  sky130_fd_pr__pfet_01v8  w=16.0  l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
XPUL  pbl    testb  VDD18  VDD18  sky130_fd_pr__pfet_01v8  w=16.0  l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58

* On the two lower nets the idle pgb and pbl sit only a junction drop above
* VSS. A MIM to VDD18 keeps the pull-up's gate edge from pulling them lower,
* which would put the whole VDD18 across the pull-up.
XCPB  VDD18  pgb    sky130_fd_pr__cap_mim_m3_1  w=8  l=8
XCPL  VDD18  pbl    sky130_fd_pr__cap_mim_m3_1  w=8  l=8

* ---- VMID-gated switches ----------------------------------------------------------
* Each conducts only while VMID is low (rail forced to 0.2 V), so a raised
* TEST can't lift a gate or BLK on a powered rail. Each n-well is the net it
* drives, because a well on VDD18 would be forward biased from GT, GB or BLK
* while VDD18 is off. Weak, because in a zap the channel feeds the pull-up's
* junction into the dead VDD18 well.
XSGT  GT     VMID   pgt    GT     sky130_fd_pr__pfet_01v8  w=6.0  l=0.5  ad=1.74  as=1.74  pd=12.58  ps=12.58
XSGB  GB     VMID   pgb    GB     sky130_fd_pr__pfet_01v8  w=6.0  l=0.5  ad=1.74  as=1.74  pd=12.58  ps=12.58
XSBU  BLKU   VMID   pbu    BLKU   sky130_fd_pr__pfet_01v8  w=6.0  l=0.5  ad=1.74  as=1.74  pd=12.58  ps=12.58
XSBL  BLKL   VMID   pbl    BLKL   sky130_fd_pr__pfet_01v8  w=6.0  l=0.5  ad=1.74  as=1.74  pd=12.58  ps=12.58

* ---- bleeders ---------------------------------------------------------------------
* 600 kOhm each. Return GT and GB to rest within about 20 us of TEST falling,
* so no charge is stranded on the clamp gates at the next power-up. They
* carry no current in standby. BLKU and BLKL are held by the drivers.
XRGT  GT     VMID   VSS    sky130_fd_pr__res_high_po  w=0.35  l=646
XRGB  GB     VSS    VSS    sky130_fd_pr__res_high_po  w=0.35  l=646

.ends cr_testsw
