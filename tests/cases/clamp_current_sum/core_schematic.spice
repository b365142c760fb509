* ==========================================================================
* core_schematic.spice     Clamp array alone in a cr_core frame
* ==========================================================================
* The wiring capacitances on SC are those of the example extraction.

.subckt cr_core VDD33 VMID VSS SC GT GB BLKU BLKL UPPER LOWER
XCLAMP  VDD33  GT    VMID   GB     SC    VSS  cr_clamp
CW18    GB     SC    1.6641e-13
CW28    GT     SC    2.31e-18
CW52    SC     VMID  1.02297e-12
CW53    SC     VSS   5.90389e-14
.ends cr_core
