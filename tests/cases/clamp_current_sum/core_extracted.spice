* ==========================================================================
* core_extracted.spice     Merged clamp rows of the example extraction
* ==========================================================================
* The two rows as merge_fingers.py writes them, with the wiring
* capacitances on SC.

.subckt cr_core VDD33 VMID VSS SC GT GB BLKU BLKL UPPER LOWER
X0 VMID GT VDD33 VMID sky130_fd_pr__nfet_01v8 ad=792 pd=5011.2 as=809.4 ps=5135.84 w=4800 l=0.15 nf=640
X1 SC GB VMID VSS sky130_fd_pr__nfet_01v8 ad=792 pd=5011.2 as=809.4 ps=5135.84 w=4800 l=0.15 nf=640
Cw18 GB SC 1.6641e-13
Cw28 GT SC 2.31e-18
Cw52 SC VMID 1.02297e-12
Cw53 SC VSS 5.90389e-14
.ends cr_core
