* ==========================================================================
* cr_core.spice     Bias, detectors, drivers and clamp array
* ==========================================================================

.subckt cr_core VDD33 VMID VSS SC GT GB BLKU BLKL UPPER LOWER

XBIAS   VDD33  VMID  VSS    UPPER  LOWER  cr_bias

* ---- upper half, VH = VDD33, VL = VMID -----------------------------------------
XDETU   VDD33  VMID  trigu               cr_detector
XDRVU   VDD33  VMID  trigu  GT     BLKU  cr_driver

* ---- lower half, VH = VMID, VL = VSS ---------------------------------------------
XDETL   VMID   VSS   trigl               cr_detector
XDRVL   VMID   VSS   trigl  GB     BLKL  cr_driver

XCLAMP  VDD33  GT    VMID   GB     SC    VSS  cr_clamp

.ends cr_core
